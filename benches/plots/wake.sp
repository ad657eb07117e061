agorom wake-up of the whole macro for the datasheet plots
* ----------------------------------------------------------------------------
* wake.sp              wake bench with a running clock, for plots
* ----------------------------------------------------------------------------
.include $ROOT/spice/agorom_array.spice
.include $ROOT/spice/agorom_core.spice
.include $ROOT/spice/agorom.spice

* supplies, the host's inputs on a supply of their own
VDD   VDD   0 {vdd}
VHOST VHOST 0 {vdd}
VSS   VSS   0 0

* The wake bench's CLK and PD up to its first AZ fall. CLK then keeps
* running, without the long low half, so that READY comes within the run.
VCLK CLKS 0 pulse(0 {vdd} 9.9n 200p 200p 9.8n 20n)
RCLK CLKS CLK 50
VPD PDS 0 pwl(0 {vdd} 60.5n {vdd} 60.7n 0)
RPD PDS PD 50

* macro
XDUT CLK PD Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 A0 A1 A2 A3 QV READY VDD VSS agorom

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
XLA0  A0    VSS VSS VHOST VHOST NA0   sky130_fd_sc_hd__buf_1
XLA1  A1    VSS VSS VHOST VHOST NA1   sky130_fd_sc_hd__buf_1
XLA2  A2    VSS VSS VHOST VHOST NA2   sky130_fd_sc_hd__buf_1
XLA3  A3    VSS VSS VHOST VHOST NA3   sky130_fd_sc_hd__buf_1
XLQV  QV    VSS VSS VHOST VHOST NQV   sky130_fd_sc_hd__buf_1
XLRDY READY VSS VSS VHOST VHOST NRDY  sky130_fd_sc_hd__buf_1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(clk) v(pd) v(q0) v(a0) v(a1) v(a2) v(a3) v(qv) v(ready) i(vdd)
+ v(xdut.rden) v(xdut.xcore.vddr) v(xdut.xcore.az)

* same step bound as the wake bench
tran 50p 470n 0 200p
meas tran supply find v(vdd) at=1n
let half = supply / 2
let high = 0.9 * supply

* inrush, as in the wake bench
meas tran t_pd when v(pd)=$&half fall=1
meas tran t_az when v(xdut.xcore.az)=$&high fall=1
meas tran i_vdd_low min i(vdd) from=$&t_pd to=$&t_az
let inrush_ma = -1e3 * i_vdd_low
meas tran t_ready when v(ready)=$&half rise=1
let t_ready_ns = 1e9 * (t_ready - t_pd)
print inrush_ma t_ready_ns

* every time point, so that the current peaks stay in the plot
let i_vdd_ma = -1e3 * i(vdd)
wrdata wake_plot.dat v(clk) v(pd) v(xdut.xcore.vddr) v(xdut.rden) v(qv) v(ready) v(a0) v(a1) v(a2) v(a3) v(q0) v(xdut.xcore.az) i_vdd_ma
.endc
.end
