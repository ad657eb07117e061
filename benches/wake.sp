agorom wake-up and read of the whole macro
* ----------------------------------------------------------------------------
* wake.sp              whole macro, wake from power-down and read
* ----------------------------------------------------------------------------
.include $ROOT/spice/agorom_array.spice
.include $ROOT/spice/agorom_core.spice
.include $ROOT/spice/agorom.spice

.include $ROOT/benches/macro_fixture.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(clk) v(pd) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(a0) v(a1) v(a2) v(a3) v(qv) v(ready) i(vdd)
+ v(xdut.rden) v(xdut.xcore.vddr) v(xdut.xcore.az)
+ v(xdut.xcore.kick)
+ v(xdut.xcore.xarr.xcol0.x) v(xdut.xcore.xarr.xcol1.x)

* The step is bounded at 200 ps. Against 50 ps it moved the wake-up time by
* 0.1% and the read power by 0.4% at tt, in half the time.
tran 50p 1060n 0 200p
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

* settled trip points of columns 0 and 1 at the end of the long low half
meas tran trip0 find v(xdut.xcore.xarr.xcol0.x) at=729.8n
meas tran trip1 find v(xdut.xcore.xarr.xcol1.x) at=729.8n

* rail and auto-zero residual of column 0 at the first AZ fall
meas tran t_az when v(xdut.xcore.az)=$&high fall=1
meas tran vddr_az find v(xdut.xcore.vddr) at=t_az
meas tran x_az find v(xdut.xcore.xarr.xcol0.x) at=t_az
let vddr_az_pct = 100 * vddr_az / supply
let az_residual_mv = 1e3 * (x_az - trip0)
print vddr_az_pct az_residual_mv

* Inrush, peak current drawn from VDD from PD fall to the first AZ fall.
* i(vdd) is negative while the source delivers current.
meas tran t_pd when v(pd)=$&half fall=1
meas tran i_vdd_low min i(vdd) from=$&t_pd to=$&t_az
let inrush_ma = -1e3 * i_vdd_low
print inrush_ma

* Decision margins, X 0.2 ns after KICK reaches 90% minus the settled trip.
* KICK rises once a read, so its first, third and sixth rises are rows 0, 2
* and 5. Column 1 reads 1 first and 1 after two 1s (rows 0 and 2), and
* column 0 reads its lone 1 after five 0s (row 5). The read after the long
* low half (row 14 or 15, as the number of edges to RDEN decides) gives the
* step on column 1, where both rows hold a 1, against X before KICK.
let kick_high = 0.9 * supply
meas tran t_row0 when v(xdut.xcore.kick)=$&kick_high rise=1
meas tran t_row2 when v(xdut.xcore.kick)=$&kick_high rise=3
meas tran t_row5 when v(xdut.xcore.kick)=$&kick_high rise=6
meas tran t_settled when v(xdut.xcore.kick)=$&kick_high rise=1 td=729.8n
meas tran t_kick_start when v(xdut.xcore.kick)=0.05 rise=1 td=729.8n
let t_row0_after = t_row0 + 0.2n
let t_row2_after = t_row2 + 0.2n
let t_row5_after = t_row5 + 0.2n
let t_settled_after = t_settled + 0.2n
meas tran x1_row0    find v(xdut.xcore.xarr.xcol1.x) at=$&t_row0_after
meas tran x1_row2    find v(xdut.xcore.xarr.xcol1.x) at=$&t_row2_after
meas tran x0_row5    find v(xdut.xcore.xarr.xcol0.x) at=$&t_row5_after
meas tran x1_settled find v(xdut.xcore.xarr.xcol1.x) at=$&t_settled_after
meas tran x1_before  find v(xdut.xcore.xarr.xcol1.x) at=t_kick_start
let step_mv       = 1e3 * (x1_settled - x1_before)
let dm_first_mv   = 1e3 * (x1_row0 - trip1)
let dm_after0_mv  = 1e3 * (x0_row5 - trip0)
let dm_after11_mv = 1e3 * (x1_row2 - trip1)
print step_mv dm_first_mv dm_after0_mv dm_after11_mv

* host-side samples for the post script
linearize v(clk) v(pd) v(xdut.rden) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(a0) v(a1) v(a2) v(a3) v(qv) v(ready)
wrdata wake.dat v(clk) v(pd) v(xdut.rden) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(a0) v(a1) v(a2) v(a3) v(qv) v(ready)
.endc
.end
