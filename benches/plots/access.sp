agorom read cycles of the core for the datasheet plots
* ----------------------------------------------------------------------------
* access.sp            access bench with the read nets saved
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
save v(clk) v(rden) v(q0) v(a0) v(a1) v(a2) v(a3) v(xcore.az) v(xcore.kick) v(xcore.wlen)
+ v(xcore.rd) v(xcore.le) v(xcore.xarr.xcol0.x) v(xcore.xarr.xcol0.bl) v(xcore.xarr.xcol0.d)
tran 20p 365n

* highest Q0 over the six 0s that follow the first read
meas tran q0_run_max_v max v(q0) from=125n to=250n
print q0_run_max_v

* every time point, for the plot
wrdata access_plot.dat v(clk) v(rden) v(a0) v(a1) v(a2) v(a3) v(xcore.az) v(xcore.kick) v(xcore.wlen) v(xcore.rd) v(xcore.le) v(xcore.xarr.xcol0.x) v(xcore.xarr.xcol0.bl) v(xcore.xarr.xcol0.d) v(q0)
.endc
.end
