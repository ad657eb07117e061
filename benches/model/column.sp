agorom model characterisation of column 0, read timing
* ----------------------------------------------------------------------------
* column.sp            column 0 read with ideal phases, model levels and delays
* ----------------------------------------------------------------------------

* supplies
VDDR VDDR 0 {vdd}
VSS  VSS  0 0

* ---- phases ----------------------------------------------------------------
* Straight ramps whose midpoints sit at the timing bench's delays at this
* corner, which the model bench passes in as t_NAME (from CLK rise) and
* t_NAME_fall (from CLK fall), in seconds. CLK rises at 30, 50, 70, 90 and
* 110 ns and falls 10 ns later. The first 30 ns auto-zero from power-up.
.param ramp = 200p
.param high = 10n
VAZ   AZS   0 pulse({vdd} 0 {30n + t_az - ramp/2}   {ramp} {ramp} {high + t_az_fall - t_az - ramp}     20n)
VAZB  AZBS  0 pulse(0 {vdd} {30n + t_azb - ramp/2}  {ramp} {ramp} {high + t_azb_fall - t_azb - ramp}   20n)
VPRE  PRES  0 pulse({vdd} 0 {30n + t_pre - ramp/2}  {ramp} {ramp} {high + t_pre_fall - t_pre - ramp}   20n)
VKICK KICKS 0 pulse(0 {vdd} {30n + t_kick - ramp/2} {ramp} {ramp} {high + t_kick_fall - t_kick - ramp} 20n)
VLE   LES   0 pulse(0 {vdd} {30n + t_le - ramp/2}   {ramp} {ramp} {high + t_le_fall - t_le - ramp}     20n)
VLEB  LEBS  0 pulse({vdd} 0 {30n + t_leb - ramp/2}  {ramp} {ramp} {high + t_leb_fall - t_leb - ramp}   20n)
VHOLD HOLDS 0 pulse(0 {vdd} {30n + t_hold - ramp/2} {ramp} {ramp} {high + t_hold_fall - t_hold - ramp} 20n)
RAZ   AZS   AZ   50
RAZB  AZBS  AZB  50
RPRE  PRES  PRE  50
RKICK KICKS KICK 50
RLE   LES   LE   50
RLEB  LEBS  LEB  50
RHOLD HOLDS HOLD 50
VFOOT FOOT  0 {vdd}

* rows 5 4 4 5: bit 0 reads 1, 0 after 1, 0 after 0, 1 after 0. Row 4 then
* rises to only 55% of VDDR, so its cell pulls a small current that cell.sp
* measures alone, and the bitline's slope gives the load that it drives.
.param wl_ramp = 150p
.param wl_up   = {t_wl - wl_ramp/2}
.param wl_down = {high + t_wl_fall - wl_ramp/2}
VWL5 WL5 0 pwl(0 0
+ {30n + wl_up}  0 {30n + wl_up + wl_ramp}  {vdd} {30n + wl_down}  {vdd} {30n + wl_down + wl_ramp}  0
+ {90n + wl_up}  0 {90n + wl_up + wl_ramp}  {vdd} {90n + wl_down}  {vdd} {90n + wl_down + wl_ramp}  0)
VWL4 WL4 0 pwl(0 0
+ {50n + wl_up}  0 {50n + wl_up + wl_ramp}  {vdd} {50n + wl_down}  {vdd} {50n + wl_down + wl_ramp}  0
+ {70n + wl_up}  0 {70n + wl_up + wl_ramp}  {vdd} {70n + wl_down}  {vdd} {70n + wl_down + wl_ramp}  0
+ {110n + wl_up} 0 {110n + wl_up + wl_ramp} {0.55*vdd} {110n + wl_down} {0.55*vdd} {110n + wl_down + wl_ramp} 0)

* ---- column ----------------------------------------------------------------
XCOL 0 0 0 0 WL4 WL5 0 0 0 0 0 0 0 0 0 0 AZ AZB KICK PRE FOOT HOLD LE LEB QL VDDR VSS agorom_col0
XLQL QL VSS VSS VDDR VDDR NQL sky130_fd_sc_hd__inv_1

.control
set num_threads=1
save v(vddr) v(kick) v(wl4) v(wl5) v(le) v(xcol.x) v(xcol.y) v(xcol.bl) v(xcol.d) v(ql) i(vddr)
tran 5p 122n
meas tran supply find v(vddr) at=1n
let half = supply / 2
let kick_full = 0.98 * supply

* ---- levels ----------------------------------------------------------------
meas tran trip   find v(xcol.x)  at=30.1n
meas tran trip00 find v(xcol.x)  at=70.1n
meas tran t_wl10 when v(wl4)=$&half rise=1
meas tran t_wl00 when v(wl4)=$&half rise=2
meas tran t_wl01 when v(wl5)=$&half rise=2
meas tran bl_pre find v(xcol.bl) at=t_wl10

* kick step in the 1 after 0, X at the word line against X settled 0.3 ns
* after KICK reaches 90%, as the access bench takes it
let kick_high = 0.9 * supply
meas tran t_kick01 when v(kick)=$&kick_high rise=4
let t_step01 = t_kick01 + 0.3n
meas tran x_wl01   find v(xcol.x) at=t_wl01
meas tran x_step01 find v(xcol.x) at=$&t_step01

