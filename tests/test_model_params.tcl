# ----------------------------------------------------------------------------
# test_model_params.tcl  model bench's figures, parameter file and access
# ----------------------------------------------------------------------------
source [file join $test::root benches model_params.tcl]

# ---- figures from a log ----------------------------------------------------
set log [file join $test::scratch model.log]
set handle [open $log w]
puts $handle "Circuit: test\nt_clk_wl_ps = 8.994600e+02\nnoise line\ncouple = 4.456e-01\ni_average = -6.6e-05 from= 5e-09 to= 4.5e-08"
close $handle
set figures [model_params::read_log $log 0 test.sp]
test::near "value read" [dict get $figures t_clk_wl_ps] 899.46 0.001
test::near "second value" [dict get $figures couple] 0.4456 1e-6
test::equal "other lines skipped" [dict size $figures] 2

# a failed run, an ngspice error, a missing log, an empty log and a garbled value
test::equal "exit status fails" [catch {model_params::read_log $log 1 test.sp}] 1
set handle [open $log w]; puts $handle "Error: unknown subckt\ncouple = 0.4"; close $handle
test::equal "ngspice error fails" [catch {model_params::read_log $log 0 test.sp}] 1
test::equal "missing log fails" [catch {model_params::read_log $log.none 0 test.sp}] 1
set handle [open $log w]; puts $handle "nothing here"; close $handle
test::equal "no figures fails" [catch {model_params::read_log $log 0 test.sp}] 1
test::equal "garbled number fails" [catch {model_params::parse "couple = 0.4x"}] 1
test::equal "missing figure fails" [catch {model_params::value {a 1} b test.sp}] 1
test::equal "wrong check fails" [catch {model_params::check {reads_ok 0} reads_ok 1 test.sp}] 1

# ---- parameter file --------------------------------------------------------
# Units move from ps, uA and nA to ns and A, and the share from percent.
set timing {t_clk_wl_ps 590 t_clk_le_ps 1190 t_clk_le_fall_ps 450 i_vddr_ua 67 i_replica_ua 14
            i_column_ready_ua 7.1 i_replica_ready_ua 7.2}
set header {t_vddr95_ns 3.25 t_vddr_off_ns 7.5 vddr_pg_pct 97.5 i_sleep_ua 0.001 i_awake_pgood_ua 0.5}
set iso    {q_rise_delay_ps 112 q_fall_delay_ps 147 sleep_to_q_ps 94 i_sleep_ql0_ua 0.0002}
set column {bl_wl00 1.2 step00_mv -17 couple 0.45 t_sense_dn00_ps 161
            t_latch_up_ps 81 t_latch_dn_ps 50 bl_weak_slope 4e8 i_column_ua 5}
