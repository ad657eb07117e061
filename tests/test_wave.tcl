# ----------------------------------------------------------------------------
# test_wave.tcl  waveform table reader and measures
# ----------------------------------------------------------------------------

source [file join $test::root benches wave.tcl]

# ---- a known ramp ----------------------------------------------------------
# CLK rises from 0 to 1.8 V between 1 and 2 ns and falls between 5 and 7 ns.
# Q rises between 3 and 4 ns and overshoots to 2.2 V, so it re-enters
# the band (1.98 V) at 4.275 ns.
set file [file join $test::scratch ramp.dat]
set rows {}
for {set i 0} {$i <= 100} {incr i} {
    set t [expr {$i * 0.1e-9}]
    set clk [test::pwl {0 0 1e-9 0 2e-9 1.8 5e-9 1.8 7e-9 0} $t]
    set q   [test::pwl {0 0 3e-9 0 4e-9 2.2 4.5e-9 1.8} $t]
    lappend rows [list $t $clk $q]
}
test::table $file {clk q} $rows
wave::read $file {clk q}

test::near "rise crossing" [lindex [wave::crossings clk rise 0.9] 0] 1.5e-9 1e-12
test::near "fall crossing" [lindex [wave::crossings clk fall 0.9] 0] 6e-9 1e-12
test::equal "one rise only" [llength [wave::crossings clk rise 0.9]] 1
test::near "sample" [wave::sample clk 1.25e-9] 0.45 1e-9
test::near "maximum" [wave::maximum q] 2.2 1e-9
test::equal "level high" [wave::level 1.7 1.8] 1
test::equal "level low" [wave::level 0.1 1.8] 0
test::equal "level between" [wave::level 0.9 1.8] -1
test::near "settles to 1" [wave::settled q 1 2e-9 8e-9 1.8] 4.275e-9 1e-12
test::near "settles to 1 without overshoot" [wave::settled clk 1 0 4e-9 1.8] 1.9e-9 1e-12
test::near "settles to 0 at once" [wave::settled clk 0 7.5e-9 9e-9 1.8] 7.5e-9 1e-12

# ---- broken tables fail ----------------------------------------------------
proc read_fails {name text wanted} {
    set file [file join $test::scratch broken.dat]
    set handle [open $file w]
    puts -nonewline $handle $text
    close $handle
    set probe [file join $test::scratch probe.tcl]
    set handle [open $probe w]
    puts $handle "source [list [file join $test::root benches wave.tcl]]"
    puts $handle "wave::read [list $file] [list $wanted]"
    puts $handle "puts read"
    close $handle
    set code [catch {exec tclsh $probe 2>@1} output]
    test::record "$test::current: $name fails" [expr {$code != 0 && ![string match *read* [lindex [split $output \n] end]]}] $output
}
read_fails "missing column" "time v(clk)\n0 0\n1 1\n2 0\n" {clk q}
read_fails "garbled value" "time v(clk)\n0 0\n1 x1\n2 0\n" {clk}
read_fails "short row" "time v(clk) v(q)\n0 0 0\n1 1\n2 0 0\n" {clk q}
read_fails "empty table" "" {clk}
