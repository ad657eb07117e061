#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# liberty_leakage.tcl  Liberty leakage sum of a kit-cell netlist
# ----------------------------------------------------------------------------
# Usage: tclsh scripts/liberty_leakage.tcl NETLIST [LIBERTY]
# LIBERTY defaults to the kit's sky130_fd_sc_hd ff_100C_1v95 file.
# A cell that the Liberty gives no leakage (the flow's fill and tap cells)
# counts as 0 only where the kit's SPICE library draws it with no device;
# any other such cell fails the sum.

set pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set default_liberty $pdk_root/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__ff_100C_1v95.lib
set kit_spice $pdk_root/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

proc fail {message} {
    puts stderr "liberty_leakage: $message"
    exit 1
}

if {[llength $argv] < 1 || [llength $argv] > 2} {
    fail "usage: liberty_leakage.tcl NETLIST \[LIBERTY\]"
}
set netlist [lindex $argv 0]
set liberty [expr {[llength $argv] > 1 ? [lindex $argv 1] : $default_liberty}]
foreach file [list $netlist $liberty] {
    if {![file readable $file]} { fail "cannot read $file" }
}

# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

# Every instance of a flat netlist is counted, so a submodule fails below
# as a cell that the Liberty does not hold.
set keywords {module macromodule input output inout wire reg logic assign supply0 supply1 tri}

set handle [open $netlist]
set text [read $handle]
close $handle
regsub -all {/\*.*?\*/} $text "" text
regsub -all -line {//.*$} $text "" text

set modules [regexp -all -line {^\s*module\s} $text]
if {$modules != 1} { fail "$netlist holds $modules modules, not one flat module" }

set cells 0
foreach {-> type} [regexp -all -inline -line \
        {^\s*([A-Za-z_][\w$]*)\s+(?:\\\S+|[A-Za-z_][\w$]*)\s*\(} $text] {
    if {$type in $keywords} continue
    incr count($type)
    incr cells
}
if {$cells == 0} { fail "no cell instance found in $netlist" }

# ----------------------------------------------------------------------------
# Liberty
# ----------------------------------------------------------------------------

# Only the cell-level cell_leakage_power is taken. The state-dependent
# leakage_power groups and the library default are left alone.
set units {pW 1e-3 nW 1.0 uW 1e3 mW 1e6 W 1e9}
set depth 0
set cell  ""
set scale ""
set voltage ""
set handle [open $liberty]
while {[gets $handle line] >= 0} {
    if {$depth == 1} {
        if {[regexp {^\s*leakage_power_unit\s*:\s*"?\s*([0-9.]+)\s*([pnum]?W)\s*"?\s*;} $line -> number unit]} {
            set scale [expr {$number * [dict get $units $unit]}]
        } elseif {[regexp {^\s*leakage_power_unit\s*:} $line]} {
            fail "unreadable leakage unit in $liberty: [string trim $line]"
        }
        if {[regexp {^\s*nom_voltage\s*:\s*(\S+?)\s*;} $line -> value]} {
            if {![string is double -strict $value] || $value <= 0} {
                fail "unreadable nom_voltage in $liberty: [string trim $line]"
            }
            set voltage $value
        }
        regexp {^\s*cell\s*\(\s*"?([^")]+?)"?\s*\)\s*\{} $line -> cell
    } elseif {$depth == 2 && [regexp {^\s*cell_leakage_power\s*:\s*(\S+?)\s*;} $line -> value]} {
        if {![string is double -strict $value] || $value < 0} {
            fail "unreadable cell_leakage_power of $cell in $liberty: [string trim $line]"
        }
        if {[info exists leakage($cell)]} { fail "$cell has two cell_leakage_power entries in $liberty" }
        set leakage($cell) $value
    }
    incr depth [expr {[regexp -all {\{} $line] - [regexp -all {\}} $line]}]
    if {$depth < 2} { set cell "" }
}
close $handle

if {$depth != 0} { fail "unbalanced braces in $liberty" }
if {$scale eq ""} { fail "no leakage_power_unit in $liberty" }
if {$voltage eq ""} { fail "no nom_voltage in $liberty" }

# ----------------------------------------------------------------------------
# Sum
# ----------------------------------------------------------------------------

set missing {}
foreach type [lsort [array names count]] {
    if {![info exists leakage($type)]} { lappend missing $type }
}

# the device lines of each missing cell in the kit's SPICE library
set empty {}
if {[llength $missing]} {
    if {![file readable $kit_spice]} { fail "cannot read $kit_spice" }
    set handle [open $kit_spice]
    set inside ""
    while {[gets $handle line] >= 0} {
        if {[regexp -nocase {^\s*\.subckt\s+(\S+)} $line -> name]} {
            set inside [expr {$name in $missing ? $name : ""}]
            if {$inside ne ""} { set devices($inside) 0 }
        } elseif {[regexp -nocase {^\s*\.ends} $line]} {
            set inside ""
        } elseif {$inside ne "" && [regexp {^\s*[A-Za-z]} $line]} {
            incr devices($inside)
        }
    }
    close $handle
    set unknown {}
    foreach type $missing {
        if {[info exists devices($type)] && $devices($type) == 0} {
            lappend empty $type
            set leakage($type) 0.0
        } else {
            lappend unknown $type
        }
    }
    if {[llength $unknown]} {
        fail "no cell_leakage_power in $liberty, and devices in the kit's SPICE, for: [join $unknown {, }]"
    }
}

puts "liberty: [file normalize $liberty]"
puts "netlist: [file normalize $netlist]"
puts ""
puts [format "%-32s %5s %12s %12s" cell count "nW each" "nW total"]
set total 0.0
foreach type [lsort [array names count]] {
    set each [expr {$leakage($type) * $scale}]
    set sum  [expr {$each * $count($type)}]
    set total [expr {$total + $sum}]
    puts [format "%-32s %5d %12.4f %12.4f" $type $count($type) $each $sum]
}
puts ""
if {[llength $empty]} {
    puts "counted as 0, no Liberty leakage and no device in the kit's SPICE: [join $empty {, }]"
}
puts "cells = $cells"
puts [format "voltage_v = %.2f" $voltage]
puts [format "leakage_nw = %.3f" $total]
puts [format "leakage_ua = %.4f" [expr {$total / $voltage / 1000.0}]]
