# ----------------------------------------------------------------------------
# test_seq_figures.tcl  stock-flow figures on made-up reports
# ----------------------------------------------------------------------------

proc sta_report {name setup hold {extra ""}} {
    test::write $name "${extra}Startpoint: a\nEndpoint: b\n  0.50   slack (MET)\n\nliberty = x.lib\nsetup_slack_ns = $setup\nhold_slack_ns = $hold\n"
}

proc route_log {name counts {complete 1}} {
    set text "\[INFO DRT-0194\] Start detail routing.\n"
    foreach count $counts {
        append text "    Completing 100% with $count violations.\n"
        append text "\[INFO DRT-0199\]   Number of violations = $count.\n"
    }
    if {$complete} { append text "\[INFO DRT-0198\] Complete detail routing.\n" }
    test::write $name $text
}

proc drc_report {name count} {
    set text ""
    for {set i 0} {$i < $count} {incr i} {
        append text "violation type: Short\n\tsrcs: net$i net[expr {$i + 1}]\n\tbbox = ( 1, 2 ) - ( 3, 4 ) on Layer met1\n"
    }
    test::write $name $text
}

# ---- known answers ---------------------------------------------------------
# hold is the worse at the slow corner and setup at the fast one
set slow  [sta_report slow.rpt 1.2345 0.4820]
set fast  [sta_report fast.rpt -0.3000 0.1061]
set log   [route_log route.log {2 0}]
set drc   [drc_report drc.rpt 0]
lassign [test::script flow/seq_figures.tcl $slow $fast $log $drc] status out err
test::equal "clean run" $status 0
test::near  "slow slack, hold worse" [test::figure $out worst_slack_slow_ns] 0.482 1e-6
test::near  "fast slack, setup worse" [test::figure $out worst_slack_fast_ns] -0.3 1e-6
test::equal "last count of a clean route" [test::figure $out route_violations] 0

set log [route_log route.log {5 3}]
set drc [drc_report drc.rpt 3]
lassign [test::script flow/seq_figures.tcl $slow $fast $log $drc] status out err
test::equal "route left with violations" [test::figure $out route_violations] 3

# ---- inputs that must fail -------------------------------------------------
set good_log [route_log route.log {2 0}]
set good_drc [drc_report drc.rpt 0]
set cases [list \
    "missing report"     [list [file join $test::scratch none.rpt] $fast $good_log $good_drc] \
    "untimed slack"      [list [sta_report untimed.rpt none 0.2] $fast $good_log $good_drc] \
    "check_setup warns"  [list $slow [sta_report warned.rpt 1.0 0.2 "Warning: There are 2 unconstrained endpoints.\n"] $good_log $good_drc] \
    "figure twice"       [list $slow [test::write twice.rpt "setup_slack_ns = 1\nsetup_slack_ns = 2\nhold_slack_ns = 1\n"] $good_log $good_drc] \
    "no hold figure"     [list $slow [test::write no_hold.rpt "setup_slack_ns = 1\n"] $good_log $good_drc] \
    "route not finished" [list $slow $fast [route_log unfinished.log {2 0} 0] $good_drc] \
    "route without count" [list $slow $fast [route_log uncounted.log {}] $good_drc] \
    "report disagrees"   [list $slow $fast [route_log disagrees.log {4 1}] $good_drc] \
    "missing route report" [list $slow $fast $good_log [file join $test::scratch none.rpt]] \
]
foreach {name arguments} $cases {
    lassign [test::script flow/seq_figures.tcl {*}$arguments] status out err
    test::equal "$name fails" $status 1
    test::equal "$name prints no figure" [test::figure $out worst_slack_slow_ns] ""
}
