agorom wake-up and read of the whole macro
* ----------------------------------------------------------------------------
* wake.sp              whole macro, wake from power-down and read
* ----------------------------------------------------------------------------
.include $ROOT/spice/agorom_array.spice
.include $ROOT/spice/agorom_core.spice
.include $ROOT/spice/agorom.spice

* supplies, the host's inputs on a supply of their own
VDD   VDD   0 {vdd}
VHOST VHOST 0 {vdd}
VSS   VSS   0 0

* 50 MHz CLK
VCLK CLKS 0 pulse(0 {vdd} 9.9n 200p 200p 9.8n 20n)
RCLK CLKS CLK 50

* PD falls 0.5 ns after a CLK fall, the worst phase for the wake-up. The
* second wake is cut by PD rising 1 ns before the fall that samples row 3.
VPD PDS 0 pwl(0 {vdd} 60.5n {vdd} 60.7n 0 500.5n 0 500.7n {vdd} 540.5n {vdd} 540.7n 0
+ 699.0n 0 699.2n {vdd})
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
save v(vdd) v(clk) v(pd) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(a0) v(a1) v(a2) v(a3) v(qv) v(ready) i(vdd)
+ v(xdut.rden) v(xdut.xcore.vddr) v(xdut.xcore.az)
+ v(xdut.xcore.xarr.xcol0.x) v(xdut.xcore.xarr.xcol0.y)
tran 50p 760n
meas tran supply find v(vdd) at=1n
let half = supply / 2
let high = 0.9 * supply

* read power over ten cycles of the first wake
meas tran t_rden when v(xdut.rden)=$&half rise=1
let t_from = t_rden + 40n
let t_to   = t_from + 200n
meas tran i_read avg i(vdd) from=$&t_from to=$&t_to
let p_read_mw = -i_read * supply * 1e3
print p_read_mw

* rail and auto-zero at the first AZ fall
meas tran t_az when v(xdut.xcore.az)=$&high fall=1
meas tran vddr_az find v(xdut.xcore.vddr) at=t_az
meas tran x_az find v(xdut.xcore.xarr.xcol0.x) at=t_az
meas tran y_az find v(xdut.xcore.xarr.xcol0.y) at=t_az
let vddr_az_pct = 100 * vddr_az / supply
let az_residual_mv = 1e3 * (x_az - y_az)
print vddr_az_pct az_residual_mv

* host-side samples for the post script
linearize v(clk) v(pd) v(xdut.rden) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(a0) v(a1) v(a2) v(a3) v(qv) v(ready)
wrdata wake.dat v(clk) v(pd) v(xdut.rden) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(a0) v(a1) v(a2) v(a3) v(qv) v(ready)
.endc
.end
