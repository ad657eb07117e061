# ----------------------------------------------------------------------------
# test_crossings.tcl  crossings table from made-up signoff sim logs
# ----------------------------------------------------------------------------

source [file join $test::root scripts crossings.tcl]

set rows [list \
    [dict create name access         figure t_access_ns stretch 0 cell agorom_col0] \
    [dict create name access_stretch figure t_access_ns stretch 1 cell agorom_col0] \
    [dict create name access_step    figure step_mv     stretch 0 cell agorom_col0]]

proc outcome_row {outcome name} {
    foreach item [dict get $outcome rows] {
        if {[lindex $item 0] eq $name} { return $item }
    }
    return ""
}

# ---- every row met ---------------------------------------------------------
set log {access x2_ss_hot: t_az=3.0304e-08, step_mv=160.2, t_access_ns=3.112
row access, met on the schematic: 3.112 ns (at most 7) at x2_ss_hot
row access_stretch, met on the schematic: 3.112 ns (at most 4) at x2_ss_hot
row access_step, met on the schematic: 160.2 mV (at least 100, at most 250) at x2_ss_hot
Not a sign-off. Schematic of agorom_col0; runs in build/crossings/access/x2_ss_hot/spec
}
set outcome [crossings::read_log $log 0 $rows access x2_ss_hot]
test::equal "met" [dict get $outcome result] met
test::near  "access value" [lindex [outcome_row $outcome access] 2] 3.112 1e-9
test::equal "access unit" [lindex [outcome_row $outcome access] 3] ns
test::equal "step limits" [lindex [outcome_row $outcome access_step] 4] "at least 100, at most 250"
test::equal "no reason" [dict get $outcome reason] ""

set run [dict create bench access corner x2_ss_hot netlist "column schematic" seconds 88 \
             command "signoff sim benches/crossings.toml access --corner x2_ss_hot" outcome $outcome]
set line [crossings::table_line $run]
test::equal "figure shown once" [regexp -all {t_access_ns = 3.112 ns} $line] 1
test::equal "command in the line" [string match "*`signoff sim benches/crossings.toml access --corner x2_ss_hot`*" $line] 1

# ---- a missed row ----------------------------------------------------------
set log {access x5_ss_cold_low_rc: step_mv=92.5, t_access_ns=3.4
row access, met on the schematic: 3.4 ns (at most 7) at x5_ss_cold_low_rc
row access_stretch, met on the schematic: 3.4 ns (at most 4) at x5_ss_cold_low_rc
row access_step, missed on the schematic: 92.5 mV (at least 100, at most 250) at x5_ss_cold_low_rc
Not a sign-off. Schematic of agorom_col0; runs in build/crossings/access/x5_ss_cold_low_rc/spec
}
set outcome [crossings::read_log $log 1 $rows access x5_ss_cold_low_rc]
test::equal "missed" [dict get $outcome result] missed
test::equal "missed row" [lindex [outcome_row $outcome access_step] 1] missed
test::near  "missed value kept" [lindex [outcome_row $outcome access_step] 2] 92.5 1e-9
set run [dict replace $run corner x5_ss_cold_low_rc outcome $outcome]
test::equal "missed row named" [string match "*access_step missed (at least 100, at most 250)*" [crossings::table_line $run]] 1

# a missed stretch row gates nothing
set log {access x3_ff_lv_hot: t_access_ns=4.2
row access, met on the schematic: 4.2 ns (at most 7) at x3_ff_lv_hot
row access_stretch, missed on the schematic: 4.2 ns (at most 4) at x3_ff_lv_hot
row access_step, met on the schematic: 150 mV (at least 100, at most 250) at x3_ff_lv_hot
}
set outcome [crossings::read_log $log 0 $rows access x3_ff_lv_hot]
test::equal "stretch miss, met" [dict get $outcome result] met
test::equal "stretch miss shown" [lindex [outcome_row $outcome access_stretch] 1] "missed, stretch"

