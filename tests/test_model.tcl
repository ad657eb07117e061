# ----------------------------------------------------------------------------
# test_model.tcl  the real-number model on made-up parameters
# ----------------------------------------------------------------------------

# compiled afresh once for each test run
file delete [file join $test::scratch model.vvp]

proc model_run {params} {
    set kit [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]/sky130A/libs.ref/sky130_fd_sc_hd/verilog
    set vvp [file join $test::scratch model.vvp]
    if {![file exists $vvp]} {
        exec iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s wake_tb -o $vvp \
            [file join $test::root benches model wake_tb.sv] \
            [file join $test::root rtl agorom_model.sv] \
            [file join $test::root rtl agorom_seq.sv] \
            $kit/primitives.v $kit/sky130_fd_sc_hd.v
    }
    set here [pwd]
    cd $test::root
    set status [catch {exec vvp -n $vvp +agorom_params=$params +agorom_code=rom/code.hex} output]
    cd $here
    return [list $status $output]
}

proc params_with {changes} {
    set handle [open [file join $test::root tests cases model known.params]]
    set text [read $handle]
    close $handle
    foreach {name value} $changes {
        regsub -line "^$name .*\$" $text "$name $value" text
    }
    set file [file join $test::scratch changed.params]
    set handle [open $file w]
    puts -nonewline $handle $text
    close $handle
    return $file
}

# Q moves once, at the strobe: LE at 1.6 ns, then the latch (0.25 ns up,
# 0.1 ns down) and the clamp (0.12 ns up, 0.15 ns down). D has fallen by
# then: the word line at 1.0 ns, the bitline falls 0.15 / 0.5 = 0.3 V on
# 64 fF at 96 uA in 0.2 ns, and the sense takes 0.3 ns, so 1.5 ns.
lassign [model_run [file join $test::root tests cases model known.params]] status out
test::equal "runs" $status 0
test::equal "every word right" [test::figure $out word_errors] 0
test::near "1 after 0" [test::figure $out access_01_ns] 1.97 0.002
test::near "0 after 1" [test::figure $out access_10_ns] 1.85 0.002
test::near "0 after 0, Q0 holds" [test::figure $out access_00_ns] 0 1e-6

# 1 + 16 x 0.1 + 2 nA asleep, 1 + 60 + 10 + 8 + 16 x 5 + 9 uA at 1.8 V
# reading, and 1 uA + 2 nA + 16 x 4 + 4 uA once READY holds the auto-zero
# gates open
test::near "power-down current" [test::figure $out i_pd_ua] 0.0046 1e-6
test::near "read power" [test::figure $out p_read_mw] 0.3024 1e-5
test::near "current after READY" [test::figure $out i_ready_ua] 69.002 1e-4

# Half the cell current doubles the bitline time, so D falls at 1.7 ns,
# after the strobe, and QL follows it 0.1 ns later.
lassign [model_run [params_with {i_cell 52e-6}]] status out
test::near "half the cell current, 0 after 1" [test::figure $out access_10_ns] 1.95 0.002
test::near "half the cell current, 0 after 0 holds" [test::figure $out access_00_ns] 0 1e-6

# At a quarter D falls at 2.1 ns, so a 0 after 0 first shows the 1 that the
# strobe let through and falls back at 2.1 + 0.1 + 0.15 ns.
lassign [model_run [params_with {i_cell 28e-6}]] status out
test::near "quarter cell current, 0 after 0" [test::figure $out access_00_ns] 2.35 0.002
test::equal "quarter cell current, words right" [test::figure $out word_errors] 0

# A strobe later than CLK's 10 ns high half never opens the latches, so Q
# keeps the unknown state of the wake.
lassign [model_run [params_with {t_clk_le 10.5}]] status out
test::equal "strobe after CLK fall reads nothing" [test::figure $out word_errors] 16

# A cell of 0.914 uA over the keeper decides 22.3 ns after CLK rise, after
# CLK's fall and the next CLK rise. CLK's fall wipes that decision, so every
# word reads all ones rather than the row before it.
lassign [model_run [params_with {i_cell 4.914e-6}]] status out
test::equal "decision after CLK fall, every word wrong" [test::figure $out word_errors] 16
test::equal "decision after CLK fall is wiped" [regexp -all -line {^row \d+ read ffff,} $out] 16

# X below trip at the word line decides there, whatever the cell current
lassign [model_run [params_with {step_v -0.02 i_cell 28e-6}]] status out
test::near "X below trip, 0 after 1" [test::figure $out access_10_ns] 1.85 0.002

# a cell weaker than the keeper never reads 0, even from below trip
lassign [model_run [params_with {step_v -0.02 i_cell 3e-6}]] status out
test::equal "cell under the keeper reads wrong" [expr {[test::figure $out word_errors] > 0}] 1

# a keeper weaker than fifteen leaking cells loses every lone 1
lassign [model_run [params_with {i_off 1e-6}]] status out
test::equal "weak keeper reads wrong" [expr {[test::figure $out word_errors] > 0}] 1

# a bitline that would have to fall below VSS never reads 0
lassign [model_run [params_with {v_pre 0.25}]] status out
test::equal "no 0 from a low pre-charge" [expr {[test::figure $out word_errors] > 0}] 1

# a missing, an unknown and an unreadable parameter, and a missing file, stop the model
lassign [model_run [params_with {t_iso_dn {}}]] status out
test::equal "unreadable line stops" [test::figure $out words] ""
set file [params_with {}]
set handle [open $file]; set text [read $handle]; close $handle
regsub -line {^t_clk_le .*\n} $text "" text
set file [test::write short.params $text]
lassign [model_run $file] status out
test::equal "missing parameter stops" [test::figure $out words] ""
set file [params_with {}]
set handle [open $file a]; puts $handle "t_extra 1.0"; close $handle
lassign [model_run $file] status out
test::equal "unknown name stops" [test::figure $out words] ""
set file [params_with {}]
set handle [open $file a]; puts $handle "t_clk_wl 1.0"; close $handle
lassign [model_run $file] status out
test::equal "name given twice stops" [test::figure $out words] ""
lassign [model_run [params_with {t_clk_le {1.6 ns}}]] status out
test::equal "text after the value stops" [test::figure $out words] ""
lassign [model_run [params_with {t_clk_le {1.6 # timing.sp t_clk_le_ps}}]] status out
test::equal "comment after the value read" [test::figure $out word_errors] 0
lassign [model_run [file join $test::scratch none.params]] status out
test::equal "missing file stops" [test::figure $out words] ""
