agorom power-down current
* ----------------------------------------------------------------------------
* pdcur.sp             VDD current with PD high, three CLK states
* ----------------------------------------------------------------------------
.include $ROOT/spice/agorom_array.spice
.include $ROOT/spice/agorom_core.spice
.include $ROOT/spice/agorom.spice

* supplies, the host's inputs on a supply of their own
VDD   VDD   0 {vdd}
VHOST VHOST 0 {vdd}
VSS   VSS   0 0

* CLK runs to 300 ns, is held high to 500 ns and held low to 700 ns
VCLK CLKS 0 pwl(0 0 9.9n 0 10.1n {vdd} 19.9n {vdd} 20.1n 0 
+ 29.9n 0 30.1n {vdd} 39.9n {vdd} 40.1n 0 49.9n 0 50.1n {vdd} 59.9n {vdd} 60.1n 0 
+ 69.9n 0 70.1n {vdd} 79.9n {vdd} 80.1n 0 89.9n 0 90.1n {vdd} 99.9n {vdd} 100.1n 0 
+ 109.9n 0 110.1n {vdd} 119.9n {vdd} 120.1n 0 129.9n 0 130.1n {vdd} 139.9n {vdd} 140.1n 0 
+ 149.9n 0 150.1n {vdd} 159.9n {vdd} 160.1n 0 169.9n 0 170.1n {vdd} 179.9n {vdd} 180.1n 0 
+ 189.9n 0 190.1n {vdd} 199.9n {vdd} 200.1n 0 209.9n 0 210.1n {vdd} 219.9n {vdd} 220.1n 0 
+ 229.9n 0 230.1n {vdd} 239.9n {vdd} 240.1n 0 249.9n 0 250.1n {vdd} 259.9n {vdd} 260.1n 0 
+ 269.9n 0 270.1n {vdd} 279.9n {vdd} 280.1n 0 289.9n 0 290.1n {vdd} 299.9n {vdd} 300.1n 0 
+ 309.9n 0 310.1n {vdd} 499.9n {vdd} 500.1n 0)
RCLK CLKS CLK 50

VPD PDS 0 {vdd}
RPD PDS PD 50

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
save i(vdd) v(clk) v(xdut.xcore.vddr)
tran 100p 700n
meas tran i_running avg i(vdd) from=100n to=300n
meas tran i_high    avg i(vdd) from=350n to=500n
meas tran i_low     avg i(vdd) from=550n to=700n
let i_running_ua = -1e6 * i_running
let i_high_ua    = -1e6 * i_high
let i_low_ua     = -1e6 * i_low
let i_pd_ua = i_running_ua
if i_high_ua > i_pd_ua
  let i_pd_ua = i_high_ua
end
if i_low_ua > i_pd_ua
  let i_pd_ua = i_low_ua
end
print i_running_ua i_high_ua i_low_ua i_pd_ua
.endc
.end
