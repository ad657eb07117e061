agorom mismatch read of column 0
* ----------------------------------------------------------------------------
* mc.sp                reads 0s and 1s on column 0, one sample
* ----------------------------------------------------------------------------
.include $ROOT/spice/agorom_timing.spice
.include $ROOT/spice/agorom_decoder.spice
.include $ROOT/benches/column_fixture.spice

* supplies
VDDR VDDR 0 {vdd}
VSS  VSS  0 0

* 50 MHz CLK for eight reads, then low for 400 ns and one more read
VCLK CLKS 0 pwl(0 0 29.9n 0 30.1n {vdd} 39.9n {vdd} 40.1n 0 49.9n 0 50.1n {vdd}
+ 59.9n {vdd} 60.1n 0 69.9n 0 70.1n {vdd} 79.9n {vdd} 80.1n 0
+ 89.9n 0 90.1n {vdd} 99.9n {vdd} 100.1n 0 109.9n 0 110.1n {vdd}
+ 119.9n {vdd} 120.1n 0 129.9n 0 130.1n {vdd} 139.9n {vdd} 140.1n 0
+ 149.9n 0 150.1n {vdd} 159.9n {vdd} 160.1n 0 169.9n 0 170.1n {vdd}
+ 179.9n {vdd} 180.1n 0 579.9n 0 580.1n {vdd} 589.9n {vdd} 590.1n 0)
RCLK CLKS CLK 50

* RDEN rises in the low half before the first read, as after a wake, so the
* first auto-zero starts from X and Y at VDDR with the footer just enabled.
VRDEN RDENS 0 pwl(0 0 20.5n 0 20.7n {vdd})
RRDEN RDENS RDEN 50

* rows 5 4 5 4 4 5 5 5, then 5 after the long auto-zero. Bit 0 reads 1 first,
* 0 after 1, 1 after 0, 0 after 0, 1 after 0s, and 1 after two 1s. A moves
* 1 ns after each CLK fall.
VA0 A0S 0 pwl(0 {vdd} 41n {vdd} 41.2n 0 61n 0 61.2n {vdd} 81n {vdd} 81.2n 0
+ 121n 0 121.2n {vdd})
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
save v(vddr) v(ql) v(xfix.wl4) v(xfix.wl5) v(xfix.xcol.x)

* The 400 ns low half is quiet, so the step is bounded at 200 ps there.
tran 20p 600n 0 200p
meas tran supply find v(vddr) at=1n
let half = supply / 2

* settled trip point, X at the end of the long auto-zero
meas tran trip find v(xfix.xcol.x) at=579.8n

* X when the word line rises, for each read
meas tran t_first  when v(xfix.wl5)=$&half rise=1
meas tran t_zero1  when v(xfix.wl4)=$&half rise=1
meas tran t_after0 when v(xfix.wl5)=$&half rise=2
meas tran t_zero2  when v(xfix.wl4)=$&half rise=2
meas tran t_zero3  when v(xfix.wl4)=$&half rise=3
meas tran t_after00 when v(xfix.wl5)=$&half rise=3
meas tran t_after11 when v(xfix.wl5)=$&half rise=5
meas tran t_settled when v(xfix.wl5)=$&half rise=6
meas tran x_first   find v(xfix.xcol.x) at=t_first
meas tran x_after0  find v(xfix.xcol.x) at=t_after0
meas tran x_after00 find v(xfix.xcol.x) at=t_after00
meas tran x_after11 find v(xfix.xcol.x) at=t_after11
meas tran x_settled find v(xfix.xcol.x) at=t_settled

* X late in each evaluation
meas tran x_zero1 max v(xfix.xcol.x) from=55n to=59.5n
meas tran x_zero2 max v(xfix.xcol.x) from=95n to=99.5n
meas tran x_zero3 max v(xfix.xcol.x) from=115n to=119.5n
meas tran x_one1  min v(xfix.xcol.x) from=35n to=39.5n
meas tran x_one2  min v(xfix.xcol.x) from=75n to=79.5n
meas tran x_one3  min v(xfix.xcol.x) from=135n to=139.5n
meas tran x_one4  min v(xfix.xcol.x) from=155n to=159.5n
meas tran x_one5  min v(xfix.xcol.x) from=175n to=179.5n
meas tran x_one6  min v(xfix.xcol.x) from=585n to=589.5n

* words latched before each CLK fall
meas tran q_1 find v(ql) at=39.8n
meas tran q_2 find v(ql) at=59.8n
meas tran q_3 find v(ql) at=79.8n
meas tran q_4 find v(ql) at=99.8n
meas tran q_5 find v(ql) at=119.8n
meas tran q_6 find v(ql) at=139.8n
meas tran q_7 find v(ql) at=159.8n
meas tran q_8 find v(ql) at=179.8n
meas tran q_9 find v(ql) at=589.8n
let high = 0.9 * supply
let low  = 0.1 * supply
let ones  = (q_1 ge high) * (q_3 ge high) * (q_6 ge high) * (q_7 ge high) * (q_8 ge high) * (q_9 ge high)
let zeros = (q_2 le low) * (q_4 le low) * (q_5 le low)
let reads_ok = ones * zeros

* decision margins against the settled trip point
let step_mv       = 1e3 * (x_settled - trip)
let dm_first_mv   = 1e3 * (x_first - trip)
let dm_after0_mv  = 1e3 * (min(x_after0, x_after00) - trip)
let dm_after11_mv = 1e3 * (x_after11 - trip)
let decision_pct  = 100 * min(dm_first_mv, min(dm_after0_mv, dm_after11_mv)) / step_mv
let margin0_mv = 1e3 * (trip - max(x_zero1, max(x_zero2, x_zero3)))
let margin1_mv = 1e3 * (min(x_one1, min(x_one2, min(x_one3, min(x_one4, min(x_one5, x_one6))))) - trip)
print reads_ok decision_pct step_mv dm_first_mv dm_after0_mv dm_after11_mv margin0_mv margin1_mv
.endc
.end
