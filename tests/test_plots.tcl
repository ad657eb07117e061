# ----------------------------------------------------------------------------
# test_plots.tcl  plot script's measures on made-up runs
# ----------------------------------------------------------------------------

source [file join $test::root scripts plots.tcl]

# A run folder NAME holding a deck, cells and the table DATA of ROWS.
# COLUMN is extracted, schematic or missing.
proc plot_run {name column data names rows} {
    set dir [file join $test::scratch plots $name]
    file delete -force $dir
    file mkdir $dir
    set handle [open [file join $dir run.sp] w]
    puts $handle "* run at ss, 1.62 V, -40 C, res high, cap high"
    close $handle
    set handle [open [file join $dir cells.spice] w]
    puts $handle "* The cells of bench wake_plot"
    switch $column {
        extracted { puts $handle "* agorom_col0, extracted by Magic\n.subckt agorom_col0 WL0 BL VSS" }
        schematic { puts $handle "* agorom_col0\n.subckt agorom_col0 WL0 BL VSS" }
    }
    close $handle
    if {$data ne ""} { test::table [file join $dir $data] $names $rows }
    return $dir
}

# ---- a known wake ----------------------------------------------------------
# PD falls at 10.1 ns, AZ falls at 50.02 ns and READY rises at 400.5 ns. The
# current drawn from VDD peaks at 12 mA inside that window, at 40 mA before
# PD falls and at 30 mA after AZ falls, and the supply takes 50 mA back
# at 25 ns.
set names {pd xdut.xcore.az xdut.xcore.vddr ready i_vdd_ma}
set rows {}
for {set i 0} {$i <= 4500} {incr i} {
    set t [expr {$i * 0.1e-9}]
    set pd    [test::pwl {0 1.8 10e-9 1.8 10.2e-9 0} $t]
    set az    [test::pwl {0 0 30e-9 0 31e-9 1.8 50e-9 1.8 50.2e-9 0} $t]
    set vddr  [test::pwl {0 0 10e-9 0 30e-9 1.8} $t]
    set ready [test::pwl {0 0 400e-9 0 401e-9 1.8} $t]
    set current [test::pwl {0 0 4e-9 0 5e-9 40 6e-9 0 19e-9 0 20e-9 12 21e-9 0 24e-9 0 25e-9 -50
                            26e-9 0 44e-9 0 45e-9 7 46e-9 0 59e-9 0 60e-9 30 61e-9 0} $t]
    lappend rows [list $t $pd $az $vddr $ready $current]
}
set wake [plot_run ss_cold extracted wake_plot.dat $names $rows]
wave::read [file join $wake wake_plot.dat] $names

lassign [plots::inrush] peak pd_fall az_fall
test::near "inrush peak" $peak 12 1e-9
test::near "inrush from PD fall" $pd_fall 10.1e-9 1e-12
test::near "inrush to AZ fall" $az_fall 50.02e-9 1e-12

lassign [plots::wake_window] pd_fall ready supply
test::near "window starts at PD fall" $pd_fall 10.1e-9 1e-12
test::near "window ends at READY rise" $ready 400.5e-9 1e-12
test::near "supply" $supply 1.8 1e-9

lassign [plots::extent i_vdd_ma 15e-9 30e-9] low high
test::near "lowest current" $low -50 1e-9
test::near "highest current" $high 12 1e-9

# ---- axes ------------------------------------------------------------------
test::equal "axis of 0 to 1" [lmap value [plots::axis 0 1] { format %.4g $value }] {-0.15 1.15 0.5}
test::equal "axis of 0 to 30" [lmap value [plots::axis 0 30] { format %.4g $value }] {-4.5 34.5 10}

# ---- run folders -----------------------------------------------------------
set info [plots::run_info $wake]
test::equal "corner from the folder" [dict get $info corner] ss_cold
test::equal "conditions from the deck" [dict get $info conditions] "ss, 1.62 V, -40 C, res high, cap high"
test::equal "extracted column" [dict get $info column] extracted
set schematic [plot_run tt schematic "" {} {}]
test::equal "schematic column" [dict get [plots::run_info $schematic] column] schematic
test::equal "mixed runs said" [plots::column_text [list $info [plots::run_info $schematic]]] \
    "column 0 extracted in some runs only"

# ---- broken runs fail ------------------------------------------------------
proc plot_fails {name args} {
    lassign [test::script scripts/plots.tcl {*}$args] code out err
    test::record "$test::current: $name fails" [expr {$code != 0 && ![string match *wrote* $out]}] $err
}
set png [file join $test::scratch plots out.png]
plot_fails "no data file" wake $png [plot_run tt extracted "" {} {}]
plot_fails "no column 0" inrush $png [plot_run ff_hot missing wake_plot.dat $names $rows]
plot_fails "no current column" inrush $png \
    [plot_run ff_hot extracted wake_plot.dat {pd xdut.xcore.az xdut.xcore.vddr ready} \
         [lmap row $rows { lrange $row 0 4 }]]
plot_fails "PD never falls" inrush $png \
    [plot_run ff_hot extracted wake_plot.dat $names [lmap row $rows { lreplace $row 1 1 1.8 }]]
plot_fails "unknown plot" bars $png $wake
