#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# seqreset.tcl  Icarus reset test of the sequencer
# ----------------------------------------------------------------------------
# Usage: tclsh benches/seqreset.tcl [-rtl FILE] [-netlist FILE] [-state NAMES] [-dir DIR]
# Without -netlist the RTL is mapped again in the run folder by the
# synthesis script below, so that a patched RTL reaches the netlist too.

set root [file normalize [file join [file dirname [info script]] ..]]

set pdk_root     [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set kit_verilog  $pdk_root/sky130A/libs.ref/sky130_fd_sc_hd/verilog
set synth_script [file join $root flow seq_synth.tcl]
set testbench    [file join $root benches seqreset_tb.sv]

proc fail {message} {
    puts stderr "seqreset: $message"
    exit 1
}

# ---- options ---------------------------------------------------------------
set options(-rtl)     [file join $root rtl agorom_seq.sv]
set options(-netlist) ""
set options(-state)   {reset_sync power_sync reading done A}   ;# registers of the RTL
set options(-dir)     [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR)
                             : [file join $root build seqreset]}]
if {[llength $argv] % 2} { fail "options come in pairs: $argv" }
foreach {name value} $argv {
    if {![info exists options($name)]} { fail "unknown option $name" }
    set options($name) $value
}
set options(-rtl) [file normalize $options(-rtl)]
set rundir [file normalize $options(-dir)]
file mkdir $rundir

foreach file [list $options(-rtl) $testbench $kit_verilog/primitives.v $kit_verilog/sky130_fd_sc_hd.v] {
    if {![file readable $file]} { fail "cannot read $file" }
}

# run a tool with its output in LOG, and fail with the log's tail
proc run {log args} {
    if {[catch {exec {*}$args >& $log}]} {
        set handle [open $log]
        set lines [split [string trimright [read $handle]] "\n"]
        close $handle
        fail "[file tail [lindex $args 0]] failed ($log):\n[join [lrange $lines end-15 end] \n]"
    }
}

proc write_file {file text} {
    set handle [open $file w]
    puts -nonewline $handle $text
    close $handle
}

# ---- netlist ---------------------------------------------------------------
# The synthesis script reads rtl/agorom_seq.sv and writes build/synth/ below
# the folder that it runs in.
if {$options(-netlist) eq ""} {
    set synthdir [file join $rundir synth]
    file delete -force $synthdir
    file mkdir [file join $synthdir rtl]
    file copy $options(-rtl) [file join $synthdir rtl agorom_seq.sv]
    set here [pwd]
    cd $synthdir
    run [file join $synthdir yosys.log] yosys -q -c $synth_script
    cd $here
    set netlist [file join $synthdir build synth agorom_seq.v]
    puts "seqreset: netlist mapped by [file tail $synth_script] in $synthdir"
} else {
    set netlist [file normalize $options(-netlist)]
    puts "seqreset: netlist $netlist"
}
if {![file readable $netlist]} { fail "cannot read the netlist $netlist" }

# ---- start states ----------------------------------------------------------
# Icarus starts every flop at X. For the 0 and 1 starts each flop is forced
# into the level once the inputs have settled, because a kit primitive loses
# any initial value when its inputs resolve from X at time zero. The RTL's
# registers are forced and released. A kit flop is loaded through its own
# pins (data at the level, reset, set and scan off, one clock edge), and
# every pin is released once all the flops hold the level.
proc rtl_start {dir level names} {
    set lines {}
    foreach name $names { lappend lines "force dut.$name = '$level;" }
    lappend lines "#0.4;"
    foreach name $names { lappend lines "release dut.$name;" }
    write_file [file join $dir start_state.svh] "[join $lines \n]\n"
}

