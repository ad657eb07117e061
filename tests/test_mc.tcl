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

# word-line pulses of one row: 0.2 ns edges, 50% at RISE + 1.1 ns
proc word_line {rises} {
    set points {0 0}
    foreach rise $rises {
        foreach {offset value} {1.0 0 1.2 1.8 10.2 1.8 10.4 0} {
            lappend points [format %.2fn [expr {$rise + $offset}]] $value
        }
    }
    return "pwl([join $points])"
}

# X: per read, its level when the word line rises and late in the
# evaluation; 0.7 V during the long auto-zero
proc x_wave {levels} {
    set points {0 0.7}
    foreach rise {29.9 49.9 69.9 89.9 109.9 129.9 149.9 169.9 579.9} level $levels {
        lassign $level at_wl late
        foreach {offset value} [list 0.0 0.7 0.5 $at_wl 1.6 $at_wl 4.0 $late 9.8 $late 10.4 0.7] {
            lappend points [format %.2fn [expr {$rise + $offset}]] $value
        }
    }
    return "pwl([join $points])"
}

# QL: the level of each read from 2 ns after its rise to the next
proc ql_wave {bits} {
    set points {0 0}
    foreach rise {29.9 49.9 69.9 89.9 109.9 129.9 149.9 169.9 579.9} bit $bits {
        set level [expr {$bit ? 1.8 : 0.0}]
        lappend points [format %.2fn [expr {$rise + 2.0}]] $level [format %.2fn [expr {$rise + 19.0}]] $level
    }
    return "pwl([join $points])"
}

proc run_mc {name levels bits {row5 {29.9 69.9 129.9 149.9 169.9 579.9}}} {
    global bench include
    set fixture "
.subckt fake_column
VX x 0 [x_wave $levels]
.ends
.subckt column_fixture CLK RDEN A0 A1 A2 A3 QL VDDR VSS
XCOL fake_column
VWL4 WL4 0 [word_line {49.9 89.9 109.9}]
VWL5 WL5 0 [word_line $row5]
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

# Trip 0.70 V. At the word line: first 0.95, after 0 0.82 and 0.85, after
# two 1s 0.83, settled 0.86. Late: 0-reads at most 0.44, 1-reads at least 0.93.
set levels {{0.95 1.00} {0.90 0.40} {0.82 0.95} {0.88 0.44} {0.88 0.35}
            {0.85 0.93} {0.86 0.99} {0.83 0.97} {0.86 0.96}}
set bits {1 0 1 0 0 1 1 1 1}
set out [run_mc known $levels $bits]
test::near "reads right"        [printed $out reads_ok] 1 0
test::near "step"               [printed $out step_mv] 160 0.5
test::near "first read"         [printed $out dm_first_mv] 250 0.5
test::near "1 after 0, first"   [printed $out dm_after0_mv] 120 0.5
test::near "1 after two 1s"     [printed $out dm_after11_mv] 130 0.5
test::near "decision share"     [printed $out decision_pct] 75 0.3
test::near "0-read margin"      [printed $out margin0_mv] 260 0.5
test::near "1-read margin"      [printed $out margin1_mv] 230 0.5

# worst 1 after 0 second, and 1 after two 1s the worst of all
set levels {{0.95 1.00} {0.90 0.40} {0.85 0.95} {0.88 0.44} {0.88 0.35}
            {0.82 0.93} {0.86 0.99} {0.80 0.97} {0.86 0.96}}
set out [run_mc swapped $levels $bits]
test::near "1 after 0, second"  [printed $out dm_after0_mv] 120 0.5
test::near "worst after two 1s" [printed $out decision_pct] 62.5 0.3

# the first read the worst
set levels {{0.78 1.00} {0.90 0.40} {0.85 0.95} {0.88 0.44} {0.88 0.35}
            {0.82 0.93} {0.86 0.99} {0.83 0.97} {0.86 0.96}}
set out [run_mc first $levels $bits]
test::near "worst first read"   [printed $out decision_pct] 50 0.3

# a 1 read as 0, and a 0 read as 1
set levels {{0.95 1.00} {0.90 0.40} {0.82 0.95} {0.88 0.44} {0.88 0.35}
            {0.85 0.93} {0.86 0.99} {0.83 0.97} {0.86 0.96}}
set out [run_mc wrong_one $levels {1 0 1 0 0 1 0 1 1}]
test::near "1 read as 0"        [printed $out reads_ok] 0 0
set out [run_mc wrong_zero $levels {1 0 1 1 0 1 1 1 1}]
test::near "0 read as 1"        [printed $out reads_ok] 0 0

# row 5's word line missing after the long auto-zero: no figure
set out [run_mc no_settled $levels $bits {29.9 69.9 129.9 149.9 169.9}]
test::equal "no settled read, no share" [printed $out decision_pct] ""
