#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# access_check.tcl  access time of Q0 from the access bench
# ----------------------------------------------------------------------------
# Usage: tclsh benches/access_check.tcl [DATA] [CODE]
# DATA defaults to $SIGNOFF_DIR/access.dat, CODE to rom/code.hex.

set root [file normalize [file dirname [info script]]/..]
source [file join $root benches wave.tcl]
source [file join $root scripts rom.tcl]

set datafile [wave::data_file $argv access.dat]
set code [rom::words [expr {[llength $argv] > 1 ? [lindex $argv 1] : [file join $root rom code.hex]}]]
wave::read $datafile {clk q0 a0 a1 a2 a3}

set vdd [wave::maximum clk]
if {$vdd < 1.0} { wave::fail "CLK never reaches a logic high ($vdd V)" }
set half  [expr {$vdd / 2.0}]
set rises [wave::crossings clk rise $half]
set falls [wave::crossings clk fall $half]

# ---- one read a cycle ------------------------------------------------------
# The first cycle only auto-zeros from power-up, so it is not timed. Each
# later read is timed from CLK rise to Q0 settling within 10% of the value
# that its row holds, which Q0 must show at the CLK fall.
set worst  ""
set timed  0
set previous ""
foreach rise $rises {
    set fall ""
    foreach candidate $falls {
        if {$candidate > $rise} { set fall $candidate; break }
    }
    if {$fall eq ""} break

    set row 0
    for {set bit 0} {$bit < 4} {incr bit} {
        set level [wave::level [wave::sample a$bit $rise] $vdd]
        if {$level < 0} { wave::fail "A$bit between levels at [format %.2f [expr {$rise * 1e9}]] ns" }
        incr row [expr {$level << $bit}]
    }
    set expected [expr {[lindex $code $row] & 1}]
    if {[wave::level [wave::sample q0 $fall] $vdd] != $expected} {
        wave::fail "row $row read wrong at [format %.2f [expr {$fall * 1e9}]] ns"
    }

    if {$previous ne ""} {
        set access [expr {([wave::settled q0 $expected $rise $fall $vdd] - $rise) * 1e9}]
        puts [format "t_access_%d%d_ns = %.3f" $previous $expected $access]
        if {$worst eq "" || $access > $worst} { set worst $access }
        incr timed
    }
    set previous $expected
}
if {$timed < 4} { wave::fail "only $timed reads timed, 4 expected" }
puts [format "t_access_ns = %.3f" $worst]
