# ----------------------------------------------------------------------------
# test_mc.tcl  mc bench's margins on made-up column waveforms
# ----------------------------------------------------------------------------
# The deck of benches/mc.sp runs with its column fixture replaced by sources:
# word lines at the bench's read times, X as flat levels that give known
# margins, and QL at the level of each read.

set handle [open [file join $test::root benches mc.sp]]
set bench [read $handle]
close $handle
set include {.include $ROOT/benches/column_fixture.spice}
if {[string first $include $bench] < 0} {
    error "benches/mc.sp no longer includes the column fixture"
}

# The timing block and the decoder live inside the fixture that is replaced.
regsub -all -line {^\.include \$ROOT/spice/\S+$} $bench "" bench

set rises {29.9 49.9 69.9 89.9 109.9 129.9 149.9 169.9 189.9 209.9 229.9 249.9 269.9 689.9}

# phase lines of every read: AZ falls at RISE + 0.45 ns, WLEN rises at
# RISE + 0.65 ns, KICK reaches 90% at RISE + 0.89 ns; a read left out of
# KICK's list never kicks
proc phase {line kicked} {
    global rises
    set points {0 0}
    if {$line eq "az"} { set points {0 1.8} }
    foreach rise $rises {
        if {$line eq "kick" && [lsearch -exact $kicked $rise] < 0} continue
        switch $line {
            az   { set edges {0.4 1.8 0.5 0 11.0 0 11.1 1.8} }
            wlen { set edges {0.6 0 0.7 1.8 10.2 1.8 10.3 0} }
            kick { set edges {0.8 0 0.9 1.8 11.0 1.8 11.1 0} }
        }
        foreach {offset value} $edges {
            lappend points [format %.2fn [expr {$rise + $offset}]] $value
        }
    }
    return "pwl([join $points])"
}

# X: per read, its level at AZ's fall (held until the step lands), after
# KICK and late in the evaluation; 0.7 V in between
proc x_wave {levels} {
    global rises
    set points {0 0.7}
    foreach rise $rises level $levels {
        lassign $level at_az after_kick late
        foreach {offset value} [list -1.0 $at_az 0.85 $at_az 1.0 $after_kick 1.5 $after_kick 4.0 $late 9.8 $late 10.4 0.7] {
            lappend points [format %.2fn [expr {$rise + $offset}]] $value
        }
    }
    return "pwl([join $points])"
}

# QL: the level of each read from 2 ns after its rise to the next
proc ql_wave {bits} {
    global rises
    set points {0 0}
    foreach rise $rises bit $bits {
        set level [expr {$bit ? 1.8 : 0.0}]
        lappend points [format %.2fn [expr {$rise + 2.0}]] $level [format %.2fn [expr {$rise + 19.0}]] $level
    }
    return "pwl([join $points])"
}

proc run_mc {name levels bits {kicked ""}} {
    global bench include rises
    if {$kicked eq ""} { set kicked $rises }
    set fixture "
.subckt fake_column
VX x 0 [x_wave $levels]
.ends
.subckt column_fixture CLK RDEN A0 A1 A2 A3 QL VDDR VSS
XCOL fake_column
VAZ AZ 0 [phase az $kicked]
VWLEN WLEN 0 [phase wlen $kicked]
VKICK KICK 0 [phase kick $kicked]
VQL QL 0 [ql_wave $bits]
.ends
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
RIN A VGND 1meg
.ends
.param vdd=1.8
"
    set deck [file join $test::scratch mc_$name.sp]
    set handle [open $deck w]
    puts $handle [string map [list $include $fixture] $bench]
    close $handle
    set log [file join $test::scratch mc_$name.log]
    catch {exec ngspice -b $deck >$log 2>@1}
    set handle [open $log]
    set out [read $handle]
    close $handle
    return $out
}

proc printed {text name} {
    if {[regexp -line "^$name\\s+=\\s+(\\S+)" $text -> value]} { return $value }
    return ""
}

# Trip 0.70 V. Reads 1 to 7 and 10 are 0s, the others 1s. At AZ's fall X is
# 30 mV above trip in read 3 and 20 mV below in read 10. After KICK the 1s
# sit at 0.85, 0.83, 0.82, 0.84 and 0.86 V (the last gives a 160 mV step).
# Late: 0-reads at most 0.44 V, 1-reads at least 0.93 V.
proc known_levels {} {
    return {{0.70 0.60 0.44} {0.70 0.60 0.40} {0.73 0.60 0.40} {0.70 0.60 0.40}
            {0.70 0.60 0.40} {0.70 0.60 0.40} {0.70 0.60 0.40} {0.70 0.85 0.95}
            {0.70 0.83 0.93} {0.68 0.60 0.35} {0.70 0.82 0.97} {0.70 0.84 0.99}
            {0.70 0.84 0.99} {0.70 0.86 0.96}}
}
set bits {0 0 0 0 0 0 0 1 1 0 1 1 1 1}
set out [run_mc known [known_levels] $bits]
test::near "reads right"        [printed $out reads_ok] 1 0
test::near "step"               [printed $out step_mv] 160 0.5
test::near "1 after seven 0s"   [printed $out dm_after0s_mv] 150 0.5
test::near "1 after a 1"        [printed $out dm_after1_mv] 130 0.5
test::near "1 after a 0"        [printed $out dm_after0_mv] 120 0.5
test::near "1 after two 1s"     [printed $out dm_after11_mv] 140 0.5
test::near "decision share"     [printed $out decision_pct] 75 0.3
test::near "residual, above"    [printed $out az_residual_mv] 30 0.5
test::near "residual share"     [printed $out residual_pct] 18.75 0.3
test::near "0-read margin"      [printed $out margin0_mv] 260 0.5
test::near "1-read margin"      [printed $out margin1_mv] 230 0.5

# the 1 after two 1s the worst, and the residual worst below trip
set levels [known_levels]
lset levels 12 1 0.80
lset levels 9 0 0.66
set out [run_mc swapped $levels $bits]
test::near "worst after two 1s" [printed $out decision_pct] 62.5 0.3
test::near "residual, below"    [printed $out az_residual_mv] -40 0.5
test::near "residual share, below" [printed $out residual_pct] 25 0.3

# a 1 read as 0, and a 0 read as 1
set out [run_mc wrong_one [known_levels] {0 0 0 0 0 0 0 1 0 0 1 1 1 1}]
test::near "1 read as 0"        [printed $out reads_ok] 0 0
set out [run_mc wrong_zero [known_levels] {0 0 0 0 0 0 1 1 1 0 1 1 1 1}]
test::near "0 read as 1"        [printed $out reads_ok] 0 0

# no KICK in the read after the long auto-zero: no step, no share
set out [run_mc no_settled [known_levels] $bits [lrange $rises 0 end-1]]
test::equal "no settled read, no share" [printed $out decision_pct] ""
