# ----------------------------------------------------------------------------
# test_azloop.tcl  the azloop bench's measure on a loop of known gain
# ----------------------------------------------------------------------------
# The .control block of benches/azloop.sp runs on a linear model of the
# auto-zero loop: C_X to ground at X, the gate as a resistor from X to Y,
# and an inverting transconductance with its output conductance and C_Y at
# Y. Its return ratio is known in closed form.

set cx    100e-15
set gate  5e3
set gm    100e-6
set ro    500e3
set cy    5e-15

# deck: the model under the bench's node names, then the bench's control
set handle [open [file join $test::root benches azloop.sp]]
set bench [read $handle]
close $handle
if {![regexp {(?s)\.control.*?\.endc} $bench control]} {
    error "no .control block in benches/azloop.sp"
}
set deck [file join $test::scratch azloop_model.sp]
set handle [open $deck w]
puts $handle "azloop measure on a linear loop
.subckt loop_model x y
CX x 0 $cx
RG x y $gate
GM y 0 x 0 $gm
RO y 0 $ro
CY y 0 $cy
.ends
.subckt column_model
XS x y loop_model
.ends
XCOL column_model
VDDR vddr 0 1.8
VAZ   az   0 1.8
VPRE  pre  0 1.8
VFOOT foot 0 1.8
VLEB  leb  0 1.8
RLOAD vddr 0 1k
RAZ az 0 1k
RPRE pre 0 1k
RFOOT foot 0 1k
RLEB leb 0 1k
IX 0 xcol.x dc 0 ac 1
IY 0 xcol.y dc 0 ac 0
$control
.end"
close $handle
set log [file join $test::scratch azloop_model.log]
catch {exec ngspice -b $deck >$log 2>@1}
set handle [open $log]
set out [read $handle]
close $handle
proc printed {text name} {
    if {[regexp -line "^$name = (\\S+)" $text -> value]} { return $value }
    return ""
}

# closed form: T = G gm / ((s Cx + G)(1/ro + s Cy + G) - G^2)
proc loop_at {f} {
    global cx gate gm ro cy
    set g [expr {1.0 / $gate}]
    set w [expr {2 * acos(-1) * $f}]
    # (a + jb)(c + jd) - g^2
    set a $g; set b [expr {$w * $cx}]
    set c [expr {1.0 / $ro + $g}]; set d [expr {$w * $cy}]
    set re [expr {$a * $c - $b * $d - $g * $g}]
    set im [expr {$a * $d + $b * $c}]
    set numerator [expr {$g * $gm}]
    set magnitude [expr {$numerator / hypot($re, $im)}]
    set phase [expr {-atan2($im, $re) * 180 / acos(-1)}]
    return [list $magnitude $phase]
}
set low 1e3
set high 1e11
for {set i 0} {$i < 200} {incr i} {
    set middle [expr {sqrt($low * $high)}]
    if {[lindex [loop_at $middle] 0] > 1} { set low $middle } else { set high $middle }
}
set margin [expr {180 + [lindex [loop_at $low] 1]}]
set dc_db  [expr {20 * log10([lindex [loop_at 1e3] 0])}]

test::near "dc gain" [printed $out dc_gain_db] $dc_db 0.05
test::near "unity frequency" [printed $out f_unity_mhz] [expr {$low / 1e6}] [expr {$low / 1e6 * 0.01}]
test::near "phase margin" [printed $out phase_margin_deg] $margin 0.5
test::near "gate" [printed $out gate_kohm] [expr {$gate / 1e3}] 0.01
test::near "node capacitance" [printed $out cx_ff] [expr {$cx * 1e15}] 0.5
test::near "gate time constant" [printed $out gate_rc_ns] [expr {$gate * $cx * 1e9}] 0.005
