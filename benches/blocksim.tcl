#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# blocksim.tcl  design-time runner for block decks at one corner
# ----------------------------------------------------------------------------
# Usage: tclsh benches/blocksim.tcl DECK [CORNER [FOLDER]]
# The deck is a plain ngspice deck without models, as signoff runs them.
# This runner adds the kit models, the corner's supply and temperature and
# the project blocks that it names, then runs ngspice in FOLDER, by default
# build/blocksim/DECK/CORNER.

set corners {
    tt      {tt 1.80  27}
    ss_cold {ss 1.62 -40}
    ff_hot  {ff 1.98  85}
    sf_cold {sf 1.62 -40}
    fs_hot  {fs 1.98  85}
}

if {[llength $argv] < 1} {
    puts stderr "usage: blocksim.tcl DECK \[CORNER \[FOLDER\]\]"
    exit 2
}
set deck   [lindex $argv 0]
set corner [expr {[llength $argv] > 1 ? [lindex $argv 1] : "tt"}]
if {![dict exists $corners $corner]} {
    puts stderr "blocksim: unknown corner $corner"
    exit 2
}
lassign [dict get $corners $corner] process vdd temp

set root    [file normalize [file dirname [info script]]/..]
set pdk     [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set name    [file rootname [file tail $deck]]
set rundir  [file join $root build blocksim $name $corner]
if {[llength $argv] > 2} { set rundir [file normalize [lindex $argv 2]] }
file mkdir $rundir

# deck text
set handle [open $deck]
set lines  [split [read $handle] "\n"]
close $handle

# corner header after the title line
set header [list \
    ".lib $pdk/sky130A/libs.tech/combined/sky130.lib.spice $process" \
    ".temp $temp" \
    ".param vdd=$vdd" \
    ".include $pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"]

# project blocks that the deck names, and what they name in turn
proc block_file {root name} {
    foreach candidate [list [file join $root spice $name.spice] \
                           [file join $root build spice $name.spice]] {
        if {[file exists $candidate]} { return $candidate }
    }
    if {[regexp {^agorom_col[0-9]+$} $name]} {
        set candidate [file join $root spice agorom_array.spice]
        if {[file exists $candidate]} { return $candidate }
    }
    return ""
}
set lines    [lmap line $lines { string map [list {$ROOT} $root] $line }]
set queue    [regexp -all -inline {agorom_[A-Za-z0-9_]+} [join $lines "\n"]]
set included [regexp -all -inline -line {^\.include\s+\S+} [join $lines "\n"]]
set included [lmap item $included { lindex $item 1 }]
set explicit $included
foreach path $explicit {
    set handle [open $path]
    lappend queue {*}[regexp -all -inline {agorom_[A-Za-z0-9_]+} [read $handle]]
    close $handle
}
set included {}
while {[llength $queue]} {
    set queue [lassign $queue name]
    set path  [block_file $root $name]
    if {$path eq "" || $path in $included} continue
    lappend included $path
    set handle [open $path]
    lappend queue {*}[regexp -all -inline {agorom_[A-Za-z0-9_]+} [read $handle]]
    close $handle
}
foreach path $included {
    if {$path ni $explicit} { lappend header ".include $path" }
}

set out [open [file join $rundir run.sp] w]
puts $out [lindex $lines 0]
puts $out [join $header "\n"]
puts $out [join [lrange $lines 1 end] "\n"]
close $out

cd $rundir
set status [catch {exec ngspice -b run.sp >& run.log} message]
set handle [open run.log]
set log [read $handle]
close $handle
puts -nonewline $log
if {$status || [regexp -line {^Error|error:|Simulation interrupted} $log]} {
    puts stderr "blocksim: ngspice failed for $deck at $corner (see $rundir/run.log)"
    exit 1
}