* ---- 0 after 0 -------------------------------------------------------------
meas tran x_wl00  find v(xcol.x)  at=t_wl00
meas tran bl_wl00 find v(xcol.bl) at=t_wl00
meas tran t_d_dn00 when v(xcol.d)=$&half fall=1 td=70.2n
meas tran bl_d00 find v(xcol.bl) at=t_d_dn00

* X through trip before D falls. AZ's fall leaves X a few tens of mV below
* trip, so X is usually below trip when the word line rises and the kick
* never lifts it back in a 0-read. The decision then counts from the word
* line.
let t_cross00 = t_wl00
if x_wl00 > trip00
  meas tran t_cross_wl when v(xcol.x)=trip00 fall=1 td=t_wl00
  let t_cross00 = t_cross_wl
end
meas tran t_kick00 when v(kick)=$&kick_full rise=3
let t_recross = -1
meas tran t_recross when v(xcol.x)=trip00 fall=1 td=t_kick00
if t_recross > t_cross00 & t_recross < t_d_dn00
  let t_cross00 = t_recross
end

* share of the bitline's fall that reaches X, over 0.2 V once the kick is in
meas tran x_kick00  find v(xcol.x)  at=t_kick00
meas tran bl_kick00 find v(xcol.bl) at=t_kick00
let bl_couple = bl_kick00 - 0.2
meas tran t_couple when v(xcol.bl)=$&bl_couple fall=1 td=t_kick00
meas tran x_couple find v(xcol.x) at=t_couple

* ---- latch, from LE at the strobe ------------------------------------------
meas tran t_le10 when v(le)=$&half rise=2
meas tran t_le00 when v(le)=$&half rise=3
meas tran t_le01 when v(le)=$&half rise=4
meas tran t_d_dn10  when v(xcol.d)=$&half fall=1 td=50.2n
meas tran t_ql_dn10 when v(ql)=$&half fall=1 td=50n
meas tran t_ql_up01 when v(ql)=$&half rise=1 td=90n

* ---- bitline slope under the weak cell, keeper on --------------------------
* The keeper's current in cell.sp is taken with Y low, so Y must still be
* low when the slope has been taken. X itself may already be below trip by
* then, because Y rises only slowly on its load.
let weak_half = 0.275 * supply
meas tran t_wl_weak when v(wl4)=$&weak_half rise=3
let t_weak_from = t_wl_weak + 0.25n
meas tran bl_weak0 find v(xcol.bl) at=$&t_weak_from
let bl_weak_a = bl_weak0 - 0.05
let bl_weak_b = bl_weak0 - 0.20
meas tran t_weak_a when v(xcol.bl)=$&bl_weak_a fall=1 td=$&t_weak_from
meas tran t_weak_b when v(xcol.bl)=$&bl_weak_b fall=1 td=$&t_weak_from
meas tran y_weak_b find v(xcol.y) at=t_weak_b

* supply current over the four reads, 1, 0, 0, 1
meas tran i_reads avg i(vddr) from=30n to=110n

* words at each CLK fall
meas tran q_1 find v(ql) at=39.8n
meas tran q_2 find v(ql) at=59.8n
meas tran q_3 find v(ql) at=79.8n
meas tran q_4 find v(ql) at=99.8n

* ---- figures ---------------------------------------------------------------
let reads_ok = (q_1 gt half) * (q_2 lt half) * (q_3 lt half) * (q_4 gt half)
let d_before_le = (t_d_dn10 lt t_le10) * (t_d_dn00 lt t_le00)
let trip_pct = 100 * trip / supply
let precharge_pct = 100 * bl_pre / supply
let step_mv = 1e3 * (x_step01 - x_wl01)
let step00_mv = 1e3 * (x_wl00 - trip00)
let couple = (x_kick00 - x_couple) / 0.2
let bl_mid00 = (bl_wl00 + bl_d00) / 2
let bl_swing00_mv = 1e3 * (bl_wl00 - bl_d00)
let t_develop00_ps = 1e12 * (t_cross00 - t_wl00)
let t_sense_dn00_ps = 1e12 * (t_d_dn00 - t_cross00)
let t_wl_d00_ps = 1e12 * (t_d_dn00 - t_wl00)
let t_strobe_margin_ps = 1e12 * (t_le00 - t_d_dn00)
let t_latch_dn_ps = 1e12 * (t_ql_dn10 - t_le10)
let t_latch_up_ps = 1e12 * (t_ql_up01 - t_le01)
let i_column_ua = -1e6 * i_reads
let bl_weak_mid = bl_weak0 - 0.125
let bl_weak_slope = 0.15 / (t_weak_b - t_weak_a)
let weak_keeper_on = y_weak_b lt half
print reads_ok d_before_le trip_pct precharge_pct step_mv
print bl_wl00 step00_mv couple bl_mid00 bl_swing00_mv
print t_develop00_ps t_sense_dn00_ps t_wl_d00_ps t_strobe_margin_ps
print t_latch_up_ps t_latch_dn_ps
print bl_weak_mid bl_weak_slope weak_keeper_on i_column_ua
.endc
.end
