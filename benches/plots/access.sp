agorom read cycles of the core for the datasheet plots
* ----------------------------------------------------------------------------
* access.sp            access bench with column 0's nets saved
* ----------------------------------------------------------------------------
.include $ROOT/spice/agorom_array.spice
.include $ROOT/spice/agorom_core.spice

* supplies, the host's inputs on a supply of their own
VDD   VDD   0 {vdd}
VHOST VHOST 0 {vdd}
VSS   VSS   0 0

* 50 MHz CLK
VCLK CLKS 0 pulse(0 {vdd} 9.9n 200p 200p 9.8n 20n)
RCLK CLKS CLK 50

* rows 4, 5, 5, 4, 4: bit 0 goes 0, 1, 1, 0, 0. A moves 1 ns after CLK falls.
VSLEEP SLEEPS 0 0
RSLEEP SLEEPS SLEEP 50
VRDEN RDENS 0 {vdd}
RRDEN RDENS RDEN 50
VA0 A0S 0 pwl(0 0 21n 0 21.2n {vdd} 61n {vdd} 61.2n 0)
RA0 A0S A0 50
VA1 A1S 0 0
RA1 A1S A1 50
VA2 A2S 0 {vdd}
RA2 A2S A2 50
VA3 A3S 0 0
RA3 A3S A3 50

XCORE CLK SLEEP RDEN VSS A0 A1 A2 A3 PG Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VDD VSS agorom_core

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
XLPG PG VSS VSS VHOST VHOST NPG sky130_fd_sc_hd__buf_1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(q0) v(a0) v(a1) v(a2) v(a3) v(xcore.az) v(xcore.kick) v(xcore.wl4) v(xcore.wl5)
+ v(xcore.xarr.xcol0.x) v(xcore.xarr.xcol0.bl)
tran 20p 110n

* provisional 1 on Q0 in the 0-read after a 0-read
meas tran q0_pulse_v max v(q0) from=90n to=100n

* every time point, for the plot
wrdata access_plot.dat v(clk) v(a0) v(a1) v(a2) v(a3) v(xcore.az) v(xcore.kick) v(xcore.wl4) v(xcore.wl5) v(xcore.xarr.xcol0.x) v(xcore.xarr.xcol0.bl) v(q0)
.endc
.end
