# ----------------------------------------------------------------------------
# test_verilog2spice.tcl  routed netlist to SPICE on made-up netlists
# ----------------------------------------------------------------------------

proc spice_lines {path} {
    set handle [open $path]
    set lines [lsearch -all -inline -not -regexp [split [read $handle] "\n"] {^\*|^$}]
    close $handle
    return $lines
}

set source [test::write tiny.sv {
module tiny (
    input  logic       IN,
    output logic       OUT,
    output logic [1:0] BUS
);
endmodule
}]

# Ports in another order than the source, as a flow writes them. The net
# \BUS[0]x is not the bus bit, \IN is the port itself, fill holds no pins.
set netlist [test::write tiny.v {
module tiny (BUS, OUT, IN);
 input IN;
 output OUT;
 output [1:0] BUS;
 wire \BUS[0]x ;
 sky130_fd_sc_hd__inv_1 \u[0]$a  (.A(\IN ), .Y(\BUS[0]x ));
 sky130_fd_sc_hd__buf_1 output1 (.A(\BUS[0]x ), .X(BUS[0]));
 sky130_fd_sc_hd__buf_1 output2 (.A(IN), .X(BUS[1]));
 sky130_fd_sc_hd__buf_1 output3 (.A(IN), .X(OUT));
 sky130_fd_sc_hd__fill_1 FILLER_0_0 ();
endmodule
}]

set output [file join $test::scratch tiny.spice]
lassign [test::script scripts/verilog2spice.tcl $netlist $source $output] status out err
test::equal "tiny runs" $status 0
set lines [spice_lines $output]
test::equal "port order of the source" [lindex $lines 0] ".subckt tiny IN OUT BUS0 BUS1 VDD VSS"
test::equal "escaped net is not the bus bit" [lindex $lines 1] "Xu_0_a IN VSS VSS VDD VDD BUS_0x sky130_fd_sc_hd__inv_1"
test::equal "bus bit" [lindex $lines 2] "Xoutput1 BUS_0x VSS VSS VDD VDD BUS0 sky130_fd_sc_hd__buf_1"
test::equal "fill on the supplies" [lindex $lines 5] "XFILLER_0_0 VSS VSS VDD VDD sky130_fd_sc_hd__fill_1"

# ---- netlists that must fail -----------------------------------------------
set other_ports [test::write other.sv {
module tiny (input logic IN, output logic OUT, output logic [2:0] BUS);
endmodule
}]
lassign [test::script scripts/verilog2spice.tcl $netlist $other_ports $output] status out err
test::equal "ports differ from the source" $status 1

set clash [test::write clash.v {
module tiny (IN, OUT, BUS);
 input IN;
 output OUT;
 output [1:0] BUS;
 wire n_0;
 wire \n[0] ;
 sky130_fd_sc_hd__inv_1 u1 (.A(IN), .Y(n_0));
 sky130_fd_sc_hd__inv_1 u2 (.A(n_0), .Y(\n[0] ));
 sky130_fd_sc_hd__buf_1 u3 (.A(\n[0] ), .X(OUT));
 sky130_fd_sc_hd__buf_1 u4 (.A(IN), .X(BUS[0]));
 sky130_fd_sc_hd__buf_1 u5 (.A(IN), .X(BUS[1]));
endmodule
}]
lassign [test::script scripts/verilog2spice.tcl $clash $source $output] status out err
test::equal "two nets on one SPICE name" $status 1
