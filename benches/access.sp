agorom access time of the core
* ----------------------------------------------------------------------------
* access.sp            CLK rise to Q0 over the four transitions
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

XCORE CLK SLEEP RDEN A0 A1 A2 A3 PG Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VDD VSS agorom_core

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
save v(clk) v(q0) v(a0) v(a1) v(a2) v(a3) v(xcore.vddr) v(xcore.az) v(xcore.wl5)
+ v(xcore.xarr.xcol0.x) v(xcore.xarr.xcol0.bl)
tran 20p 110n

* step and bitline at the 1-read of row 5 (second cycle)
meas tran t_az when v(xcore.az)=0.9 fall=2
meas tran t_wl when v(xcore.wl5)=0.9 rise=1
meas tran x_az find v(xcore.xarr.xcol0.x) at=t_az
meas tran x_wl find v(xcore.xarr.xcol0.x) at=t_wl
meas tran vddr_wl find v(xcore.vddr) at=t_wl
let step_mv = 1e3 * (x_wl - x_az)
let t_clk_wl_ns = 1e9 * (t_wl - 30n)
print step_mv t_clk_wl_ns

* bitline excursions over the run, against VDDR and VSS
meas tran bl_max max v(xcore.xarr.xcol0.bl) from=5n to=110n
meas tran bl_min min v(xcore.xarr.xcol0.bl) from=5n to=110n
let bl_over_mv = 1e3 * (bl_max - vddr_wl)
let bl_under_mv = -1e3 * bl_min
print bl_over_mv bl_under_mv

* Q0 for the post script
linearize v(clk) v(q0) v(a0) v(a1) v(a2) v(a3)
wrdata access.dat v(clk) v(q0) v(a0) v(a1) v(a2) v(a3)
.endc
.end
