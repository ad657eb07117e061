#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# verilog2spice.tcl  gate-level Verilog to a kit-cell SPICE subcircuit
# ----------------------------------------------------------------------------
# Usage: tclsh scripts/verilog2spice.tcl NETLIST.v SOURCE.sv OUTPUT.spice
# The subcircuit's ports follow the module header of SOURCE.sv.

if {[llength $argv] != 3} {
    puts stderr "usage: verilog2spice.tcl NETLIST.v SOURCE.sv OUTPUT.spice"
    exit 2
}
lassign $argv netlist_path source_path output_path

set pdk_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set kit      $pdk_root/sky130A/libs.ref/sky130_fd_sc_hd
set kit_spice   $kit/spice/sky130_fd_sc_hd.spice
set kit_liberty $kit/lib/sky130_fd_sc_hd__tt_025C_1v80.lib

set supply_of {
    VPWR VDD
    VPB  VDD
    VGND VSS
    VNB  VSS
}

proc fail {message} {
    puts stderr "verilog2spice: $message"
    exit 1
}

proc slurp {path} {
    if {[catch {open $path} handle]} { fail "cannot read $path" }
    set text [read $handle]
    close $handle
    return $text
}

# ----------------------------------------------------------------------------
# Kit cell pins
# ----------------------------------------------------------------------------

# Port order from the kit's .subckt lines
set kit_text [string map {"\n+" " "} [slurp $kit_spice]]
set cell_pins [dict create]
foreach line [split $kit_text "\n"] {
    if {[regexp -nocase {^\s*\.subckt\s+(\S+)\s+(.*)$} $line -> cell pins]} {
        dict set cell_pins $cell [regexp -all -inline {\S+} $pins]
    }
}

# Output pins of a cell, from the Liberty
set liberty_text [slurp $kit_liberty]
proc output_pins {cell} {
    global liberty_text
    set start [string first "cell (\"$cell\")" $liberty_text]
    if {$start < 0} { fail "cell $cell is not in the Liberty" }
    set end [string first "cell (\"" $liberty_text [expr {$start + 1}]]
    if {$end < 0} { set end end }
    set body [string range $liberty_text $start $end]
    set outputs {}
    foreach {-> pin} [regexp -all -inline {\mpin \("([^"]+)"\) \{\s*direction : "output"} $body] {
        lappend outputs $pin
    }
    return $outputs
}

# ----------------------------------------------------------------------------
# Netlist parsing
# ----------------------------------------------------------------------------

proc strip_comments {text} {
    regsub -all {/\*.*?\*/} $text "" text
    regsub -all -line {//.*$} $text "" text
    return $text
}

set text [strip_comments [slurp $netlist_path]]
if {![regexp {\mmodule\s+(\w+)\s*\(([^)]*)\)\s*;(.*?)\mendmodule} $text -> top port_list body]} {
    fail "no module in $netlist_path"
}

# Declared ranges
proc declared_ranges {body} {
    set ranges [dict create]
    foreach {-> kind msb lsb names} [regexp -all -inline \
            {\m(input|output|inout|wire)\s+(?:logic\s+|wire\s+|reg\s+)?(?:\[(\d+):(\d+)\]\s*)?([^;]+);} $body] {
        foreach name [split $names ","] {
            set name [string trim $name]
            if {$msb ne ""} { dict set ranges $name [list $msb $lsb] }
        }
    }
    return $ranges
}
set ranges [declared_ranges $body]

# Port bits of a header, bus bits in ascending order: {spice_name verilog_bit ...}
proc port_bits {port_list ranges} {
    set bits {}
    foreach item [split $port_list ","] {
        if {![regexp {(?:\[(\d+):(\d+)\]\s*)?(\w+)\s*$} [string trim $item] -> msb lsb name]} {
            fail "cannot read port '[string trim $item]'"
        }
        if {$msb eq "" && [dict exists $ranges $name]} {
            lassign [dict get $ranges $name] msb lsb
        }
        if {$msb eq ""} {
            lappend bits $name $name
            continue
        }
        for {set bit [expr {min($msb, $lsb)}]} {$bit <= max($msb, $lsb)} {incr bit} {
            lappend bits "$name$bit" "$name\[$bit\]"
        }
    }
    return $bits
}
set netlist_bits [port_bits $port_list $ranges]

# The flow may write the ports in any order, so the source's header sets it
set source_text [strip_comments [slurp $source_path]]
if {![regexp "\\mmodule\\s+$top\\s*\\((.*?)\\)\\s*;(.*?)\\mendmodule" $source_text -> source_list source_body]} {
    fail "no module $top in $source_path"
}
set source_bits [port_bits $source_list [declared_ranges $source_body]]
if {[lsort [dict keys $source_bits]] ne [lsort [dict keys $netlist_bits]]} {
    fail "ports of $netlist_path ([dict keys $netlist_bits]) differ from $source_path ([dict keys $source_bits])"
}
set ports     [dict keys $source_bits]
set port_nets [dict values $source_bits]

