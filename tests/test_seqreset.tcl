# ----------------------------------------------------------------------------
# test_seqreset.tcl  sequencer reset test on stand-in sequencers
# ----------------------------------------------------------------------------

set stub [file join $test::root tests cases seqreset_stub.sv]
set handle [open $stub]
set stub_text [read $handle]
close $handle

proc stub_variant {name text} {
    set file [file join $test::scratch seqreset_$name.sv]
    set handle [open $file w]
    puts -nonewline $handle $text
    close $handle
    return $file
}

proc reset_test {name source} {
    return [test::script benches/seqreset.tcl -rtl $source -netlist $source \
        -state "wake reading A" -dir [file join $test::scratch seqreset_$name]]
}

# ---- known counts ----------------------------------------------------------
# SLEEP floats after PD falls: one bit in each of 8 cases, in 3 starts of
# the RTL and 3 of the netlist. The outputs are unknown before PD rises too,
# which must not count.
lassign [reset_test float $stub] code stdout stderr
test::equal "floating SLEEP exits 0" $code 0
test::equal "floating SLEEP counted once a case" [test::figure $stdout unknown_outputs] 48

set clean [stub_variant clean [string map {"PD ? 1'b1 : 1'bz" "PD"} $stub_text]]
lassign [reset_test clean $clean] code stdout stderr
test::equal "clean stub exits 0" $code 0
test::equal "clean stub counts nothing" [test::figure $stdout unknown_outputs] 0

# ---- runs that prove nothing fail ------------------------------------------
set stalled [stub_variant stalled [string map {
    "PD ? 1'b1 : 1'bz" "PD"
    "wake\[1\] && !done" "1'b0"
} $stub_text]]
lassign [reset_test stalled $stalled] code stdout stderr
test::record "$test::current: no READY and no unknown fails" \
    [expr {$code != 0 && [test::figure $stdout unknown_outputs] eq ""}] $stdout$stderr

set early [stub_variant early [string map {"endmodule" "initial #100 \$finish;\nendmodule"} $stub_text]]
lassign [reset_test early $early] code stdout stderr
test::record "$test::current: missing count line fails" \
    [expr {$code != 0 && [test::figure $stdout unknown_outputs] eq ""}] $stdout$stderr

set garbled [stub_variant garbled [string map {"endmodule" "assign = ;\nendmodule"} $stub_text]]
lassign [reset_test garbled $garbled] code stdout stderr
test::record "$test::current: compile error fails" \
    [expr {$code != 0 && [test::figure $stdout unknown_outputs] eq ""}] $stdout$stderr

lassign [reset_test missing [file join $test::scratch no_such_sequencer.sv]] code stdout stderr
test::record "$test::current: missing source fails" [expr {$code != 0}] $stdout$stderr
