# ----------------------------------------------------------------------------
# test_liberty_leakage.tcl  Liberty leakage sum on a hand-made excerpt
# ----------------------------------------------------------------------------

set cases [file join $test::root tests cases leakage]
set liberty_file [file join $cases tiny.lib]
set netlist_file [file join $cases tiny.v]

proc read_text {file} {
    set handle [open $file]
    set text [read $handle]
    close $handle
    return $text
}

set liberty_text [read_text $liberty_file]
set netlist_text [read_text $netlist_file]

# ---- known sum -------------------------------------------------------------
# Three flops at 30 nW and two inverters at 4 nW, at 2 V. The state values
# (999 nW) and the library default (100 nW) must not be taken.
lassign [test::script scripts/liberty_leakage.tcl $netlist_file $liberty_file] code stdout stderr
test::equal "exits 0" $code 0
test::equal "cells" [test::figure $stdout cells] 5
test::near "sum in nW" [test::figure $stdout leakage_nw] 98.0 0.001
test::near "sum in uA" [test::figure $stdout leakage_ua] 0.049 0.0001
test::equal "flops listed" [regexp -line {^sky130_fd_sc_hd__dfrtn_1\s+3\s+30\.0+\s+90\.0+$} $stdout] 1
test::equal "Liberty named" [regexp -line "^liberty: [file normalize $liberty_file]\$" $stdout] 1

set picowatt [test::write leakage_pw.lib [string map {"\"1nW\"" "\"1pW\""} $liberty_text]]
lassign [test::script scripts/liberty_leakage.tcl $netlist_file $picowatt] code stdout stderr
test::near "sum in nW from pW" [test::figure $stdout leakage_nw] 0.098 0.001

# ---- inputs that must fail -------------------------------------------------
proc must_fail {name netlist liberty} {
    lassign [test::script scripts/liberty_leakage.tcl $netlist $liberty] code stdout stderr
    test::record "$test::current: $name fails" \
        [expr {$code != 0 && [test::figure $stdout leakage_nw] eq ""}] $stdout$stderr
}

set tie [test::write leakage_tie.v [string map {"endmodule" "  sky130_fd_sc_hd__conb_1 tie (.HI());\nendmodule"} $netlist_text]]
must_fail "cell with no leakage entry" $tie $liberty_file

set foreign [test::write leakage_foreign.v [string map {"endmodule" "  sky130_fd_sc_hd__nand2_1 gate (.A(D), .B(Q), .Y());\nendmodule"} $netlist_text]]
must_fail "cell not in the Liberty" $foreign $liberty_file

set garbled [test::write leakage_garbled.lib [string map {"cell_leakage_power : 4.0000000000" "cell_leakage_power : 4.O"} $liberty_text]]
must_fail "garbled leakage value" $netlist_file $garbled

set no_unit [test::write leakage_nounit.lib [string map {"leakage_power_unit : \"1nW\";" ""} $liberty_text]]
must_fail "no leakage unit" $netlist_file $no_unit

set no_voltage [test::write leakage_novoltage.lib [string map {"nom_voltage : 2.0000000000;" ""} $liberty_text]]
must_fail "no nominal voltage" $netlist_file $no_voltage

set empty [test::write leakage_empty.v "module empty(A);\n  input A;\nendmodule\n"]
must_fail "netlist with no cells" $empty $liberty_file

must_fail "missing netlist" [file join $test::scratch no_such_netlist.v] $liberty_file
must_fail "missing Liberty" $netlist_file [file join $test::scratch no_such.lib]

# ---- cells drawn without a device ------------------------------------------
# The kit's SPICE library draws fill_1 and tapvpwrvgnd_1 with no device, so
# their missing leakage counts as 0 and is named; the sum stays 98 nW.
set filled [test::write leakage_filled.v [string map {"endmodule" "  sky130_fd_sc_hd__fill_1 filler ();\n  sky130_fd_sc_hd__tapvpwrvgnd_1 tap ();\nendmodule"} $netlist_text]]
lassign [test::script scripts/liberty_leakage.tcl $filled $liberty_file] code stdout stderr
test::equal "fill and tap: exits 0" $code 0
test::equal "fill and tap: cells" [test::figure $stdout cells] 7
test::near "fill and tap: sum in nW" [test::figure $stdout leakage_nw] 98.0 0.001
test::equal "fill and tap: named as 0" [regexp -line {^counted as 0, .*sky130_fd_sc_hd__fill_1, sky130_fd_sc_hd__tapvpwrvgnd_1$} $stdout] 1
