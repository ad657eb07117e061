agorom_seq wake sequence and power-down current
* ----------------------------------------------------------------------------
* seq.sp  sequencer in kit cells, wake and power-down
* ----------------------------------------------------------------------------

* PD falls 0.5 ns after a CLK fall, the worst phase for wake-up
.param tpd = 95.5n
.param tpg = {tpd + 5n}

* ----------------------------------------------------------------------------
* Supplies and sources
* ----------------------------------------------------------------------------
VDD   VDD   0 {vdd}
VLOAD VLOAD 0 {vdd}

VCLK  clk_source 0 PULSE(0 {vdd} 5n 200p 200p 9.8n 20n)
RCLK  clk_source CLK 50
VPD   pd_source  0 PWL(0 {vdd} {tpd} {vdd} {tpd + 200p} 0)
RPD   pd_source  PD 50
VPG   pg_source  0 PWL(0 0 {tpg} 0 {tpg + 200p} {vdd})
RPG   pg_source  PG 50

* ----------------------------------------------------------------------------
* Sequencer
* ----------------------------------------------------------------------------
Xseq CLK PD PG SLEEP RDEN A0 A1 A2 A3 QV READY VDD 0 agorom_seq

* ----------------------------------------------------------------------------
* Loads on their own supply
* ----------------------------------------------------------------------------
XLSLEEP SLEEP 0 0 VLOAD VLOAD sleep_load  sky130_fd_sc_hd__buf_1
XLRDEN  RDEN  0 0 VLOAD VLOAD rden_load   sky130_fd_sc_hd__buf_1
XLA0    A0    0 0 VLOAD VLOAD a0_load     sky130_fd_sc_hd__buf_1
XLA1    A1    0 0 VLOAD VLOAD a1_load     sky130_fd_sc_hd__buf_1
XLA2    A2    0 0 VLOAD VLOAD a2_load     sky130_fd_sc_hd__buf_1
XLA3    A3    0 0 VLOAD VLOAD a3_load     sky130_fd_sc_hd__buf_1
XLQV    QV    0 0 VLOAD VLOAD qv_load     sky130_fd_sc_hd__buf_1
XLREADY READY 0 0 VLOAD VLOAD ready_load  sky130_fd_sc_hd__buf_1

* estimate, SLEEP also reaches the 16 output clamps and the header driver
CSLEEP SLEEP 0 40f

* ----------------------------------------------------------------------------
* Run and measurements
* ----------------------------------------------------------------------------
.control
set num_threads=1
save VDD CLK PD PG RDEN A0 A1 A2 A3 QV READY i(VDD)
tran 10p 520n 0 50p

let half   = v(VDD)[0] / 2
let failed = 0

* PD fall and the first RDEN and READY rises
let t_pd = -1
meas tran t_pd when v(PD)=$&half fall=1
let t_rden = -1
meas tran t_rden when v(RDEN)=$&half rise=1
let t_ready = -1
meas tran t_ready when v(READY)=$&half rise=1
if t_pd lt 0 or t_rden lt 0 or t_ready lt 0
  echo "seq: PD, RDEN or READY edge not found"
  let failed = failed + 1
end

* Power-down current, PD high and CLK running, three whole periods
let i_pd = 1
meas tran i_pd avg i(VDD) from=20n to=80n
if i_pd gt 0
  echo "seq: power-down average not measured"
  let failed = failed + 1
end
let i_pd_ua = -i_pd * 1e6

* Read current, RDEN rise to READY rise
let i_read = 1
meas tran i_read avg i(VDD) from=$&t_rden to=$&t_ready
if i_read gt 0
  echo "seq: read average not measured"
  let failed = failed + 1
end
let p_read_uw = -i_read * v(VDD)[0] * 1e6

* CLK falls from PD to RDEN, and words sampled 0.3 ns before each fall
let edges      = 0
let seq_errors = 0
let row        = -1
let k          = 1
while k le 26
  let t_fall = -1
  meas tran t_fall when v(CLK)=$&half fall=$&k
  if t_fall lt 0
    echo "seq: CLK fall $&k not found"
    let failed = failed + 1
  end
  if t_fall gt t_pd and t_fall lt t_rden
    let edges = edges + 1
  end
  if t_fall gt t_rden
    let row    = row + 1
    let t_look = t_fall - 0.3n
    let a0_look    = -1
    let a1_look    = -1
    let a2_look    = -1
    let a3_look    = -1
    let qv_look    = -1
    let ready_look = -1
    meas tran a0_look    find v(A0)    at=$&t_look
    meas tran a1_look    find v(A1)    at=$&t_look
    meas tran a2_look    find v(A2)    at=$&t_look
    meas tran a3_look    find v(A3)    at=$&t_look
    meas tran qv_look    find v(QV)    at=$&t_look
    meas tran ready_look find v(READY) at=$&t_look
    * -1 is the not-found mark; an output at 0 V can undershoot by a few uV
    if a0_look lt -0.5 or a1_look lt -0.5 or a2_look lt -0.5 or a3_look lt -0.5 or qv_look lt -0.5 or ready_look lt -0.5
      echo "seq: outputs not found before fall $&k"
      let failed = failed + 1
    end
    let address = (a0_look gt half) + 2 * (a1_look gt half) + 4 * (a2_look gt half) + 8 * (a3_look gt half)
    if row lt 16
      if address ne row or qv_look lt half or ready_look gt half
        echo "seq: row $&row sampled as A $&address"
        let seq_errors = seq_errors + 1
      end
    else
      if qv_look gt half or ready_look lt half
        echo "seq: done state wrong at fall $&k"
        let seq_errors = seq_errors + 1
      end
    end
  end
  let k = k + 1
end
if row lt 17
  echo "seq: run ended before READY was sampled"
  let failed = failed + 1
end

let t_ready_ns = t_ready * 1e9
let t_rden_ns  = t_rden * 1e9
echo "edges = $&edges"
echo "t_rden_ns = $&t_rden_ns"
echo "t_ready_ns = $&t_ready_ns"
echo "seq_errors = $&seq_errors"
echo "i_pd_ua = $&i_pd_ua"
echo "p_read_uw = $&p_read_uw"
echo "failed_measurements = $&failed"
.endc

.end
