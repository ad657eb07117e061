#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# seqbench.tcl  sequencer bench around the model, in Icarus
# ----------------------------------------------------------------------------
# Usage: tclsh benches/seqbench.tcl [PARAMS]   (PARAMS defaults to tt)

set root [file normalize [file dirname [info script]]/..]
set pdk  [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
set kit  $pdk/sky130A/libs.ref/sky130_fd_sc_hd/verilog
set params [expr {[llength $argv] ? [file normalize [lindex $argv 0]] : [file join $root rtl params agorom_tt.params]}]
set rundir [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [file join $root build seqbench]}]
file mkdir $rundir

proc fail {message} {
    puts stderr "seqbench: $message"
    exit 1
}

if {![file exists $params]} { fail "no parameter file $params" }

set vvp [file join $rundir seqbench.vvp]
if {[catch {exec iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s seqbench_tb -o $vvp \
        [file join $root benches seqbench_tb.sv] \
        [file join $root rtl agorom_model.sv] \
        [file join $root rtl agorom_seq.sv] \
        $kit/primitives.v $kit/sky130_fd_sc_hd.v >& [file join $rundir iverilog.log]}]} {
    fail "iverilog failed (see [file join $rundir iverilog.log])"
}

cd $root
set status [catch {exec vvp -n $vvp +agorom_params=$params +agorom_code=rom/code.hex} output]
set handle [open [file join $rundir seqbench.log] w]
puts $handle $output
close $handle
if {$status} { fail "vvp failed (see [file join $rundir seqbench.log])" }

foreach name {wakes checks failures} {
    if {![regexp -line "^$name = (\\d+)\$" $output -> value($name)]} {
        fail "no $name in the bench's output"
    }
}
foreach line [split $output "\n"] {
    if {[string match "FAIL *" $line]} { puts $line }
}
puts "wakes = $value(wakes)"
puts "checks = $value(checks)"
puts "failures = $value(failures)"
