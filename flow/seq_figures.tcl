#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# seq_figures.tcl  slack and routing figures of the sequencer
# ----------------------------------------------------------------------------
# Usage: tclsh flow/seq_figures.tcl SLOW.rpt FAST.rpt ROUTE.log ROUTE_DRC.rpt

if {[llength $argv] != 4} {
    puts stderr "usage: seq_figures.tcl SLOW.rpt FAST.rpt ROUTE.log ROUTE_DRC.rpt"
    exit 2
}
lassign $argv slow_report fast_report route_log drc_report

proc fail {message} {
    puts stderr "seq_figures: $message"
    exit 1
}

proc slurp {path} {
    if {[catch {open $path} handle]} { fail "cannot read $path" }
    set text [read $handle]
    close $handle
    return $text
}

# the one number printed as "NAME = number" in TEXT
proc number {text name path} {
    set values [regexp -all -inline -line "^$name = (\\S+)\\s*\$" $text]
    if {[llength $values] != 2} { fail "$path has [expr {[llength $values] / 2}] lines '$name = ...', not one" }
    set value [lindex $values 1]
    # seq_sta.tcl writes none where nothing is timed
    if {![regexp {^[-+]?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?$} $value]} {
        fail "$path gives $name = $value, not a number"
    }
    return $value
}

# ----------------------------------------------------------------------------
# Slack
# ----------------------------------------------------------------------------

# Worst of setup and hold at one corner. A warning of check_setup means
# that some path was not timed, so no slack from that report counts.
proc worst_slack {path} {
    set text [slurp $path]
    set warnings [regexp -all -inline -line {^Warning: .*$} $text]
    if {[llength $warnings]} { fail "$path: [join $warnings {, }]" }
    set setup [number $text setup_slack_ns $path]
    set hold  [number $text hold_slack_ns $path]
    return [expr {min($setup, $hold)}]
}

set slow [worst_slack $slow_report]
set fast [worst_slack $fast_report]

# ----------------------------------------------------------------------------
# Routing
# ----------------------------------------------------------------------------

# The router prints a count after every pass. The last one stands, and the
# report that it writes at the end must list as many.
set log [slurp $route_log]
if {![regexp {Complete detail routing} $log]} { fail "$route_log does not show the end of detailed routing" }
set counts [regexp -all -inline -line {Number of violations = (\d+)\.?\s*$} $log]
if {![llength $counts]} { fail "$route_log gives no count of violations" }
set violations [lindex $counts end]

set listed [regexp -all -line {^\s*violation type:} [slurp $drc_report]]
if {$listed != $violations} {
    fail "$route_log ends with $violations violations but $drc_report lists $listed"
}

puts [format "worst_slack_slow_ns = %.4f" $slow]
puts [format "worst_slack_fast_ns = %.4f" $fast]
puts "route_violations = $violations"
