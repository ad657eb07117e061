agorom mismatch read of column 0
* ----------------------------------------------------------------------------
* mc.sp                reads a 0 and a 1 on column 0, one sample
* ----------------------------------------------------------------------------
.include $ROOT/benches/column_fixture.spice

* supplies
VDDR VDDR 0 {vdd}
VSS  VSS  0 0

* 50 MHz CLK
VCLK CLKS 0 pulse(0 {vdd} 9.9n 200p 200p 9.8n 20n)
RCLK CLKS CLK 50

* rows 4, 5, 4, 5, 5, 5: bit 0 reads 0, 1, 0, 1, 1, 1. A moves 1 ns after
* each CLK fall. The last 1 follows two 1s, so its bitline already sits at
* VDDR during auto-zero and the keeper has nothing left to regenerate.
VRDEN RDENS 0 {vdd}
RRDEN RDENS RDEN 50
VA0 A0S 0 pwl(0 0 21n 0 21.2n {vdd} 41n {vdd} 41.2n 0 61n 0 61.2n {vdd})
RA0 A0S A0 50
VA1 A1S 0 0
RA1 A1S A1 50
VA2 A2S 0 {vdd}
RA2 A2S A2 50
VA3 A3S 0 0
RA3 A3S A3 50

XFIX CLK RDEN A0 A1 A2 A3 QL VDDR VSS column_fixture
XLQL QL VSS VSS VDDR VDDR NQL sky130_fd_sc_hd__inv_1

.control
set num_threads=1
save v(clk) v(vddr) v(ql) v(xfix.az) v(xfix.xcol.x)
tran 20p 120n
meas tran supply find v(vddr) at=1n

* trip points at the AZ falls of the 0-read (50 ns) and the 1-reads (70 ns
* after a 0, 110 ns after two 1s)
meas tran t_az0 when v(xfix.az)=0.9 fall=3
meas tran t_az1 when v(xfix.az)=0.9 fall=4
meas tran t_az3 when v(xfix.az)=0.9 fall=6
meas tran trip0 find v(xfix.xcol.x) at=t_az0
meas tran trip1 find v(xfix.xcol.x) at=t_az1
meas tran trip3 find v(xfix.xcol.x) at=t_az3

* X late in each evaluation, and the latched words
meas tran x0 max v(xfix.xcol.x) from=55n to=59.5n
meas tran x1 min v(xfix.xcol.x) from=75n to=79.5n
meas tran x3 min v(xfix.xcol.x) from=115n to=119.5n
meas tran q_a find v(ql) at=39.8n
meas tran q_b find v(ql) at=59.8n
meas tran q_c find v(ql) at=79.8n
meas tran q_d find v(ql) at=99.8n
meas tran q_e find v(ql) at=119.8n
let ones = (q_a ge 0.9 * supply) * (q_c ge 0.9 * supply) * (q_d ge 0.9 * supply) * (q_e ge 0.9 * supply)
let reads_ok = ones * (q_b le 0.1 * supply)
let margin0_mv = 1e3 * (trip0 - x0)
let margin1_mv = 1e3 * (x1 - trip1)
let margin1_last_mv = 1e3 * (x3 - trip3)
print reads_ok margin0_mv margin1_mv margin1_last_mv
.endc
.end
