agorom auto-zero loop gain of column 0
* ----------------------------------------------------------------------------
* azloop.sp            return ratio of the sense inverter at trip
* ----------------------------------------------------------------------------
* The loop closes inside agorom_sense and is not broken. A unit AC current
* is injected at X and then at Y. With Z = [x1 x2; y1 y2], column k the
* answer to injection k, and the network reciprocal once the inverter's gm
* is removed, the return ratio of that gm is
*   T = x2 (x2 - y1) / (x1 y2 - x2^2)
* The gate's conductance is -Re(y12) and the capacitance at X is
* Im(y11 + y12) / w, both taken again with VDDR and the phases at 95% of VDD.

* supplies and the auto-zero phase held
VDDR VDDR 0 {vdd}
VSS  VSS  0 0
VAZ   AZ   0 {vdd}
VAZB  AZB  0 0
VKICK KICK 0 0
VPRE  PRE  0 {vdd}
VFOOT FOOT 0 {vdd}
VHOLD HOLD 0 0
VLE   LE   0 0
VLEB  LEB  0 {vdd}

XCOL 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 AZ AZB KICK PRE FOOT HOLD LE LEB QL VDDR VSS agorom_col0
XLQL QL VSS VSS VDDR VDDR NQL sky130_fd_sc_hd__inv_1

* test currents into the inner nodes
IX 0 xcol.x dc 0 ac 1
IY 0 xcol.y dc 0 ac 0

.control
set num_threads=1
op
let supply = v(vddr)
print v(xcol.x) v(xcol.y)

* loop gain
ac dec 40 1k 100g
let x1 = v(xcol.x)
let y1 = v(xcol.y)
alter ix acmag=0
alter iy acmag=1
ac dec 40 1k 100g
let x2 = v(xcol.x)
let y2 = v(xcol.y)
let loop = x2 * (x2 - ac1.y1) / (ac1.x1 * y2 - x2 * x2)
let loop_mag = mag(loop)
let loop_phase = 180 / pi * cph(loop)
meas ac f_unity when loop_mag=1 fall=1
meas ac phase_unity find loop_phase at=f_unity
let phase_margin_deg = 180 + phase_unity
let dc_gain_db = 20 * log10(loop_mag[0])
let f_unity_mhz = f_unity / 1e6
print phase_margin_deg dc_gain_db f_unity_mhz

* gate resistance times C_X, VDDR at 95%
let low_rail = 0.95 * op1.supply
alter vddr dc = $&low_rail
alter vaz dc = $&low_rail
alter vpre dc = $&low_rail
alter vfoot dc = $&low_rail
alter vleb dc = $&low_rail
alter ix acmag=1
alter iy acmag=0
op
ac dec 40 1k 100g
let x1 = v(xcol.x)
let y1 = v(xcol.y)
alter ix acmag=0
alter iy acmag=1
ac dec 40 1k 100g
let x2 = v(xcol.x)
let y2 = v(xcol.y)
let det = ac3.x1 * y2 - x2 * ac3.y1
let y11 = y2 / det
let y12 = -x2 / det
let gate_g = -real(y12)
let node_c = imag(y11 + y12) / (2 * pi * frequency)
meas ac gate_siemens find gate_g at=10e3
meas ac cx_farad find node_c at=1e6
let gate_kohm = 1e-3 / gate_siemens
let cx_ff = 1e15 * cx_farad
let gate_rc_ns = 1e9 * cx_farad / gate_siemens
print gate_kohm cx_ff gate_rc_ns
.endc
.end
