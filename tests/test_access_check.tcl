# ----------------------------------------------------------------------------
# test_access_check.tcl  access bench's measure on made-up waveforms
# ----------------------------------------------------------------------------

# Rows 4, 5, 5, 4, 4 in cycles rising at 10, 30, 50, 70 and 90 ns, so bit 0
# reads 0, 1, 1, 0, 0. Q0 moves as the points in Q say.
proc access_table {file q} {
    set rows {}
    for {set i 0} {$i <= 2200} {incr i} {
        set t [expr {$i * 0.05e-9}]
        set ns [expr {$t * 1e9}]
        set phase [expr {fmod($ns, 20.0)}]
        set clk [expr {$phase >= 10.0 && $phase < 20.0 ? 1.8 : 0.0}]
        set a0 [expr {$ns >= 21.0 && $ns < 61.0 ? 1.8 : 0.0}]
        lappend rows [list $t $clk [test::pwl $q $ns] $a0 0 1.8 0]
    }
    test::table $file {clk q0 a0 a1 a2 a3} $rows
}
set file [file join $test::scratch access.dat]

# CLK steps between samples, so each rise crosses 0.9 V 25 ps before its
# nominal time. 0 to 1 reaches 1.62 V at 31.9 ns, 1 to 0 reaches 0.18 V at
# 72.9 ns, and 0 to 0 shows a provisional 1 that is back under 0.18 V at
# 91.4 ns.
set q {0 0 31 0 32 1.8 72 1.8 73 0 90 0 90.5 1.8 91.5 0}
access_table $file $q
lassign [test::script benches/access_check.tcl $file] status out err
test::equal "runs" $status 0
test::near "0 to 1" [test::figure $out t_access_01_ns] 1.925 0.01
test::near "1 to 1" [test::figure $out t_access_11_ns] 0.0 0.01
test::near "1 to 0" [test::figure $out t_access_10_ns] 2.925 0.01
test::near "0 to 0" [test::figure $out t_access_00_ns] 1.425 0.01
test::near "worst, last but one" [test::figure $out t_access_ns] 2.925 0.01

# the same with the rising read slowest, at 34.35 ns
set q {0 0 33 0 34.5 1.8 71 1.8 72 0 90 0 90.5 1.8 91.5 0}
access_table $file $q
lassign [test::script benches/access_check.tcl $file] status out err
test::near "worst, first" [test::figure $out t_access_ns] 4.375 0.01

# a wrong word fails: row 4 of the last cycle reads 1
set q {0 0 32 0 33 1.8 72 1.8 73 0 91 0 92 1.8}
access_table $file $q
lassign [test::script benches/access_check.tcl $file] status out err
test::equal "wrong read fails" [expr {$status != 0 && [test::figure $out t_access_ns] eq ""}] 1

# a garbled table fails
set handle [open $file w]
puts $handle "time v(clk) v(q0)\n0 0 0\n1e-9 1.8"
close $handle
lassign [test::script benches/access_check.tcl $file] status out err
test::equal "garbled table fails" [expr {$status != 0}] 1
