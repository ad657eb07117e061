# ----------------------------------------------------------------------------
# seq_keep.tcl  ORFS hook before floorplan: keep the always-on gates
# ----------------------------------------------------------------------------
# Sourced by ORFS as PRE_FLOORPLAN_TCL (flow/config.mk), with the synthesised
# design loaded.
#
# QV and READY must fall before the isolation clamps Q when PD rises (the
# design review's finding on QV after the clamp): PD reaches QV through one
# and2b, and Q's clamp through the SLEEP buffer and then the isolation gates.
# Left alone, the flow removes the SLEEP buffer as a plain buffer and puts
# port buffers on PD, SLEEP, QV and READY, which makes QV's path as long as
# the clamp's. The four gates are kept as drawn in the RTL and the ports are
# not buffered (DONT_BUFFER_PORTS in flow/config.mk).

set kept {clock_gate sleep_buffer valid_gate ready_gate}
foreach name $kept {
    set instance [get_cells -quiet $name]
    if {[llength $instance] != 1} {
        error "seq_keep: no single instance $name in the synthesised sequencer"
    }
    set_dont_touch $instance
}
puts "seq_keep: kept [join $kept {, }]"
