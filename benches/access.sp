agorom access time of the core
* ----------------------------------------------------------------------------
* access.sp            CLK rise to Q over the worst read histories
* ----------------------------------------------------------------------------
.include $ROOT/spice/agorom_array.spice
.include $ROOT/spice/agorom_core.spice

* supplies, the read history (rows 5 5 - - 0 1 2 3 4 0 1 5 5 4 5), the core
* and the kit loads on its outputs
.include $ROOT/benches/access_fixture.spice

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(clk) v(rden) v(a0) v(a1) v(a2) v(a3) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
+ v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
+ v(xcore.vddr) v(xcore.kick) v(xcore.wlen) v(xcore.wl0)
+ v(xcore.xarr.xcol0.x) v(xcore.xarr.xcol0.bl)
tran 20p 365n
meas tran supply find v(xcore.vddr) at=25n
let half = supply / 2

* step in the 1 after a 1 (cycle rising at 270 ns), X before KICK against
* X settled 0.3 ns after KICK reaches 90%
let kick_high = 0.9 * supply
meas tran t_wlen when v(xcore.wlen)=$&half rise=1 td=270n
meas tran t_kick when v(xcore.kick)=$&kick_high rise=1 td=270n
let t_after = t_kick + 0.3n
meas tran x_before find v(xcore.xarr.xcol0.x) at=t_wlen
meas tran x_after  find v(xcore.xarr.xcol0.x) at=$&t_after
let step_mv = 1e3 * (x_after - x_before)

* CLK to the word line, first read after RDEN (cycle rising at 110 ns)
meas tran t_clk when v(clk)=$&half rise=1 td=105n
meas tran t_wl  when v(xcore.wl0)=$&half rise=1 td=105n
let t_clk_wl_ns = 1e9 * (t_wl - t_clk)
print step_mv t_clk_wl_ns

* bitline excursions while reading, against VDDR and VSS
* READY is low in the gap, so the auto-zero gate stays closed and X rises
* to VDDR, as before the first read of a wake. A bitline that a 1-read left
* at VDDR is lifted with it, a state that the macro never reaches, since its
* only idle after reads follows READY. The gap is left out, and the idle
* after READY, which follows a 1-read, is kept.
meas tran bl_max1 max v(xcore.xarr.xcol0.bl) from=30n to=61n
meas tran bl_max2 max v(xcore.xarr.xcol0.bl) from=110n to=365n
meas tran bl_min min v(xcore.xarr.xcol0.bl) from=30n to=365n
let bl_over_mv = 1e3 * (max(bl_max1, bl_max2) - supply)
let bl_under_mv = -1e3 * bl_min
print bl_over_mv bl_under_mv

* outputs for the post script
linearize v(clk) v(rden) v(a0) v(a1) v(a2) v(a3) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
+ v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
wrdata access.dat v(clk) v(rden) v(a0) v(a1) v(a2) v(a3) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7)
+ v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
.endc
.end
