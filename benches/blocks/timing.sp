agorom_timing phase order and delays
* ----------------------------------------------------------------------------
* timing.sp  phase order, strobe and current of agorom_timing
* ----------------------------------------------------------------------------

* supplies, the timing block, the decoder and the replica apart
VVDDR vddr 0 {vdd}
VDEC  vdec 0 {vdd}
VREP  vrep 0 {vdd}
VHIGH high 0 {vdd}

* clock, 50 MHz through 50 ohm
VCLK clock_source 0 PULSE(0 {vdd} 5n 200p 200p 9.8n 20n)
RCLK clock_source clk 50

* RDEN from a sequencer flop, dropped after the third CLK fall
VRDEN rden_source 0 PWL(0 {vdd} 55.6n {vdd} 55.8n 0)
RRDEN rden_source rden 1k

* block under test
XTIMING clk rden rd az azb kick pre wlen foot hold le leb vddr 0 agorom_timing

* decoder on WLEN, row 5 selected
RA0 high a0 1k
RA1 0    a1 1k
RA2 high a2 1k
RA3 0    a3 1k
XDECODER a0 a1 a2 a3 wlen wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11
+ wl12 wl13 wl14 wl15 rwl vdec 0 agorom_decoder

* replica column, whose 0 sets the strobe
XREPLICA rwl az azb kick pre foot hold rd vrep 0 agorom_replica

* ---- loads -----------------------------------------------------------------
* Sixteen columns and 10 fF of wire on each line. The replica is the
* seventeenth column and loads the lines itself.
CAZ   az   0 82f   $ estimate, 16 x 4.5 fF auto-zero gate and keeper gate, wire
CAZB  azb  0 58f   $ estimate, 16 x 3 fF auto-zero PMOS and data footer, wire
CKICK kick 0 202f  $ estimate, 16 x 12 fF Ck and its plate, wire
CPRE  pre  0 34f   $ estimate, 16 x 1.5 fF pre-charge gate, wire
CFOOT foot 0 58f   $ estimate, 16 x 3 fF footer, wire
CHOLD hold 0 125f  $ estimate, 16 x 7.5 fF of sense and data loads, wire
CLE   le   0 30f   $ estimate, 16 x 1.25 fF latch gates, wire
CLEB  leb  0 30f   $ estimate, 16 x 1.25 fF latch gates, wire
CWLEN wlen 0 10f   $ estimate, wire to the decoder
CRD   rd   0 5f    $ estimate, wire from the replica

* word lines, 16 cell gates and 10 fF of wire each
CWL0  wl0  0 21.2f $ estimate
CWL1  wl1  0 21.2f $ estimate
CWL2  wl2  0 21.2f $ estimate
CWL3  wl3  0 21.2f $ estimate
CWL4  wl4  0 21.2f $ estimate
CWL5  wl5  0 21.2f $ estimate
CWL6  wl6  0 21.2f $ estimate
CWL7  wl7  0 21.2f $ estimate
CWL8  wl8  0 21.2f $ estimate
CWL9  wl9  0 21.2f $ estimate
CWL10 wl10 0 21.2f $ estimate
CWL11 wl11 0 21.2f $ estimate
CWL12 wl12 0 21.2f $ estimate
CWL13 wl13 0 21.2f $ estimate
CWL14 wl14 0 21.2f $ estimate
CWL15 wl15 0 21.2f $ estimate
CRWL  rwl  0 21f   $ estimate, 16 unprogrammed gates on the replica row, wire

.control
set num_threads=1
save clk rden rd az azb kick pre wlen foot hold le leb wl5 rwl vddr
+ vvddr#branch vdec#branch vrep#branch
tran 2p 80n 0 10p

* supply and threshold
let vsupply = -1
meas tran vsupply find v(vddr) at=1n
let half = vsupply/2

* ---- rising edge at 25 ns --------------------------------------------------
let clk_rise = -1
let az_fall = -1
let azb_rise = -1
let pre_fall = -1
let wlen_rise = -1
let wl_rise = -1
let rwl_rise = -1
let kick_rise = -1
let rd_fall = -1
let le_rise = -1
let leb_fall = -1
let hold_rise = -1
meas tran clk_rise  when v(clk)=$&half  rise=1 td=20n
meas tran az_fall   when v(az)=$&half   fall=1 td=20n
meas tran azb_rise  when v(azb)=$&half  rise=1 td=20n
meas tran pre_fall  when v(pre)=$&half  fall=1 td=20n
meas tran wlen_rise when v(wlen)=$&half rise=1 td=20n
meas tran wl_rise   when v(wl5)=$&half  rise=1 td=20n
meas tran rwl_rise  when v(rwl)=$&half  rise=1 td=20n
meas tran kick_rise when v(kick)=$&half rise=1 td=20n
meas tran rd_fall   when v(rd)=$&half   fall=1 td=20n
meas tran le_rise   when v(le)=$&half   rise=1 td=20n
meas tran leb_fall  when v(leb)=$&half  fall=1 td=20n
meas tran hold_rise when v(hold)=$&half rise=1 td=20n

