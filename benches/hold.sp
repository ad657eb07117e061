agorom read-1 hold on a hot bitline
* ----------------------------------------------------------------------------
* hold.sp              lone 1 of column 0 under CLK held high
* ----------------------------------------------------------------------------
.include $ROOT/benches/column_fixture.spice

* supplies
VDDR VDDR 0 {vdd}
VSS  VSS  0 0

* CLK: two ordinary reads, then high from 50 ns to 90 ns
VCLK CLKS 0 pwl(0 0 9.9n 0 10.1n {vdd} 19.9n {vdd} 20.1n 0 29.9n 0 30.1n {vdd}
+ 39.9n {vdd} 40.1n 0 49.9n 0 50.1n {vdd} 89.9n {vdd} 90.1n 0)
RCLK CLKS CLK 50

* row 5, where bit 0 is the only 1 among fifteen programmed cells
VRDEN RDENS 0 {vdd}
RRDEN RDENS RDEN 50
VA0 A0S 0 {vdd}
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
save v(clk) v(vddr) v(ql) v(xfix.az) v(xfix.xcol.d) v(xfix.xcol.x) v(xfix.xcol.bl)
tran 20p 100n
meas tran supply find v(vddr) at=1n

* trip point: X at the third AZ fall, where the loop has settled
meas tran t_az when v(xfix.az)=0.9 fall=3
meas tran x_trip find v(xfix.xcol.x) at=t_az

* from 5 ns after CLK rise to 30 ns after it
meas tran d_min min v(xfix.xcol.d) from=55n to=80n
meas tran x_min min v(xfix.xcol.x) from=55n to=80n
meas tran ql_min min v(ql) from=55n to=80n
let hold_ok = (d_min ge 0.9 * supply) * (ql_min ge 0.9 * supply)
let margin_mv = 1e3 * (x_min - x_trip)
print hold_ok margin_mv
.endc
.end