# ---- failures --------------------------------------------------------------
set outcome [crossings::read_log "" 1 $rows access x1_ss_hv_cold]
test::equal "empty log fails" [dict get $outcome result] failed
test::equal "empty log, no value" [lindex [outcome_row $outcome access] 2] ""

set outcome [crossings::read_log "SIGNOFF ERROR: there is no corner x9\n" 2 $rows access x9]
test::equal "signoff error fails" [dict get $outcome result] failed
test::equal "signoff error kept" [string match "*there is no corner x9*" [dict get $outcome reason]] 1

# cut off after the first row
set log {access x4_fs_lv_hot: t_access_ns=2.9
row access, met on the schematic: 2.9 ns (at most 7) at x4_fs_lv_hot
}
set outcome [crossings::read_log $log 0 $rows access x4_fs_lv_hot]
test::equal "cut-off log fails" [dict get $outcome result] failed
test::equal "absent row" [lindex [outcome_row $outcome access_step] 1] absent

# a run that printed no figure
set log {access x6_ff_hot_high_rc: the measure t_wl found nothing, and other figures rest on it; see run.log
row access, not measured: 1 of 1 runs gave no value: at x6_ff_hot_high_rc, the measure t_wl found nothing
row access_stretch, not measured: 1 of 1 runs gave no value: at x6_ff_hot_high_rc, the measure t_wl found nothing
row access_step, not measured: 1 of 1 runs gave no value: at x6_ff_hot_high_rc, the measure t_wl found nothing
}
set outcome [crossings::read_log $log 1 $rows access x6_ff_hot_high_rc]
test::equal "no figure fails" [dict get $outcome result] failed
test::equal "fault kept" [string match "*t_wl found nothing*" [dict get $outcome reason]] 1

# garbled value
set log {access x2_ss_hot: t_access_ns=nan
row access, met on the schematic: nan ns (at most 7) at x2_ss_hot
row access_stretch, met on the schematic: 3.1 ns (at most 4) at x2_ss_hot
row access_step, met on the schematic: 160 mV (at least 100, at most 250) at x2_ss_hot
}
set outcome [crossings::read_log $log 0 $rows access x2_ss_hot]
test::equal "garbled value fails" [dict get $outcome result] failed

# ---- table counts ----------------------------------------------------------
set good [dict replace $run outcome [crossings::read_log {access x1: a=1
row access, met: 1 ns (at most 7) at x1
row access_stretch, met: 1 ns (at most 4) at x1
row access_step, met: 120 mV (at least 100, at most 250) at x1
} 0 $rows access x1]]
set bad [dict replace $run outcome [crossings::read_log "" 1 $rows access x1]]
set text [crossings::results_text crossings-test {} [list $good $bad]]
test::equal "counts" [regexp {2 runs: 1 met, 0 missed, 1 failed\.} $text] 1
test::equal "failed run in the table" [regexp -line {^\| access \| x5_ss_cold_low_rc \| column schematic \| failed \|} $text] 1

# ---- configuration ---------------------------------------------------------
set file [file join $test::scratch crossings.toml]
set handle [open $file w]
puts $handle {kind = "models"
[[corner]]
name = "x1_ss_hv_cold"   # slow and cold
process = "ss"
[library]
cells = ["agorom_cell_p",
         "agorom_col0"]
[[cell]]
name = "agorom_col0"
layout = "build/layout/agorom_col0.gds"
[[bench]]
name = "access"
deck = "benches/access.sp"
[[spec]]
name = "access_stretch"
figure = "access.t_access_ns"
stretch = true
cell = "agorom_col0"}
close $handle
set tables [crossings::read_config $file]
test::equal "corners" [crossings::names [dict get $tables corner]] x1_ss_hv_cold
test::equal "benches" [crossings::names [dict get $tables bench]] access
test::equal "layout" [crossings::layout_of $tables agorom_col0] build/layout/agorom_col0.gds
test::equal "rows" [crossings::rows_of $tables access] \
    [list [dict create name access_stretch figure t_access_ns stretch 1 cell agorom_col0]]