* ---- falling edge at 35 ns -------------------------------------------------
let clk_fall = -1
let le_fall = -1
let leb_rise = -1
let hold_fall = -1
let wlen_fall = -1
let wl_fall = -1
let rwl_fall = -1
let pre_rise = -1
let kick_fall = -1
let az_rise = -1
let azb_fall = -1
meas tran clk_fall  when v(clk)=$&half  fall=1 td=30n
meas tran le_fall   when v(le)=$&half   fall=1 td=30n
meas tran leb_rise  when v(leb)=$&half  rise=1 td=30n
meas tran hold_fall when v(hold)=$&half fall=1 td=30n
meas tran wlen_fall when v(wlen)=$&half fall=1 td=30n
meas tran wl_fall   when v(wl5)=$&half  fall=1 td=30n
meas tran rwl_fall  when v(rwl)=$&half  fall=1 td=30n
meas tran pre_rise  when v(pre)=$&half  rise=1 td=30n
meas tran kick_fall when v(kick)=$&half fall=1 td=30n
meas tran az_rise   when v(az)=$&half   rise=1 td=30n
meas tran azb_fall  when v(azb)=$&half  fall=1 td=30n

* ---- idle levels, CLK high with RDEN low -----------------------------------
let foot_idle = -9
let az_idle = -9
let azb_idle = -9
let pre_idle = -9
let kick_idle = -9
let wlen_idle = -9
let le_idle = -9
let leb_idle = -9
let hold_idle = -9
meas tran foot_idle find v(foot) at=70n
meas tran az_idle   find v(az)   at=70n
meas tran azb_idle  find v(azb)  at=70n
meas tran pre_idle  find v(pre)  at=70n
meas tran kick_idle find v(kick) at=70n
meas tran wlen_idle find v(wlen) at=70n
meas tran le_idle   find v(le)   at=70n
meas tran leb_idle  find v(leb)  at=70n
meas tran hold_idle find v(hold) at=70n

* ---- supply currents over two read cycles ----------------------------------
let i_average = 1
let i_replica = 1
meas tran i_average avg i(vvddr) from=5n to=45n
meas tran i_replica avg i(vrep)  from=5n to=45n

* ---- failed measurements ---------------------------------------------------
let meas_failures = 0
foreach name vsupply clk_rise az_fall azb_rise pre_fall wlen_rise wl_rise rwl_rise kick_rise rd_fall le_rise leb_fall hold_rise clk_fall le_fall leb_rise hold_fall wlen_fall wl_fall rwl_fall pre_rise kick_fall az_rise azb_fall
  if $name < 0
    let meas_failures = meas_failures + 1
  end
end
foreach name foot_idle az_idle azb_idle pre_idle kick_idle wlen_idle le_idle leb_idle hold_idle
  if $name < -1
    let meas_failures = meas_failures + 1
  end
end
if i_average > 0
  let meas_failures = meas_failures + 1
end
if i_replica > 0
  let meas_failures = meas_failures + 1
end

* ---- delays from CLK rise --------------------------------------------------
let t_clk_az_ps   = (az_fall - clk_rise)*1e12
let t_clk_azb_ps  = (azb_rise - clk_rise)*1e12
let t_clk_pre_ps  = (pre_fall - clk_rise)*1e12
let t_clk_wlen_ps = (wlen_rise - clk_rise)*1e12
let t_clk_wl_ps   = (wl_rise - clk_rise)*1e12
let t_clk_rwl_ps  = (rwl_rise - clk_rise)*1e12
let t_clk_kick_ps = (kick_rise - clk_rise)*1e12
let t_clk_rd_ps   = (rd_fall - clk_rise)*1e12
let t_clk_le_ps   = (le_rise - clk_rise)*1e12
let t_clk_hold_ps = (hold_rise - clk_rise)*1e12
let t_wlen_wl_ps  = (wl_rise - wlen_rise)*1e12
let skew_az_azb_ps = (azb_rise - az_fall)*1e12

