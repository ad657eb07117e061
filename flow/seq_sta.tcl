# ----------------------------------------------------------------------------
# seq_sta.tcl  one-corner timing of the routed sequencer
# ----------------------------------------------------------------------------

foreach name {SEQ_ODB SEQ_LIBERTY SEQ_SDC SEQ_RCX_RULES SEQ_REPORT} {
    if {![info exists ::env($name)]} {
        puts stderr "seq_sta: $name is not set"
        exit 1
    }
}

read_liberty $::env(SEQ_LIBERTY)
read_db      $::env(SEQ_ODB)
read_sdc     $::env(SEQ_SDC)
set_propagated_clock [all_clocks]

# ---- parasitics ------------------------------------------------------------
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(SEQ_RCX_RULES)
set spef [file rootname $::env(SEQ_REPORT)].spef
write_spef $spef
read_spef  $spef

# ---- checks ----------------------------------------------------------------
set report $::env(SEQ_REPORT)
check_setup -verbose > $report
report_checks -path_delay max -group_path_count 5 -fields {slew cap fanout} >> $report
report_checks -path_delay min -group_path_count 5 -fields {slew cap fanout} >> $report

# OpenSTA gives about 1e30 where no path is timed
proc slack_of {kind} {
    set slack [worst_slack $kind]
    if {abs($slack) > 1e6} { return none }
    return [format %.4f $slack]
}

set handle [open $report a]
puts $handle "liberty = [file tail $::env(SEQ_LIBERTY)]"
puts $handle "setup_slack_ns = [slack_of -max]"
puts $handle "hold_slack_ns = [slack_of -min]"
close $handle
