# ----------------------------------------------------------------------------
# test_power_code.tcl  code power script on made-up logs and netlists
# ----------------------------------------------------------------------------

source [file join $test::root scripts power_code.tcl]

set log {wake tt: supply=1.8, i_read=-0.00016534, p_read_mw=0.29761, inrush_ma=22.739, bit_errors=0, t_wake_ns=71.311
row read_power, met on the schematic: 0.2976133 mW (at most 0.9) at tt
Not a sign-off. Schematic of agorom_seq; runs in build/power-code/test_code/spec
}
test::near "read power" [power::figure $log wake tt p_read_mw] 0.29761 1e-9
test::near "bit errors" [power::figure $log wake tt bit_errors] 0 0

# a probe script that sources the script and runs BODY, for what must fail
proc power_fails {name body} {
    set probe [file join $test::scratch power_probe.tcl]
    set handle [open $probe w]
    puts $handle "source [list [file join $test::root scripts power_code.tcl]]"
    puts $handle $body
    puts $handle "puts passed"
    close $handle
    set code [catch {exec tclsh $probe 2>@1} output]
    test::record "$test::current: $name fails" [expr {$code != 0 && ![string match *passed* $output]}] $output
}
power_fails "figure missing" [list power::figure $log wake tt step_mv]
power_fails "other corner" [list power::figure $log wake ss_cold p_read_mw]
power_fails "garbled figure" [list power::figure "wake tt: p_read_mw=0.2x9" wake tt p_read_mw]
power_fails "empty log" [list power::figure "" wake tt p_read_mw]

# ---- column 0 against the code ---------------------------------------------
proc column_file {name kinds} {
    set file [file join $test::scratch $name.spice]
    set handle [open $file w]
    puts $handle ".subckt agorom_col0 WL0 BL VSS"
    set row 0
    foreach kind $kinds {
        puts $handle [format "XC%-2d WL%-2d BL VSS agorom_cell_%s" $row $row $kind]
        incr row
    }
    puts $handle ".ends agorom_col0"
    close $handle
    return $file
}
source [file join $test::root scripts rom.tcl]
set zeros     [file join $test::root rom all_programmed.hex]
set test_code [file join $test::root rom code.hex]
set all_p     [column_file power_all_p [lrepeat 16 p]]
set lone_u    [column_file power_lone_u [lreplace [lrepeat 16 p] 5 5 u]]
set short     [column_file power_short [lrepeat 15 p]]

test::equal "code file is all zeros" [lsort -unique [rom::words $zeros]] 0
power::check_column $all_p [rom::words $zeros]
test::record "$test::current: all programmed matches its code" 1
power::check_column $lone_u [rom::words $test_code]
test::record "$test::current: lone 1 matches the test code" 1
power_fails "all programmed against the test code" \
    "power::check_column [list $all_p] \[rom::words [list $test_code]\]"
power_fails "lone 1 against all programmed" \
    "power::check_column [list $lone_u] \[rom::words [list $zeros]\]"
power_fails "15 cells" "power::check_column [list $short] \[rom::words [list $zeros]\]"