* ---- rising order ----------------------------------------------------------
* AZ, PRE, WLEN, the word lines, KICK, RD, then LE, LEB and HOLD
let gap_az_pre_ps    = (pre_fall - az_fall)*1e12
let gap_azb_pre_ps   = (pre_fall - azb_rise)*1e12
let gap_pre_wlen_ps  = (wlen_rise - pre_fall)*1e12
let gap_pre_wl_ps    = (wl_rise - pre_fall)*1e12
let gap_wlen_kick_ps = (kick_rise - wlen_rise)*1e12
let gap_wl_kick_ps   = (kick_rise - wl_rise)*1e12
let gap_rwl_kick_ps  = (kick_rise - rwl_rise)*1e12
let gap_kick_rd_ps   = (rd_fall - kick_rise)*1e12
let gap_rd_le_ps     = (le_rise - rd_fall)*1e12
let gap_rd_leb_ps    = (leb_fall - rd_fall)*1e12
let gap_le_hold_ps   = (hold_rise - le_rise)*1e12

* ---- falling order ---------------------------------------------------------
* LE, LEB, HOLD, WLEN and the word lines, then PRE, KICK, and AZ and AZB last
let gap_le_pre_fall_ps   = (pre_rise - le_fall)*1e12
let gap_leb_pre_fall_ps  = (pre_rise - leb_rise)*1e12
let gap_hold_pre_fall_ps = (pre_rise - hold_fall)*1e12
let gap_wlen_pre_fall_ps = (pre_rise - wlen_fall)*1e12
let gap_wl_pre_fall_ps   = (pre_rise - wl_fall)*1e12
let gap_rwl_pre_fall_ps  = (pre_rise - rwl_fall)*1e12
let gap_pre_kick_fall_ps = (kick_fall - pre_rise)*1e12
let gap_kick_az_fall_ps  = (az_rise - kick_fall)*1e12
let gap_kick_azb_fall_ps = (azb_fall - kick_fall)*1e12
let t_clk_le_fall_ps     = (le_fall - clk_fall)*1e12
let t_clk_hold_fall_ps   = (hold_fall - clk_fall)*1e12
let t_clk_wlen_fall_ps   = (wlen_fall - clk_fall)*1e12
let t_clk_wl_fall_ps     = (wl_fall - clk_fall)*1e12
let t_clk_pre_fall_ps    = (pre_rise - clk_fall)*1e12
let t_clk_kick_fall_ps   = (kick_fall - clk_fall)*1e12
let t_clk_az_fall_ps     = (az_rise - clk_fall)*1e12

* ---- smallest gap of either order ------------------------------------------
let gap_min_ps = gap_az_pre_ps
foreach name gap_azb_pre_ps gap_pre_wlen_ps gap_pre_wl_ps gap_wlen_kick_ps gap_wl_kick_ps gap_rwl_kick_ps gap_kick_rd_ps gap_rd_le_ps gap_rd_leb_ps gap_le_hold_ps gap_le_pre_fall_ps gap_leb_pre_fall_ps gap_hold_pre_fall_ps gap_wlen_pre_fall_ps gap_wl_pre_fall_ps gap_rwl_pre_fall_ps gap_pre_kick_fall_ps gap_kick_az_fall_ps gap_kick_azb_fall_ps
  if $name < gap_min_ps
    let gap_min_ps = $name
  end
end

* ---- idle check ------------------------------------------------------------
let rden_low_ok = 1
foreach name foot_idle kick_idle wlen_idle le_idle azb_idle hold_idle
  if $name > 0.1*vsupply
    let rden_low_ok = 0
  end
end
foreach name az_idle pre_idle leb_idle
  if $name < 0.9*vsupply
    let rden_low_ok = 0
  end
end

let i_vddr_ua = -i_average*1e6
let i_replica_ua = -i_replica*1e6

print t_clk_az_ps t_clk_azb_ps t_clk_pre_ps t_clk_wlen_ps t_clk_wl_ps t_clk_rwl_ps t_clk_kick_ps
print t_clk_rd_ps t_clk_le_ps t_clk_hold_ps t_wlen_wl_ps skew_az_azb_ps
print gap_az_pre_ps gap_azb_pre_ps gap_pre_wlen_ps gap_pre_wl_ps gap_wlen_kick_ps gap_wl_kick_ps gap_rwl_kick_ps
print gap_kick_rd_ps gap_rd_le_ps gap_rd_leb_ps gap_le_hold_ps
print gap_le_pre_fall_ps gap_leb_pre_fall_ps gap_hold_pre_fall_ps gap_wlen_pre_fall_ps gap_wl_pre_fall_ps
print gap_rwl_pre_fall_ps gap_pre_kick_fall_ps gap_kick_az_fall_ps gap_kick_azb_fall_ps
print t_clk_le_fall_ps t_clk_hold_fall_ps t_clk_wlen_fall_ps t_clk_wl_fall_ps t_clk_pre_fall_ps
print t_clk_kick_fall_ps t_clk_az_fall_ps
print gap_min_ps i_vddr_ua i_replica_ua rden_low_ok meas_failures
.endc

.end
