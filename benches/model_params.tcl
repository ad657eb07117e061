# ----------------------------------------------------------------------------
# model_params.tcl  figures and parameter file of the model bench
# ----------------------------------------------------------------------------

namespace eval model_params {}

# ---- figures from a run ----------------------------------------------------
# An ngspice log or an Icarus output, read as "name = number" lines. A run
# that failed, or that printed none, is an error.
proc model_params::read_log {path status deck} {
    if {![file exists $path]} { error "$deck: no log at $path" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    if {$status || [regexp -line {^Error|^\s*Simulation interrupted} $text]} {
        error "$deck: ngspice failed (see $path)"
    }
    set figures [model_params::parse $text]
    if {![dict size $figures]} { error "$deck: no figures in $path" }
    return $figures
}

proc model_params::parse {text} {
    set figures [dict create]
    foreach line [split $text "\n"] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> name value]} {
            if {![string is double -strict $value]} {
                error "figure $name is not a number: $value"
            }
            dict set figures $name $value
        }
    }
    return $figures
}

proc model_params::value {figures name deck} {
    if {![dict exists $figures $name]} { error "$deck printed no $name" }
    return [dict get $figures $name]
}

proc model_params::check {figures name expected deck} {
    set value [model_params::value $figures $name $deck]
    if {$value != $expected} { error "$deck: $name = $value, $expected expected" }
}

proc model_params::figures {text names} {
    set figures [model_params::parse $text]
    foreach name $names { model_params::value $figures $name "the model wake" }
    return $figures
}

# ---- parameter file --------------------------------------------------------
# Each line is a name, its value in V, A or ns, and the run and measure that
# it came from.
proc model_params::write {path corner vdd timing decoder header iso seq column cell} {
    set rows [list \
        vdd           $vdd                                            "the corner's supply" \
        t_vddr95      [model_params::value $header t_vddr95_ns header.sp]             "header.sp t_vddr95_ns" \
        t_vddr_off    [model_params::value $header t_vddr_off_ns header.sp]           "header.sp t_vddr_off_ns" \
        pg_ratio      [expr {[model_params::value $header vddr_pg_pct header.sp] / 100.0}] "header.sp vddr_pg_pct / 100" \
        t_clk_kick    [expr {[model_params::value $timing t_clk_kick_ps timing.sp] * 1e-3}] "timing.sp t_clk_kick_ps" \
        t_clk_wl      [expr {[model_params::value $timing t_clk_wl_ps timing.sp] * 1e-3}]   "timing.sp t_clk_wl_ps" \
        t_clk_le      [expr {[model_params::value $timing t_clk_le_ps timing.sp] * 1e-3}]   "timing.sp t_clk_le_ps" \
        t_clk_le_fall [expr {[model_params::value $timing t_clk_le_fall_ps timing.sp] * 1e-3}] "timing.sp t_clk_le_fall_ps" \
        v_pre         [model_params::value $column bl_wl00 column.sp]                 "column.sp bl_wl00" \
        step_v        [expr {[model_params::value $column step00_mv column.sp] * 1e-3}] "column.sp step00_mv" \
        couple        [model_params::value $column couple column.sp]                  "column.sp couple" \
        t_sense_up    [expr {[model_params::value $column t_sense_up3_ps column.sp] * 1e-3}] "column.sp t_sense_up3_ps" \
        t_sense_dn    [expr {[model_params::value $column t_sense_dn00_ps column.sp] * 1e-3}] "column.sp t_sense_dn00_ps" \
        t_latch_up    [expr {[model_params::value $column t_latch_up_ps column.sp] * 1e-3}] "column.sp t_latch_up_ps" \
        t_latch_dn    [expr {[model_params::value $column t_latch_dn_ps column.sp] * 1e-3}] "column.sp t_latch_dn_ps" \
        i_cell        [expr {[model_params::value $cell i_cell_ua cell.sp] * 1e-6}]   "cell.sp i_cell_ua" \
        i_keep        [expr {[model_params::value $cell i_keep_ua cell.sp] * 1e-6}]   "cell.sp i_keep_ua" \
        i_off         [expr {[model_params::value $cell i_off_na cell.sp] * 1e-9}]    "cell.sp i_off_na" \
        c_bl          [expr {([model_params::value $cell i_weak_ua cell.sp] - [model_params::value $cell i_keep_weak_ua cell.sp]) * 1e-6 / [model_params::value $column bl_weak_slope column.sp]}] "(cell.sp i_weak_ua - i_keep_weak_ua) / column.sp bl_weak_slope" \
        t_iso_up      [expr {[model_params::value $iso q_rise_delay_ps iso.sp] * 1e-3}] "iso.sp q_rise_delay_ps" \
        t_iso_dn      [expr {[model_params::value $iso q_fall_delay_ps iso.sp] * 1e-3}] "iso.sp q_fall_delay_ps" \
        t_sleep_q     [expr {[model_params::value $iso sleep_to_q_ps iso.sp] * 1e-3}]  "iso.sp sleep_to_q_ps" \
        i_pd_rail     [expr {[model_params::value $header i_sleep_ua header.sp] * 1e-6}] "header.sp i_sleep_ua" \
        i_pd_clamp    [expr {[model_params::value $iso i_sleep_ql0_ua iso.sp] * 1e-6}] "iso.sp i_sleep_ql0_ua" \
        i_pd_seq      [expr {[model_params::value $seq i_pd_ua seq.sp] * 1e-6}]      "seq.sp i_pd_ua" \
        i_awake       [expr {[model_params::value $header i_awake_pgood_ua header.sp] * 1e-6}] "header.sp i_awake_pgood_ua" \
        i_read_timing [expr {[model_params::value $timing i_vddr_ua timing.sp] * 1e-6}] "timing.sp i_vddr_ua" \
        i_read_decoder [expr {[model_params::value $decoder i_vddr_ua decoder.sp] * 1e-6}] "decoder.sp i_vddr_ua" \
        i_read_column [expr {[model_params::value $column i_column_ua column.sp] * 1e-6}] "column.sp i_column_ua" \
        i_read_seq    [expr {[model_params::value $seq p_read_uw seq.sp] * 1e-6 / $vdd}] "seq.sp p_read_uw / vdd" \
    ]

    set handle [open $path w]
    puts $handle "# agorom model parameters at $corner"
    puts $handle "# Generated by benches/model.tcl (make model-params) from block simulations"
    puts $handle "# at this corner, column 0 as extracted. Times in ns, levels in V, currents in A."
    foreach {name value source} $rows {
        if {$value <= 0} { close $handle; error "parameter $name is $value, from $source" }
        puts $handle [format "%-15s %-14.6g # %s" $name $value $source]
    }
    close $handle
}

# ---- model access time -----------------------------------------------------
# Worst of the 0 after 0, 1 after 0 and 0 after 1 reads of Q0, each moved
# from Q's 50% point to within 10% of its final value.
proc model_params::model_access {model rise fall} {
    set worst 0.0
    foreach {kind edge} [list access_00_ns $fall access_01_ns $rise access_10_ns $fall] {
        set time [dict get $model $kind]
        if {$time < 0} { error "the model wake has no $kind read" }
        set worst [expr {max($worst, $time + 0.5 * $edge)}]
    }
    return $worst
}