set cell   {i_cell_ua 168 i_keep_ua 2.7 i_off_na 0.002 i_weak_ua 28 i_keep_weak_ua 2}
set decoder {i_vddr_ua 12}
set seq    {i_pd_ua 0.002 p_read_uw 18}
set file [file join $test::scratch agorom.params]
model_params::write $file tt 1.8 $timing $decoder $header $iso $seq $column $cell
set handle [open $file]; set text [read $handle]; close $handle
set values [dict create]
foreach line [split $text "\n"] {
    if {[regexp {^(\w+)\s+(\S+)\s+#} $line -> name value]} { dict set values $name $value }
}
test::equal "31 parameters" [dict size $values] 31
test::near "power to current" [dict get $values i_read_seq] 10e-6 1e-12
test::near "ps to ns" [dict get $values t_clk_le] 1.19 1e-9
test::near "strobe fall" [dict get $values t_clk_le_fall] 0.45 1e-9
test::near "latch rising" [dict get $values t_latch_up] 0.081 1e-9
test::near "latch falling" [dict get $values t_latch_dn] 0.050 1e-9
test::near "mV to V, negative kept" [dict get $values step_v] -0.017 1e-9
test::near "uA to A" [dict get $values i_cell] 168e-6 1e-12
test::near "replica apart from the timing block" [dict get $values i_read_replica] 14e-6 1e-12
test::near "timing block" [dict get $values i_read_timing] 67e-6 1e-12
test::near "column after READY" [dict get $values i_ready_column] 7.1e-6 1e-12
test::near "replica after READY" [dict get $values i_ready_replica] 7.2e-6 1e-12
test::near "nA to A" [dict get $values i_off] 2e-12 1e-16
test::near "percent to share" [dict get $values pg_ratio] 0.975 1e-9
test::near "bitline load, 26 uA at 0.4 V/ns" [dict get $values c_bl] 65e-15 1e-18
test::equal "source named" [regexp -line {^couple .*# column.sp couple$} $text] 1
test::equal "strobe source named" [regexp -line {^t_clk_le .*# timing.sp t_clk_le_ps$} $text] 1
test::equal "missing figure fails" [catch {model_params::write $file tt 1.8 {} $decoder $header $iso $seq $column $cell}] 1
dict unset timing i_replica_ua
test::equal "missing replica current fails" [catch {model_params::write $file tt 1.8 $timing $decoder $header $iso $seq $column $cell}] 1
dict set timing i_replica_ua 14
dict unset timing i_column_ready_ua
test::equal "missing current after READY fails" [catch {model_params::write $file tt 1.8 $timing $decoder $header $iso $seq $column $cell}] 1
dict set timing i_column_ready_ua 7.1
dict set column couple -0.45
test::equal "negative value fails" [catch {model_params::write $file tt 1.8 $timing $decoder $header $iso $seq $column $cell}] 1
dict set column couple 0.45
dict set column t_latch_dn_ps 0
test::equal "zero delay fails" [catch {model_params::write $file tt 1.8 $timing $decoder $header $iso $seq $column $cell}] 1

# ---- phases of the column run ----------------------------------------------
# ps from the timing bench to seconds, each edge under its own name
set edges {t_clk_az_ps 250 t_clk_az_fall_ps 1860 t_clk_azb_ps 251 t_clk_azb_fall_ps 1843
           t_clk_pre_ps 424 t_clk_pre_fall_ps 1128 t_clk_kick_ps 691 t_clk_kick_fall_ps 1515
           t_clk_le_ps 1303 t_clk_le_fall_ps 507 t_clk_leb_ps 1242 t_clk_leb_fall_ps 398
           t_clk_hold_ps 1470 t_clk_hold_fall_ps 645 t_clk_wl_ps 583 t_clk_wl_fall_ps 882}
set phases [model_params::phases $edges]
test::equal "sixteen phase edges" [dict size $phases] 16
test::near "strobe rise in seconds" [dict get $phases t_le] 1.303e-9 1e-15
test::near "strobe fall in seconds" [dict get $phases t_le_fall] 0.507e-9 1e-15
test::near "AZ and AZB apart" [expr {[dict get $phases t_azb_fall] - [dict get $phases t_az_fall]}] -17e-12 1e-15
test::near "word line fall" [dict get $phases t_wl_fall] 0.882e-9 1e-15
test::equal "missing edge fails" [catch {model_params::phases [dict remove $edges t_clk_leb_fall_ps]}] 1
test::equal "negative edge fails" [catch {model_params::phases [dict replace $edges t_clk_kick_ps -5]}] 1
test::equal "edge past the half cycle fails" [catch {model_params::phases [dict replace $edges t_clk_az_fall_ps 9900]}] 1
test::equal "garbled edge fails" [catch {model_params::phases [dict replace $edges t_clk_le_ps 1.3x]}] 1

# ---- model access ----------------------------------------------------------
# The worst of the 1 after 0 and the 0 after 1, each with half its own
# 10-90% time. A 0 after 0 in which Q0 holds is not timed.
set model {access_00_ns 0 access_01_ns 1.9 access_10_ns 1.8}
test::near "1 after 0 worst, rise time" [model_params::model_access $model 0.2 0.1] 2.0 1e-9
set model {access_00_ns 0 access_01_ns 1.8 access_10_ns 1.9}
test::near "0 after 1 worst, fall time" [model_params::model_access $model 0.2 0.1] 1.95 1e-9
set model {access_00_ns 0 access_01_ns 1.85 access_10_ns 1.9}
test::near "edges not swapped" [model_params::model_access $model 0.2 0.02] 1.95 1e-9
set model {access_00_ns 0 access_01_ns -1 access_10_ns 1.9}
test::equal "missing read fails" [catch {model_params::model_access $model 0.2 0.1}] 1
set model {access_00_ns 0 access_10_ns 1.9}
test::equal "absent read fails" [catch {model_params::model_access $model 0.2 0.1}] 1
