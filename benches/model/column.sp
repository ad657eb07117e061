agorom model characterisation of column 0, read timing
* ----------------------------------------------------------------------------
* column.sp            column 0 read with ideal phases, model levels and delays
* ----------------------------------------------------------------------------

* supplies
VDDR VDDR 0 {vdd}
VSS  VSS  0 0

* ---- phases ----------------------------------------------------------------
* Straight 200 ps ramps at the timing block's offsets at tt, with CLK rising
* at 30, 50, 70 and 90 ns. The first 30 ns auto-zero from power-up.
VAZ   AZS   0 pulse({vdd} 0 30.30n 200p 200p 10.40n 20n)
VAZB  AZBS  0 pulse(0 {vdd} 30.30n 200p 200p 10.40n 20n)
VLE   LES   0 pulse(0 {vdd} 30.10n 200p 200p 10.00n 20n)
VLEB  LEBS  0 pulse({vdd} 0 30.10n 200p 200p 10.00n 20n)
VKICK KICKS 0 pulse(0 {vdd} 30.55n 200p 200p 10.70n 20n)
VPRE  PRES  0 pulse({vdd} 0 30.55n 200p 200p 10.35n 20n)
RAZ   AZS   AZ   50
RAZB  AZBS  AZB  50
RLE   LES   LE   50
RLEB  LEBS  LEB  50
RKICK KICKS KICK 50
RPRE  PRES  PRE  50
VFOOT FOOT  0 {vdd}

* rows 5 4 4 5: bit 0 reads 1, 0 after 1, 0 after 0, 1 after 0. Row 4 then
* rises to only 55% of VDDR, so its cell pulls a small current that cell.sp
* measures alone, and the bitline's slope gives the load that it drives.
VWL5 WL5 0 pwl(0 0 30.85n 0 31.00n {vdd} 40.35n {vdd} 40.50n 0
+ 90.85n 0 91.00n {vdd} 100.35n {vdd} 100.50n 0)
VWL4 WL4 0 pwl(0 0 50.85n 0 51.00n {vdd} 60.35n {vdd} 60.50n 0
+ 70.85n 0 71.00n {vdd} 80.35n {vdd} 80.50n 0
+ 110.85n 0 111.00n {0.55*vdd} 120.35n {0.55*vdd} 120.50n 0)

* ---- column ----------------------------------------------------------------
XCOL 0 0 0 0 WL4 WL5 0 0 0 0 0 0 0 0 0 0 AZ AZB KICK PRE FOOT HOLD LE LEB QL VDDR VSS agorom_col0
XLQL QL VSS VSS VDDR VDDR NQL sky130_fd_sc_hd__inv_1

.control
set num_threads=1
save v(vddr) v(kick) v(wl4) v(wl5) v(xcol.x) v(xcol.bl) v(xcol.d) v(ql) i(vddr)
tran 5p 122n
meas tran supply find v(vddr) at=1n
let half = supply / 2

* levels
meas tran trip  find v(xcol.x) at=30.2n
meas tran t_wl1 when v(wl5)=$&half rise=1
meas tran t_wl0 when v(wl4)=$&half rise=1
meas tran t_wl00 when v(wl4)=$&half rise=2
meas tran x_one find v(xcol.x) at=t_wl1
meas tran x_zero find v(xcol.x) at=t_wl0
meas tran bl_pre find v(xcol.bl) at=t_wl0

* provisional 1, KICK to D
meas tran t_kick0 when v(kick)=$&half rise=2
meas tran t_d_up0 when v(xcol.d)=$&half rise=1 td=50n
meas tran t_kick3 when v(kick)=$&half rise=4
meas tran t_d_up3 when v(xcol.d)=$&half rise=1 td=90n

* 0-reads, word line to X at trip, then D and QL falling
meas tran t_cross10 when v(xcol.x)=trip fall=1 td=50.9n
meas tran t_d_dn10  when v(xcol.d)=$&half fall=1 td=50.9n
meas tran t_ql_dn10 when v(ql)=$&half fall=1 td=50.9n
meas tran t_cross00 when v(xcol.x)=trip fall=1 td=70.9n
meas tran t_d_dn00  when v(xcol.d)=$&half fall=1 td=70.9n
meas tran bl_cross  find v(xcol.bl) at=t_cross10

* bitline and X through the 0 after 0, from a pre-charged bitline
meas tran x_wl00  find v(xcol.x)  at=t_wl00
meas tran bl_wl00 find v(xcol.bl) at=t_wl00
meas tran bl_cross00 find v(xcol.bl) at=t_cross00

* bitline slope under the weak cell, before X reaches trip
meas tran bl_weak0 find v(xcol.bl) at=110.85n
let bl_weak_a = bl_weak0 - 0.05
let bl_weak_b = bl_weak0 - 0.20
meas tran t_weak_a when v(xcol.bl)=$&bl_weak_a fall=1 td=110.85n
meas tran t_weak_b when v(xcol.bl)=$&bl_weak_b fall=1 td=110.85n
meas tran t_cross_weak when v(xcol.x)=trip fall=1 td=110.85n

* 1 after 0, D and QL rising
meas tran t_ql_up3 when v(ql)=$&half rise=1 td=90n

* supply current over the four reads, 1, 0, 0, 1
meas tran i_reads avg i(vddr) from=30n to=110n

* words at each CLK fall
meas tran q_1 find v(ql) at=39.8n
meas tran q_2 find v(ql) at=59.8n
meas tran q_3 find v(ql) at=79.8n
meas tran q_4 find v(ql) at=99.8n

let reads_ok = (q_1 gt half) * (q_2 lt half) * (q_3 lt half) * (q_4 gt half)
let trip_pct = 100 * trip / supply
let step_mv = 1e3 * (x_one - trip)
let step0_mv = 1e3 * (x_zero - trip)
let precharge_pct = 100 * bl_pre / supply
let bl_swing_mv = 1e3 * (bl_pre - bl_cross)
let bl_swing00_mv = 1e3 * (bl_wl00 - bl_cross00)
let bl_mid00 = (bl_wl00 + bl_cross00) / 2
let couple = (x_wl00 - trip) / (bl_wl00 - bl_cross00)
let step00_mv = 1e3 * (x_wl00 - trip)
let t_sense_up_ps = 1e12 * (t_d_up0 - t_kick0)
let t_sense_up3_ps = 1e12 * (t_d_up3 - t_kick3)
let t_develop_ps = 1e12 * (t_cross10 - t_wl0)
let t_develop00_ps = 1e12 * (t_cross00 - t_wl00)
let t_sense_dn_ps = 1e12 * (t_d_dn10 - t_cross10)
let t_sense_dn00_ps = 1e12 * (t_d_dn00 - t_cross00)
let t_latch_dn_ps = 1e12 * (t_ql_dn10 - t_d_dn10)
let t_latch_up_ps = 1e12 * (t_ql_up3 - t_d_up3)
let i_column_ua = -1e6 * i_reads
let bl_weak_mid = bl_weak0 - 0.125
let bl_weak_slope = 0.15 / (t_weak_b - t_weak_a)
let weak_before_trip = t_cross_weak gt t_weak_b
print reads_ok trip_pct step_mv step0_mv precharge_pct bl_swing_mv
print bl_wl00 bl_swing00_mv bl_mid00 step00_mv couple
print t_sense_up_ps t_sense_up3_ps t_develop_ps t_develop00_ps
print t_sense_dn_ps t_sense_dn00_ps t_latch_dn_ps t_latch_up_ps
print bl_weak_mid bl_weak_slope weak_before_trip i_column_ua
.endc
.end
