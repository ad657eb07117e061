* ----------------------------------------------------------------------------
* host_loads.spice     supplies and the host's kit-cell loads on Q
* ----------------------------------------------------------------------------
* Included by benches/macro_fixture.spice and benches/access_fixture.spice,
* so the macro's and the core's benches drive the same loads.

* supplies, the host's inputs on a supply of their own
VDD   VDD   0 {vdd}
VHOST VHOST 0 {vdd}
VSS   VSS   0 0

* kit cell inputs on every output
XLQ0   Q0   VSS VSS VHOST VHOST NQ0   sky130_fd_sc_hd__buf_1
XLQ1   Q1   VSS VSS VHOST VHOST NQ1   sky130_fd_sc_hd__buf_1
XLQ2   Q2   VSS VSS VHOST VHOST NQ2   sky130_fd_sc_hd__buf_1
XLQ3   Q3   VSS VSS VHOST VHOST NQ3   sky130_fd_sc_hd__buf_1
XLQ4   Q4   VSS VSS VHOST VHOST NQ4   sky130_fd_sc_hd__buf_1
XLQ5   Q5   VSS VSS VHOST VHOST NQ5   sky130_fd_sc_hd__buf_1
XLQ6   Q6   VSS VSS VHOST VHOST NQ6   sky130_fd_sc_hd__buf_1
XLQ7   Q7   VSS VSS VHOST VHOST NQ7   sky130_fd_sc_hd__buf_1
XLQ8   Q8   VSS VSS VHOST VHOST NQ8   sky130_fd_sc_hd__buf_1
XLQ9   Q9   VSS VSS VHOST VHOST NQ9   sky130_fd_sc_hd__buf_1
XLQ10  Q10  VSS VSS VHOST VHOST NQ10  sky130_fd_sc_hd__buf_1
XLQ11  Q11  VSS VSS VHOST VHOST NQ11  sky130_fd_sc_hd__buf_1
XLQ12  Q12  VSS VSS VHOST VHOST NQ12  sky130_fd_sc_hd__buf_1
XLQ13  Q13  VSS VSS VHOST VHOST NQ13  sky130_fd_sc_hd__buf_1
XLQ14  Q14  VSS VSS VHOST VHOST NQ14  sky130_fd_sc_hd__buf_1
XLQ15  Q15  VSS VSS VHOST VHOST NQ15  sky130_fd_sc_hd__buf_1