# Verilog name to SPICE name
proc spice_name {name} {
    regsub -all {\[(\d+)\]} $name {_\1} name
    regsub -all {[^A-Za-z0-9_]} $name {_} name
    return $name
}

# Verilog bit to SPICE node
set seen [dict create]
proc node_of {expression} {
    global ports port_nets seen
    set expression [string trim $expression]
    if {[regexp {^\d*'[bhdo]} $expression]} {
        fail "constant $expression in the netlist, map it to a tie cell"
    }

    # An escaped identifier is never a bus bit, even when it reads like one,
    # but one that needs no escape is the plain name.
    set escaped 0
    if {[string index $expression 0] eq "\\"} {
        set expression [string range $expression 1 end]
        set escaped [expr {![regexp {^[A-Za-z_][A-Za-z0-9_$]*$} $expression]}]
    }
    if {!$escaped} {
        set index [lsearch -exact $port_nets $expression]
        if {$index >= 0} { return [lindex $ports $index] }
    }

    set node [spice_name $expression]
    if {$node in [list VDD VSS 0 {*}$ports]} { fail "net $expression clashes with a port or supply" }
    if {[dict exists $seen $node] && [dict get $seen $node] ne $expression} {
        fail "nets [dict get $seen $node] and $expression both become $node"
    }
    dict set seen $node $expression
    return $node
}

# Aliases from assign statements
set alias [dict create]
proc root_of {node} {
    global alias
    while {[dict exists $alias $node]} { set node [dict get $alias $node] }
    return $node
}
foreach {-> left right} [regexp -all -inline {\massign\s+([^=]+?)\s*=\s*([^;]+?)\s*;} $body] {
    set left  [root_of [node_of $left]]
    set right [root_of [node_of $right]]
    if {$left eq $right} continue
    set left_is_port  [expr {$left in $ports}]
    set right_is_port [expr {$right in $ports}]
    if {$left_is_port && $right_is_port} { fail "ports $left and $right are shorted" }
    if {$left_is_port} {
        dict set alias $right $left
    } else {
        dict set alias $left $right
    }
}

# Instances
set instances {}
set instance_names [dict create]
foreach {-> cell name connections} [regexp -all -inline \
        {\m(sky130_fd_sc_hd__\w+)\s+(\S+)\s*\(((?:[^;])*?)\)\s*;} $body] {
    if {![dict exists $cell_pins $cell]} { fail "cell $cell is not in $kit_spice" }
    set pin_nodes [dict create]
    foreach {-> pin expression} [regexp -all -inline {\.(\w+)\s*\(([^()]*)\)} $connections] {
        if {[string trim $expression] ne ""} {
            dict set pin_nodes $pin [root_of [node_of $expression]]
        }
    }
    set instance X[spice_name [string trimleft $name "\\"]]
    if {[dict exists $instance_names $instance]} { fail "instances $name and [dict get $instance_names $instance] both become $instance" }
    dict set instance_names $instance $name
    set nodes {}
    foreach pin [dict get $cell_pins $cell] {
        if {[dict exists $supply_of $pin]} {
            lappend nodes [dict get $supply_of $pin]
        } elseif {[dict exists $pin_nodes $pin]} {
            lappend nodes [dict get $pin_nodes $pin]
            dict unset pin_nodes $pin
        } elseif {$pin in [output_pins $cell]} {
            lappend nodes ${instance}_$pin
        } else {
            fail "input $pin of $name ($cell) is not connected"
        }
    }
    if {[dict size $pin_nodes]} {
        fail "pins [dict keys $pin_nodes] of $name are not pins of $cell"
    }
    lappend instances [list $instance $nodes $cell]
}
if {![llength $instances]} { fail "no kit cells in $netlist_path" }

# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

set rule [string repeat - 76]
set lines [list \
    "* $rule" \
    "* [file tail $output_path]  generated from $netlist_path by scripts/verilog2spice.tcl, do not edit" \
    "* $rule" \
    "" \
    ".subckt $top [join $ports] VDD VSS"]
foreach instance $instances {
    lassign $instance name nodes cell
    lappend lines "$name [join $nodes] $cell"
}
lappend lines ".ends $top" ""

file mkdir [file dirname $output_path]
set handle [open $output_path w]
puts -nonewline $handle [join $lines "\n"]
close $handle
puts "verilog2spice: $output_path, [llength $instances] cells"