proc netlist_start {dir level netlist} {
    set handle [open $netlist]
    set text [read $handle]
    close $handle

    set forces {}
    set edges  {}
    set pins   {}
    set flops  0
    set pattern {(sky130_fd_sc_hd__\w+)\s+(\\\S+\s|[A-Za-z_][\w$]*)\s*\(([^;]*)\)\s*;}
    foreach {-> type name body} [regexp -all -inline $pattern $text] {
        set connected [lmap {- pin} [regexp -all -inline {\.(\w+)\s*\(} $body] { set pin }]
        set clocks [lmap pin $connected { expr {$pin in {CLK CLK_N GATE GATE_N} ? $pin : [continue]} }]
        if {[llength $clocks] == 0} continue
        if {[llength $clocks] > 1} { fail "$type $name: no start state for a cell with clocks $clocks" }
        incr flops
        set path "dut.[string trim $name]"
        if {[string index $path 4] eq "\\"} { append path " " }
        foreach pin $connected {
            switch -- $pin {
                D - SCD              { set value $level }
                DE - RESET_B - SET_B { set value 1 }
                SCE - RESET - SET    { set value 0 }
                CLK - GATE_N         { set value 0; lappend edges "force $path.$pin = 1'b1;" }
                CLK_N - GATE         { set value 1; lappend edges "force $path.$pin = 1'b0;" }
                Q - Q_N              { continue }
                default              { fail "$type $name: no start state for its pin $pin" }
            }
            lappend forces "force $path.$pin = 1'b$value;"
            lappend pins "release $path.$pin;"
        }
    }
    if {$flops == 0} { fail "no kit flop found in $netlist" }
    # The kit flops take 1 ns from clock to Q (UNIT_DELAY), and a reset pin
    # released while its driving flop still changes would turn a 1 into X.
    set lines [concat $forces "#0.2;" $edges "#1.5;" $pins]
    write_file [file join $dir start_state.svh] "[join $lines \n]\n"
    return $flops
}

# ---- runs ------------------------------------------------------------------
set total      0
set incomplete 0
foreach {source file} [list rtl $options(-rtl) netlist $netlist] {
    foreach start {x 0 1} {
        set dir [file join $rundir ${source}_start$start]
        file delete -force $dir
        file mkdir $dir

        set defines {}
        if {$start ne "x"} {
            if {$source eq "rtl"} {
                rtl_start $dir $start $options(-state)
            } else {
                netlist_start $dir $start $netlist
            }
            set defines [list -DSTART_STATE -I$dir]
        }

        set vvp [file join $dir run.vvp]
        set log [file join $dir run.log]
        run [file join $dir compile.log] iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 {*}$defines \
            -s seqreset_tb -o $vvp $testbench $file $kit_verilog/primitives.v $kit_verilog/sky130_fd_sc_hd.v
        run $log vvp -n $vvp

        set handle [open $log]
        set text [read $handle]
        close $handle
        foreach name {cases incomplete_cases unknown_outputs} {
            if {![regexp -line "^$name = (\\d+)\$" $text -> figure($name)]} {
                fail "$source start $start printed no '$name' line ($log)"
            }
        }
        if {$figure(cases) < 1} { fail "$source start $start ran no case ($log)" }

        puts [format "%-8s start %s  %2d cases  %2d unknown output bits  %2d incomplete" \
            $source $start $figure(cases) $figure(unknown_outputs) $figure(incomplete_cases)]
        if {$figure(unknown_outputs) || $figure(incomplete_cases)} {
            foreach line [regexp -all -inline -line {^case \d+: .*$} $text] { puts "    $line" }
        }
        incr total $figure(unknown_outputs)
        incr incomplete $figure(incomplete_cases)
    }
}

# A case that never reaches READY leaves part of the sequence unchecked, so
# a count of zero from it proves nothing and is not printed. Unknown outputs
# already fail the row, so then the count is printed and judged.
if {$incomplete} {
    set message "$incomplete cases did not deliver 16 words in order and READY"
    if {$total == 0} { fail $message }
    puts stderr "seqreset: $message"
}
puts "unknown_outputs = $total"
