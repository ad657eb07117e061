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

# ---- phases of the column run ----------------------------------------------
# The timing bench's delays at this corner as .param values of column.sp, in
# seconds: t_NAME from CLK rise and t_NAME_fall from CLK fall. Each edge
# must land inside its half of a 20 ns cycle, after its ramp of 200 ps.
proc model_params::phases {timing} {
    set params {}
    foreach name {az azb pre kick le leb hold wl} {
        set rise [model_params::value $timing t_clk_${name}_ps timing.sp]
        set fall [model_params::value $timing t_clk_${name}_fall_ps timing.sp]
        foreach value [list $rise $fall] {
            if {![string is double -strict $value] || $value <= 0 || $value >= 9800} {
                error "timing.sp: the edges of $name ($rise ps, $fall ps) do not fit a 10 ns half cycle"
            }
        }
        lappend params t_$name [format %.6g [expr {$rise * 1e-12}]] \
                       t_${name}_fall [format %.6g [expr {$fall * 1e-12}]]
    }
    return $params
}

# ---- parameter file --------------------------------------------------------
# A value from one deck's FIGURES, scaled to V, A or ns, and its source, the
# deck and the measure, as the parameter file names it.
proc model_params::from {figures deck name {scale 1}} {
    set value [model_params::value $figures $name $deck]
    return [list [expr {$value * $scale}] "$deck $name"]
}

# Each line is a name, its value in V, A or ns, and the run and measure that
# it came from. Every value must be positive except step_v, which is
# negative when AZ's fall leaves X below trip.
proc model_params::write {path corner vdd timing decoder header iso seq column cell} {
    set pg_pct  [model_params::value $header vddr_pg_pct header.sp]
    set i_weak  [model_params::value $cell i_weak_ua cell.sp]
    set i_kweak [model_params::value $cell i_keep_weak_ua cell.sp]
    set slope   [model_params::value $column bl_weak_slope column.sp]
    set p_seq   [model_params::value $seq p_read_uw seq.sp]

    set rows [list \
        vdd            $vdd                                     "the corner's supply" \
        t_vddr95       {*}[model_params::from $header  header.sp  t_vddr95_ns] \
        t_vddr_off     {*}[model_params::from $header  header.sp  t_vddr_off_ns] \
        pg_ratio       [expr {$pg_pct / 100.0}]                 "header.sp vddr_pg_pct / 100" \
        t_clk_wl       {*}[model_params::from $timing  timing.sp  t_clk_wl_ps      1e-3] \
        t_clk_le       {*}[model_params::from $timing  timing.sp  t_clk_le_ps      1e-3] \
        t_clk_le_fall  {*}[model_params::from $timing  timing.sp  t_clk_le_fall_ps 1e-3] \
        v_pre          {*}[model_params::from $column  column.sp  bl_wl00] \
        step_v         {*}[model_params::from $column  column.sp  step00_mv        1e-3] \
        couple         {*}[model_params::from $column  column.sp  couple] \
        t_sense_dn     {*}[model_params::from $column  column.sp  t_sense_dn00_ps  1e-3] \
        t_latch_up     {*}[model_params::from $column  column.sp  t_latch_up_ps    1e-3] \
        t_latch_dn     {*}[model_params::from $column  column.sp  t_latch_dn_ps    1e-3] \
        i_cell         {*}[model_params::from $cell    cell.sp    i_cell_ua        1e-6] \
        i_keep         {*}[model_params::from $cell    cell.sp    i_keep_ua        1e-6] \
        i_off          {*}[model_params::from $cell    cell.sp    i_off_na         1e-9] \
        c_bl           [expr {($i_weak - $i_kweak) * 1e-6 / $slope}] \
                       "(cell.sp i_weak_ua - i_keep_weak_ua) / column.sp bl_weak_slope" \
        t_iso_up       {*}[model_params::from $iso     iso.sp     q_rise_delay_ps  1e-3] \
        t_iso_dn       {*}[model_params::from $iso     iso.sp     q_fall_delay_ps  1e-3] \
        t_sleep_q      {*}[model_params::from $iso     iso.sp     sleep_to_q_ps    1e-3] \
        i_pd_rail      {*}[model_params::from $header  header.sp  i_sleep_ua       1e-6] \
        i_pd_clamp     {*}[model_params::from $iso     iso.sp     i_sleep_ql0_ua   1e-6] \
        i_pd_seq       {*}[model_params::from $seq     seq.sp     i_pd_ua          1e-6] \
        i_awake        {*}[model_params::from $header  header.sp  i_awake_pgood_ua 1e-6] \
        i_read_timing  {*}[model_params::from $timing  timing.sp  i_vddr_ua        1e-6] \
        i_read_decoder {*}[model_params::from $decoder decoder.sp i_vddr_ua        1e-6] \
        i_read_replica {*}[model_params::from $timing  timing.sp  i_replica_ua     1e-6] \
        i_read_column  {*}[model_params::from $column  column.sp  i_column_ua      1e-6] \
        i_read_seq     [expr {$p_seq * 1e-6 / $vdd}]            "seq.sp p_read_uw / vdd" \
        i_ready_column {*}[model_params::from $timing  timing.sp  i_column_ready_ua  1e-6] \
        i_ready_replica {*}[model_params::from $timing timing.sp  i_replica_ready_ua 1e-6] \
    ]

    set handle [open $path w]
    puts $handle "# agorom model parameters at $corner"
    puts $handle "# Generated by benches/model.tcl (make model-params) from block simulations"
    puts $handle "# at this corner. Times in ns, levels in V, currents in A."
    foreach {name value source} $rows {
        if {$value <= 0 && $name ne "step_v"} { close $handle; error "parameter $name is $value, from $source" }
        puts $handle [format "%-15s %-14.6g # %s" $name $value $source]
    }
    close $handle
}

# ---- model access time -----------------------------------------------------
# Q moves once a read, at the strobe, so only the reads in which Q0 changes
# are timed: the 1 after 0 and the 0 after 1. Each is moved from Q's 50%
# point to within 10% of its final value, by half its own 10-90% time.
proc model_params::model_access {model rise fall} {
    set worst 0.0
    foreach {kind edge} [list access_01_ns $rise access_10_ns $fall] {
        set time [model_params::value $model $kind "the model wake"]
        if {$time <= 0} { error "the model wake has no $kind read" }
        set worst [expr {max($worst, $time + 0.5 * $edge)}]
    }
    return $worst
}
