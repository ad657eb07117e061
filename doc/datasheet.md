# agorom 16 x 16 trim ROM, SKY130

agorom is a 16-word by 16-bit mask-programmed ROM hard macro on SKY130, read by an optical-link
transceiver at every wake-up to restore its trim codes. Every bit has its own single-ended bitline,
coupled through a MIM capacitor to an inverter that is auto-zeroed at its own trip point while CLK
is low. When CLK rises, a kick capacitor lifts the inverter's input by a set step above trip, so an
unprogrammed cell reads 1 with a known margin and a long-channel keeper then holds it, while a
programmed cell pulls the bitline down past the step and reads 0. A replica column, whose bitline is
heavier than any column's, opens the output latches once it has read its own 0, so Q moves once per
read. Nothing is trimmed, and the first read after power-down is as good as any other. A sequencer
wakes the macro from power-down, reads rows 0 to 15 once and raises READY.

Every figure below names the run that made it and says whether it comes from the extracted read
path (the sixteen columns, the replica, the decoder and the timing block, drawn and extracted by
Magic), from a schematic or from the model. "Sign-off run" means the runs of `signoff run` in
`make check`, made by `.ci/run` on a clean clone of revision 10b5187, whose figures are kept in
`build/signoff/*/report.json` and `build/signoff/*/spec/`.

## 1 Design

VDD is always on. VDDR is switched by a PMOS header and feeds the timing generator, the decoder and
the sixteen columns. The sequencer, its clock gate, the power-good detector, the header's driver and
the output clamps run from VDD.

```
  PD ──────────────┬──────────────────────► QV, READY gate (VDD) ──► QV, READY
  CLK ─┬─► clock gate (PD, VDD) ─► agorom_seq (VDD) ──SLEEP──► agorom_header ──► VDDR
       │                          ▲ PG     │ RDEN, A[3:0] ──► A[3:0]               │
       │                          └─ agorom_pgood (VDD, senses VDDR)              ▼
       ├──────────────────────────────────► agorom_timing ──► AZ AZB KICK PRE WLEN FOOT HOLD LE LEB
       │                                      ▲ RD     ▲ RWL
       │                           A[3:0] ► agorom_decoder ──► WL[15:0], RWL
       │            16 x agorom_colN (16 cells on BL, agorom_sense, agorom_latch)
       │            agorom_replica, the first slice beside the decoder ──► RD
       │                                          │ QL[15:0] (VDDR)
       │                   16 x agorom_iso (VDD, 0 while SLEEP) ──► Q[15:0]
```

The blocks are listed below. Each is one SPICE subcircuit under `spice/`, and the sequencer is
SystemVerilog placed and routed by the kit's stock flow.

| Block          | Contents                                                                        |
|----------------|---------------------------------------------------------------------------------|
| agorom_cell_p  | programmed cell, nfet_01v8 0.42/0.15 um with its drain contact, reads 0         |
| agorom_cell_u  | unprogrammed cell, the same device without the contact, reads 1                 |
| agorom_sense   | pre-charge NMOS, Cc 76 fF, Ck one unit, Cg eight units; sense stage: NMOS against a long PMOS load (L 0.65 um), footer, auto-zero gate; long-channel keeper; data stage: NMOS against a PMOS load of L 1.95 um, whose threshold sits near trip; load switches on HOLD (L 0.5 um and 0.8 um), which also set part of the loads' current |
| agorom_latch   | input inverter, latch transparent while LE is high, output driver from the latch node |
| agorom_replica | a column of sixteen programmed cells, one read on every cycle (1.26/0.7 um) and fifteen held off, a 2 um MIM plate of extra bitline load and a sense; its data stage gives the strobe RD |
| agorom_timing  | CLK buffer and phase generator, interlocked by logic: the word line after AZ and PRE, KICK set by WLEN, PRE held until RWL falls, LE from RD until CLK falls, HOLD after LE |
| agorom_decoder | two 2-to-4 predecoders, NAND3 with WLEN and inverter word-line drivers, and the replica's row RWL, selected on every read by a quarter-size copy of a data row's driver |
| agorom_header  | 600 um PMOS header and its driver, VDDR clamp, 8.3 pF MOS decap with 4.2 pF of MIM over it |
| agorom_pgood   | skewed inverter on VDD that senses VDDR                                         |
| agorom_iso     | always-on NOR clamp and output driver                                           |
| agorom_seq     | wake-up sequencer in sky130_fd_sc_hd cells                                      |

## 2 Pins

The macro has the pins below. Q, A, QV and READY are meant to drive sky130_fd_sc_hd inputs, and every
bench loads each of them with a kit buffer.

| Pin     | Direction | Description                                                                |
|---------|-----------|----------------------------------------------------------------------------|
| VDD     | supply    | 1.62 V to 1.98 V, always on                                                |
| VSS     | supply    | ground                                                                     |
| CLK     | input     | 50 MHz, 50% duty. A read evaluates while CLK is high. CLK must stay low for at least 10 ns, as in every run, because the auto-zero settles in the low half (section 3.2) |
| PD      | input     | power-down, active high, asynchronous. PD is the sequencer's only reset, so it must be held high while VDD ramps up |
| Q[15:0] | output    | word, valid from the access time after CLK rises until the next CLK rise   |
| A[3:0]  | output    | row of the word on Q                                                       |
| QV      | output    | Q holds a wake-up word. Sample Q, A and QV at CLK's fall                   |
| READY   | output    | all 16 words delivered                                                     |

Every pin reaches the macro's edge (188.04 x 62.655 um, origin at the lower-left corner). The table
gives each pin's edge, metal and place along that edge, in um, as `views/agorom.lef` states them.

| Pin     | Edge   | Metal  | Place                                                   |
|---------|--------|--------|---------------------------------------------------------|
| PD      | left   | metal2 | y 8.37 to 8.65                                          |
| QV      | left   | metal2 | y 12.05 to 12.33                                        |
| CLK     | bottom | metal3 | x 15.79 to 16.09                                        |
| READY   | bottom | metal3 | x 16.49 to 16.79                                        |
| A2      | bottom | metal3 | x 17.19 to 17.49                                        |
| A3      | bottom | metal3 | x 17.89 to 18.19                                        |
| A0      | bottom | metal3 | x 18.59 to 18.89                                        |
| A1      | bottom | metal3 | x 19.29 to 19.59                                        |
| Q0 to Q15 | bottom | metal2 | Qn at x 57.175 + 8n to 57.455 + 8n                    |
| VSS     | bottom | metal4 | x 182.24 to 184.24, a strap up the right-hand side      |
| VDD     | top    | metal5 | the bus along the whole top edge, y 60.255 to 62.655    |

## 3 Operation

### 3.1 Wake-up

PD high holds the macro asleep. The header is off, the clamp holds VDDR at VSS, the sequencer's
clock is gated off, Q is clamped low and QV and READY are low. When PD falls, SLEEP falls with it,
the header charges VDDR and PG rises once the rail is up. A reset synchroniser releases the
sequencer at the second CLK fall, and a two-flop synchroniser that runs during that release passes
PG. At the third or fourth CLK fall the sequencer sets RDEN, QV and A = 0. It then counts A up at
each CLK fall, and at the fall after row 15 it clears RDEN and QV and sets READY. Each row is read in
the CLK-high half before the fall that presents it.

The host takes Q, A and QV at each CLK fall and keeps the words taken with QV high. PD high at any
time resets the sequencer and puts the core to sleep, and QV and READY fall with PD through one
gate, ahead of the clamp on Q. A wake cut by PD restarts from row 0 at the next PD fall.

The plot below shows a wake at tt from the wake bench's deck with more signals saved
(`benches/plots/wake.sp`, `make plots` with the circuits of revision 534c7fd, the read path
extracted, the rest from the schematic). Q0 moves only where bit 0 of the code changes from one row
to the next, once in each such read; READY rose 380.2 ns after PD fell.

![Wake at tt](wake_tt.png)

### 3.2 Read cycle

While CLK is low, AZ shorts each sense stage's input X to its output Y, so X settles at the stage's
trip point, and PRE pre-charges the bitline. When CLK rises, AZ falls, PRE falls, and once both are
low WLEN raises one word line, and the replica's word line RWL with it. KICK follows WLEN, so in a
0-read the cell has begun to pull the bitline when the step lands. An unprogrammed cell leaves the
bitline alone, X stays a step above trip and the keeper regenerates the 1. A programmed cell pulls
the bitline and X below trip, Y rises and the data stage, whose threshold sits near trip, pulls D
low. D rests high, so it falls once, only in a 0-read. At ss_cold, in a 1 that follows a single 0
after a long run of 1s, D also falls and recovers before Q takes the 1 (below).

The latches stay closed until the replica column has read its own programmed cell on a bitline
heavier than any column's. Its data stage falls (RD), which opens every latch (LE), and Q takes
its new value once. LE falls with CLK, the latch holds the word through the low half, and the next
auto-zero starts. PRE stays off until RWL has fallen, so no cell fights the pre-charge.

```
CLK   ________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\___  rises at 0
AZ    ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\________________________________________________/‾‾‾  0.49 ns
WLEN  ______________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\___  0.93 ns
WL0   ________________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\___  1.12 ns (access bench)
KICK  _____________________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\___  1.47 ns
D     ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\__________________________/‾‾‾  1.94 ns, column 0 reading 0
RD    ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\______________________/‾‾‾  2.27 ns, replica
LE    ______________________________________________/‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\___  2.75 ns
Q0    ‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾‾\___________  3.08 ns within 10% of VSS
              |-------------------| 1 ns                        CLK falls at 10 ns (not to scale)
```

The times in the diagram are the first read after RDEN, a 0 after a 1, at ss_cold, at the 50%
points (Q within 10% of VSS), from the plot run below, with every read-path block extracted. In
that run the word line WL0 is not saved; the access bench measured it 1.123 ns after CLK
(`t_clk_wl_ns`, sign-off run). LE opened 0.81 ns after column 0's D fell, and Q was within 10%
0.34 ns after LE rose. In the 0s that follow a 0, D fell 1.84 ns to 1.97 ns after CLK and LE opened
at least 0.80 ns after it. That margin is wider than the strobe rows need (section 6), because the
replica's own sense and the strobe chain set most of LE's delay; the access time is therefore well
over the own row's 2.5 ns (doc/attempts/access_fast.md).

The plot below shows reads of bit 0 at ss_cold, from a copy of the access bench
(`benches/plots/access.sp`, `make plots` with the circuits of revision 534c7fd, the read path
extracted, the rest from the schematic): 1 and 1, two cycles with RDEN low, then a 0 after a 1 as the first
read after RDEN, six more 0s, 1 after seven 0s, 1 after a 1, 0 after a 1 and 1 after a 0. Q0 moves
once in each read that changes it and stays put in the others: its highest level over the six 0s
after the first was 0.06 mV (`q0_run_max_v`). Where Q0 falls, it first rises up to 0.13 V above VDD
for about 0.1 ns, coupled from its driver's input through the driver's gate capacitance. The two
cycles with RDEN low and READY low leave the sense off with its auto-zero gate closed, so X rises to
VDDR and lifts the bitline that the 1-read left at VDDR to 1.81 V. The macro never reaches that
state, since its only idle after reads follows READY, with the gate open; the access bench leaves
the gap out of its bitline figure.

![Read cycle at ss_cold](read_ss_cold.png)

The timing below is given at the corners named. The access time counts from CLK rising through
half of VDD to Q within 10% of its final value, worst of every read of the access bench's history
in which an output changes (section 4). That history is not the worst for every output, as the
end of this section shows.

| Parameter                                         | Value     | Corner  | Source                                    |
|---------------------------------------------------|-----------|---------|-------------------------------------------|
| Access time, CLK rise to Q valid, access bench    | 3.277 ns  | ss_cold | access bench, sign-off run, Q2            |
| Access time, slowest 0 after a 1                  | 3.207 ns  | ss_cold | access bench, sign-off run                |
| Access time at the typical corner                 | 1.978 ns  | tt      | access bench, sign-off run                |
| Access time at the fast corner                    | 1.466 ns  | ff_hot  | access bench, sign-off run                |
| Earliest Q change after CLK rise (Q hold)         | 1.37 ns   | ff_hot  | model parameters of ff_hot, block runs (1) |
| Wake-up, PD fall to the first word on Q settled   | 72.7 ns   | ss_cold | wake bench, sign-off run                  |
| CLK falls between PD fall and RDEN, worst phase   | 3         | every   | wake bench, `edges_to_rden`, sign-off run |
| PD pulse width                                    | at least one CLK period | |                              |

(1) The sum of the strobe, latch and clamp delays of a rising or falling Q (`t_clk_le`,
`t_latch_up` or `t_latch_dn` and `t_iso_up` or `t_iso_dn` in `rtl/params/agorom_ff_hot.params`),
to Q's midpoint. Q does not move before the strobe.

The wake bench lets PD fall 0.5 ns after a CLK fall, the worst phase, and RDEN rises at the fourth
fall. A PD pulse shorter than a CLK period still ends in a clean restart of the wake. The sequencer
bench checks pulses of 3 ns to 8 ns in the power-good wait, mid-read and after READY (section 8).

At ss_cold a 1 read after a single 0 that follows a long run of 1s is slower than any read of the
access bench. Over the run of 1s the keeper lifts the bitline to VDDR, above the pre-charge level.
The 0 that follows pulls the bitline down from VDDR, and Cc drags X far below trip. Pre-charge
brings the bitline back only to VDD minus a threshold, so X stays below trip, and only the sense
stage's long PMOS load lifts it during auto-zero. At ss_cold the auto-zero starts only once WLEN,
RWL, PRE and KICK have returned, and it does not finish in the low half. In the 1-read that follows,
D falls, and Q takes the 1 only after the data stage's PMOS load has lifted D again. The access
bench holds at most four 1s before a 0 (columns 2 and 13) and the mc bench two, so neither bench
reads this case.

A run of the whole macro with every block extracted, reading the test code at ss_cold with CLK
through 50 ohm and 200 ps edges and each Q on one sky130_fd_sc_hd__inv_1 input (outside the
sign-off, its deck not kept), found three such reads of the test code slower than the stretch row's
4 ns. They are Q15 in row 11, Q1 in row 6 and Q3 in row 12, whose bits hold ten, five and six 1s
before the single 0. With four sky130_fd_sc_hd__inv_4 inputs and 30 fF on each output, the same
reads stayed within the 7 ns row. In the same run at every corner, every word was right at CLK's
fall. In an extracted read slice of the core at ss_cold, the residual on X at AZ's fall in such a
read exceeded 25% of the step and the decision margin fell below 75% (doc/failures.md, note 56), so
the own rows of section 6 fail in this history. The auto-zero needs the whole low half for it, and a
low half shorter than 10 ns can slow this read past the 7 ns row or read the 1 as 0.

## 4 Electrical characteristics

Each row below is a row of the specification or an own row, with its limit, the worst figure over
the corners that it names and the bench of the sign-off run that made it. The corners are tt
(1.80 V, 27 C), ss_cold (ss, 1.62 V, -40 C, high R and C), ff_hot (ff, 1.98 V, 85 C, low R and C),
sf_cold (1.62 V, -40 C) and fs_hot (1.98 V, 85 C). Every row is judged with every drawn block
extracted (the read path, the header strip, the power-good cell and the clamps), and the sequencer
from its routed netlist.

| Parameter                                      | Limit           | Figure        | Corner          | Bench  |
|------------------------------------------------|-----------------|---------------|-----------------|--------|
| Wrong bits, wake and read of the test code     | 0               | 0             | every corner    | wake   |
| Wake-up, PD fall to first correct word         | at most 150 ns  | 72.7 ns       | ss_cold         | wake   |
| Access time, CLK rise to Q within 10% (1)      | at most 7 ns    | 3.277 ns      | ss_cold         | access |
| Access time, stretch (1)                       | at most 4 ns    | missed        | ss_cold         | whole macro |
| Read-1 hold, 15 programmed cells, CLK high 30 ns | holds         | holds, 130.0 mV | ff_hot        | hold   |
| Mismatch, reads of 0 and 1 right               | 40 of 40        | 40 of 40      | ss_cold, ff_hot | mc     |
| Power-down current, PD high                    | at most 2 uA    | 0.0120 uA     | ff_hot          | pdcur  |
| Power-down current, stretch                    | at most 0.5 uA  | 0.0120 uA     | ff_hot          | pdcur  |
| Average power, continuous reads at 50 MHz, test code | at most 0.9 mW | 0.485 mW | tt             | wake   |
| Auto-zero loop phase margin                    | at least 45 deg | 88.7 deg      | ss_cold         | azloop |
| Model access time against the core             | within 15%      | 0.62%         | tt              | model  |
| Sequencer bench around the model, failed checks | 0              | 0             | no corner       | seqbench |
| Sequencer reset test, unknown outputs          | 0               | 0             | no corner       | seqreset |
| Sequencer worst slack, slow Liberty, 5% derate | at least 0 ns   | 0.529 ns      | ss_n40C_1v60    | seqflow |
| Sequencer worst slack, fast Liberty, 5% derate | at least 0 ns   | 0.125 ns      | ff_n40C_1v95    | seqflow |
| Sequencer routing violations                   | 0               | 0             | no corner       | seqflow |
| Access time, sixteen outputs (own row, open) (1) | at most 2.5 ns | 3.277 ns    | ss_cold         | access |
| Q toward the wrong rail, bit kept (own row)    | at most 10% of VDD | 0.09%      | ff_hot (all five) | access |
| Read power, every cell programmed, read path's budget (own row, open) | at most 0.45 mW | 0.525 mW | tt | power |
| Wrong outputs, every cell programmed (own row) | 0               | 0             | tt              | power  |
| Residual on X at AZ fall over the step (own row) (2) | at most 25% | 16.9%       | ss_cold, 1.539 V | mc    |
| Decision margin over the step (own row) (2)    | at least 75%    | 76.9%         | ss_cold, 1.539 V | mc    |
| Reads with VDDR at 1.539 V (own row)           | all right       | all right     | ss_cold         | mc     |
| Strobe after column 0's D, mean (own row)      | at least 280 ps | 752.7 ps      | ss_cold, 40 samples | mc |
| Strobe after column 0's D, sigma (own row)     | at most 70 ps   | 69.7 ps       | ss_cold, 40 samples | mc |
| Strobe after column 0's D, mean (own row)      | at least 120 ps | 386.3 ps      | ff_hot, 40 samples | mc  |
| Strobe after column 0's D, sigma (own row)     | at most 30 ps   | 25.1 ps       | ff_hot, 40 samples | mc  |
| Column 0 and the replica read right, each alone (own rows) | every read | every read | every corner | column, replica |
| No wrong word line, decoder alone (own row)    | 0               | 0             | every corner    | decoder |
| Smallest gap between ordered phase edges, timing block alone (own row) | at least 100 ps | 123.7 ps | ff_hot | timing |
| Phases idle with RDEN low, failed measurements (own rows) | 1 and 0 | 1 and 0      | every corner    | timing |

(1) 3.277 ns is the worst read of the access bench's history, and the 7 ns row held in every run
with CLK low for 10 ns. At ss_cold a 1 read after a single 0 that follows a long run of 1s is
slower, and three of the test code's own reads miss the stretch row's 4 ns in a run of the whole
macro (section 3.2). `signoff/pending` lists the miss.

(2) The figures hold for the mc bench's history (section 6). At ss_cold, after a 0 that follows a
long run of 1s, the residual exceeds 25% and the margin falls below 75%, so both rows fail in that
history (section 3.2). `signoff/pending` lists the miss.

Two own rows are open (`signoff/pending`). Three recorded attempts left each short, and analysis
puts both beyond sizing: the access time needs column 0's D about 0.3 ns sooner at ss_cold, and the
read power needs 42.5 uA less where at most 15 uA of the read's current does no work
(doc/attempts/access_fast.md, doc/attempts/read_power_budget.md). The access and mc benches read
the histories of section 3.2 and section 6.

## 5 Supply

### 5.1 Power-down current

With PD high, the pdcur bench measures the VDD current of the whole macro on transistors, worst of
CLK running, held high and held low. That is the figure that the specification binds. The kit's
Liberty gives the sequencer's always-on cells far more leakage than its transistor models do, so a
power estimate that adds up Liberty leakage will read higher than the transistors. Both figures
are given below. They must not be added.

| Figure                                               | Value      | Corner or library                   | Source                                   |
|------------------------------------------------------|------------|-------------------------------------|------------------------------------------|
| Whole macro, PD high, transistors                    | 0.0120 uA  | ff_hot                              | pdcur bench, sign-off run                |
| Sequencer cells, sum of Liberty cell_leakage_power   | 0.343 uA   | sky130_fd_sc_hd__ff_100C_1v95, 1.95 V | `make leakage`, the 31 cells with devices of the routed netlist |
| Whole macro, PD high, model                          | 0.0098 uA  | ff_hot                              | model bench at ff_hot, working tree of revision 3ec4db7 |

### 5.2 Read power

Every programmed cell that is read discharges its bitline, which the pre-charge then lifts again,
so the read power depends on the code, and the code with every cell programmed draws the most. The
sign-off run judges the own row `read_power_budget` (0.45 mW, the read path's budget) on that code:
the power bench (`benches/power.sp`) wakes the macro with `rom/all_programmed.hex` on sixteen drawn
columns of their own names (`power_col0` to `power_col15`, drawn by the column script from that
code and extracted) and takes the read power over the same ten cycles of the first wake as the wake
bench. The specification's row is judged on the wake bench, which reads the test code.

| Code                              | Read power at 50 MHz, tt | Source                          |
|-----------------------------------|--------------------------|---------------------------------|
| Test code (`rom/code.hex`)        | 0.485 mW                 | wake bench, sign-off run        |
| Every cell programmed (all 0000)  | 0.525 mW                 | power bench, sign-off run       |

Both codes are within the specification's 0.9 mW, and every cell programmed is 17% over the read
path's budget, an own row that stays open (doc/attempts/read_power_budget.md). At tt the timing
block draws 93.5 uA of the 292 uA, of which the phase lines take 63 uA, and each column 9.9 uA, of
which the sense load takes 4.2 uA and the bitline's pre-charge 3.6 uA (probes in copies of the
timing bench at revision 5a173b0). `make power-code` runs the wake bench for the test code and for any other code,
rebuilding the array and the drawn columns for that code in a copy of the project; `POWER_CORNER`
picks the corner. For the test code the sign-off run's wake bench gave 0.334 mW at ss_cold,
0.322 mW at sf_cold, 0.716 mW at ff_hot and 0.702 mW at fs_hot.

### 5.3 Wake inrush

When PD falls, the header charges VDDR and its 12.5 pF of decap from VDD. The peak VDD current of the
first wake, between PD fall and the first AZ fall, is given below. VDD must be able to supply it
without a droop that other circuits on VDD would see.

| Corner   | Peak VDD current | Source                                  |
|----------|------------------|-----------------------------------------|
| tt       | 22.5 mA          | wake bench, `inrush_ma`, sign-off run   |
| ss_cold  | 15.2 mA          | wake bench, `inrush_ma`, sign-off run   |
| ff_hot   | 30.6 mA          | wake bench, `inrush_ma`, sign-off run   |
| sf_cold  | 14.9 mA          | wake bench, `inrush_ma`, sign-off run   |
| fs_hot   | 28.0 mA          | wake bench, `inrush_ma`, sign-off run   |

The peak is sampled at the wake bench's 200 ps step bound and may be a few percent higher. The
plot below shows the VDD current and VDDR during the wake at ss_cold and ff_hot (`make plots`).

![Wake inrush](inrush.png)

## 6 Mismatch margins

The mc bench reads column 0, driven by the timing block, the decoder and the replica, all
extracted, through the history below. RDEN rises in the low half before the first read, as after
a wake, so the first auto-zero starts from X and Y at VDDR. Bit 0 then reads a 0 first, 0s up to a
0 after six 0s, a 1 after seven 0s, a 1 after a 1, a 0 after a 1, a 1 after a 0 and a 1 after two
1s, and once more after 400 ns of auto-zero, whose X sets the settled trip point. The margins below
come from the 40 fixed-seed mismatch samples of the sign-off run at each corner.

| Figure                                                    | ss_cold   | ff_hot    |
|-----------------------------------------------------------|-----------|-----------|
| Reads right                                               | 40 of 40  | 40 of 40  |
| Decision margin over the step, worst sample               | 87.1%     | 79.5%     |
| Residual on X at AZ fall over the step, worst sample      | 10.2%     | 16.9%     |
| Strobe after column 0's D, mean                           | 752.7 ps  | 386.3 ps  |
| Strobe after column 0's D, sigma                          | 69.7 ps   | 25.1 ps   |

The decision margin is X 0.2 ns after KICK reaches 90% of its swing minus the settled trip point,
worst of the 1-reads, as a share of the step. The residual is X minus the settled trip at every
AZ fall of the history, worst as a share of the step. The strobe is LE's rise minus column 0's D
fall at half of VDDR, the least over the 0-reads. Its mean is 10.8 sigma at ss_cold and 15.4 sigma
at ff_hot, against the four that the rows ask, and the sigma at ss_cold is 69.7 ps against the row's
70 ps (doc/failures.md, note 55). Over 40 samples at ss_cold D
varied by 45 ps sigma and LE by 64 ps (mc bench at revision d54dfdc); the sense sets D's spread, and
the replica's read cell, fourteen times a data cell's gate area, brought LE's down from 89 ps
(doc/attempts/strobe.md). Without mismatch, with VDDR at 1.539 V, the decision margin is 76.9% and
the residual 16.9%, against 83.0% and 11.8% at revision 3986d0d (doc/failures.md, note 48).

These margins hold for the mc bench's history, whose 0 after a 1 follows two 1s. At ss_cold, after a
0 that follows a long run of 1s, the residual exceeds 25% and the decision margin falls below 75%
(section 3.2).

## 7 Real-number model

`rtl/agorom_model.sv` is a model of the whole macro for chip-level simulation in Icarus Verilog. It
has the macro's pins (Q and A as buses) and the module name `agorom`, so it replaces the macro in a
netlist. It holds the sequencer's own RTL, VDDR as a real rail that the header charges and the clamp
discharges, PG from the rail, and each column's read as equations: the pre-charge level, the kick
step, the cell's discharge of the bitline against the keeper and the trip decision. The latches open
at the replica's strobe, `t_clk_le` after CLK rises and only while CLK is high, and close at CLK's
fall, so Q moves at most once in a read. A 0 that would be decided after CLK's fall is lost, as the
auto-zero loses it in the column. The words come from `rom/code.hex`. The model reads every history
alike, so it gives the slow 1 of section 3.2 the access time of any other 1.

### 7.1 Use

The model needs `rtl/agorom_seq.sv` and the kit's functional Verilog of sky130_fd_sc_hd.

    iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 top.sv rtl/agorom_model.sv rtl/agorom_seq.sv \
        $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog/primitives.v \
        $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/verilog/sky130_fd_sc_hd.v
    vvp a.out +agorom_params=rtl/params/agorom_ss_cold.params +agorom_code=rom/code.hex

The parameter file names a corner, and `rtl/params/` holds one for each sign-off corner. PD must
rise once after time zero (start it unknown or low), because the sequencer resets on PD's edge. Q
is unknown from the wake until the first read, as the latches are, and a read with VDDR below 95% of
VDD gives an unknown word. The model's VDD current is the real variable `i_vdd` of the instance.

### 7.2 Parameters

The model bench (`benches/model.tcl`) runs the block decks at one corner with every drawn block
extracted and writes the parameter file: the timing block and decoder (`benches/blocks/timing.sp`),
the header and detector, the clamp, the sequencer, the column with ideal phases
(`benches/model/column.sp`) and the cell and keeper currents (`benches/model/cell.sp`). The ideal
phases of the column run are placed at the edges that the timing run printed at the same corner.
Each line of the file names the measure that it came from. `make model-params` writes the committed
copies.

### 7.3 Accuracy

The model bench also runs the access bench's deck at its corner and compares the model's access
time with the extracted core's. The figures below come from the model bench, one run of
`signoff sim signoff/agorom.toml model --corner NAME` at each corner in the working tree of
revision 3ec4db7, with every drawn block extracted, and the committed parameter files of those four
corners are those runs' files.

| Corner  | Access, extracted core | Access, model | Error  | Wake-up, model |
|---------|------------------------|---------------|--------|----------------|
| tt      | 1.935 ns               | 1.953 ns      | 0.93%  | 71.4 ns        |
| ff_hot  | 1.433 ns               | 1.428 ns      | 0.35%  | 70.9 ns        |
| sf_cold | 2.848 ns               | 2.900 ns      | 1.83%  | 72.3 ns        |
| fs_hot  | 1.672 ns               | 1.666 ns      | 0.36%  | 71.1 ns        |

The timing run now carries every drawn block, so the model's strobe is the core's, and its error is
under 2% at these corners. At ss_cold the bench's column run stops before it writes the file:
under the weak cell the bitline falls 50 mV in 6.9 ns and never the 200 mV that `bl_weak_slope`
takes before the run ends, so `make model-params` fails at that corner and
`rtl/params/agorom_ss_cold.params` stays the file made at revision ec92d97, with the circuits of
that revision (doc/failures.md, note 40). The specification binds the model's error at tt only,
where the sign-off run of revision 10b5187 gave 0.62%, with the clamps and the header drawn. The wake bench was not run for these parameters, so the model's
wake-up is given alone.

The model's supply current is the sum of the block runs' currents, so it does not see the currents
that flow between blocks. The wake and pdcur benches were not run for these parameters, so the
table below gives the model alone.

| Corner  | Read power, model | Power-down current, model |
|---------|-------------------|---------------------------|
| tt      | 0.473 mW          | 0.0014 uA                 |
| ss_cold | 0.278 mW          | 0.0189 uA                 |
| ff_hot  | 0.698 mW          | 0.0098 uA                 |
| sf_cold | 0.318 mW          | 0.0010 uA                 |
| fs_hot  | 0.681 mW          | 0.0056 uA                 |

The ss_cold row comes from the parameter file of revision ec92d97.

The pdcur bench runs at ff_hot only, where the specification binds the power-down current. The
model's 0.0189 uA at ss_cold is almost all one cell: the hold buffer dlygate4sd3_1 that the stock
flow put on the sequencer's reset drew 18.0 nA at ss_cold in a one-cell ngspice run, against 3.6 pA
for a buf_1, whatever its input. At that corner the kit's model bin of one of its hvt PMOS fails
BSIM's own parameter check (Dsub and Pclm negative), which the `ng_nomodcheck` setting of the
sign-off's ngspice start-up file lets through, so the figure is an artefact of the model rather than
a leak to expect on silicon. The crossings found the same cell at its largest at crossing X1
(doc/crossings.md, section 6).


## 8 Sequencer

The sequencer is clocked on CLK's falling edge through one always-on gate that holds its clock low
while PD is high. Its verification and implementation are summarised below.

| Check                                                          | Result          | Run                       |
|----------------------------------------------------------------|-----------------|---------------------------|
| Self-checking bench around the model, failed checks            | 0 of 2643       | seqbench, sign-off run    |
| Reset test, unknown outputs after reset, RTL and mapped netlist | 0              | seqreset, sign-off run    |
| Stock flow, worst slack at the slow corner, 5% derate          | 0.529 ns        | seqflow, sign-off run     |
| Stock flow, worst slack at the fast corner, 5% derate          | 0.125 ns        | seqflow, sign-off run     |
| Stock flow, routing violations                                 | 0               | seqflow, sign-off run     |

The stock flow (`flow/seq_route.tcl`, ORFS with sky130hd) synthesises, places and routes the
sequencer on a die of 15.64 x 45.395 um, the slot left of the timing block, timed with the kit's
ss_n40C_1v60 Liberty as its slow corner and
ff_n40C_1v95 as its fast one, with a 20 ns clock on CLK and a 5% derate. The flow keeps the clock
gate, the SLEEP buffer and the QV and READY gates as the RTL draws them and leaves the ports
unbuffered, so that QV stays fewer stages behind PD than Q's clamp. The narrow core (32 sites by 15
rows) takes its own power grid (`flow/seq_pdn.tcl`: metal1 rails, metal4 and metal5 straps), a tap
at each end of every row (`flow/seq_tapcell.tcl`) and fixed pins on metal2 facing the timing
block's and the decoder's inputs (`flow/seq_pins.tcl`). Its routed netlist, 93 cells with the taps
and fill, of which 31 hold devices, is the sequencer that every macro bench simulates on
transistors.

The bench wakes the model at six CLK phases, raises PD after every count of falls from 1 to 20 so
that it rises in every state, and gives PD pulses of 3 ns to 8 ns. It checks every word taken with
QV high against the code, the order of the rows, READY after row 15, QV and READY low with PD high
and Q clamped low in power-down.

## 9 Layout

Every leaf block is drawn in Magic from the kit's device generators, each by a short script under
`layout/`, and `layout/agorom.tcl` places them and the sequencer's routed GDS into the macro, draws
the supply straps and the few signal wires between blocks by hand, and writes the macro's GDS and
its LEF abstract (`views/agorom.lef`, a generated copy). No router is used outside the sequencer.
`make layout` builds every block and the macro.

### 9.1 Blocks

Each block is judged alone by its own configuration (Magic DRC, the kit's KLayout deck, netgen LVS
and its own rows at the five corners, from its extraction), and every bench that holds a block
simulates its Magic extraction, except the sequencer, which is simulated from its routed netlist
in kit cells. The table gives each block's size, its configuration and the wiring that Magic
extracted, from the sign-off run of revision 10b5187 (`.ci/run` on a clean clone, every
configuration's `report.json`).

| Block                       | Size              | Area            | Configuration          | Wiring, all nets |
|-----------------------------|-------------------|-----------------|------------------------|------------------|
| agorom_col0 to agorom_col15 | 8.00 x 39.40 um   | 315.16 um2 each | `signoff/column.toml`  | 80.5 to 81.4 fF  |
| agorom_replica              | 8.00 x 39.13 um   | 313.00 um2      | `signoff/column.toml`  | 77.0 fF          |
| agorom_decoder              | 21.17 x 24.10 um  | 509.97 um2      | `signoff/decoder.toml` | 150.5 fF         |
| agorom_timing               | 24.20 x 15.30 um  | 370.26 um2      | `signoff/timing.toml`  | 132.7 fF         |
| agorom_header               | 136.00 x 16.26 um | 2211.36 um2     | `signoff/power.toml`   | 764.4 fF         |
| agorom_pgood                | 6.00 x 16.26 um   | 97.56 um2       | `signoff/power.toml`   | 13.5 fF          |
| agorom_iso, sixteen copies  | 8.00 x 5.00 um    | 40.00 um2 each  | `signoff/iso.toml`     | 10.55 fF         |
| agorom_seq                  | 15.64 x 45.40 um  | 709.98 um2      | stock flow, `seqflow`  | routed           |

In the column bench of the sign-off run the step was 145.4 mV at ss_cold. The
sense loads' switches, 0.5 um and 0.8 um long, stand on end at each slice's right edge under the
FOOT track, and the sense core sits above them. The replica's read cell is 1.26 um wide and 0.7 um
long for the strobe's matching, and its bitline carries a 2 um MIM plate beyond a column's.

The header strip holds the 600 um PMOS header as 198 fingers of L 0.3 um, its gate drivers, the
clamp-enable chain, the VDDR clamp as four 2 um NMOS and the MOS decap (three devices of 133.7 um
at L 2.5 um, about 8.3 pF). Two layers of MIM over the rows, between a VDDR metal3 plate, a VSS
metal4 plate and a VDDR metal5 plate, add about 4.2 pF, so the decap totals about 12.5 pF. The
power-good cell has the strip's buses at the same heights. The macro places it over the wiring lane
at x 19.90, left of the decoder's corner, and joins it to the strip by its own VDDR run, VSS strap
and VDD bus, so that SLEEP and PG stay short (section 9.2).

The output clamp is one cell at the slice's pitch. Its PMOS row sits on the VDD rail in an n-well
that reaches the cell's bottom edge, the NMOS row hangs from the VSS rail, and SLEEP crosses the gate
channel between them. QL enters on metal1 at the top edge, straight under the column's QL, and Q
leaves on metal2 at the bottom edge, where it is the macro's pin.

### 9.2 Floor plan

The floor plan is given below, x to the right and y up from the macro's lower-left corner, in um.
The macro is 188.04 um wide and 62.655 um tall (11,781.6 um2).

```
 y 62.66 ┌──────────────────────────────── VDD bus (metal5), pin VDD ──────────────────────────┐
         │ pgood                    VDDR run     agorom_header (decap, header, clamp)       │ S │
 y 46.40 ├──────────────┬──────┬──────────────┬──────────────────────────────────────────────┤ T │
         │              │      │ agorom_      │ agorom_replica, agorom_col0 ... col15        │ R │
         │  agorom_seq  │ lane │ decoder      │ (17 slices at 8 um)                          │ A │
         │  (routed)    │      ├──────────────┤                                              │ P │
         │ PD, QV pins  │      │ agorom_timing│                                              │ S │
 y  6.00 │              │      ├──────────────┼──────────────────────────────────────────────┤   │
         │              │ pins │              │ 16 x agorom_iso, pins Q0 ... Q15             │VSS│
 y  0    └──────────────┴──────┴──────────────┴──────────────────────────────────────────────┴───┘
        x 0          15.64  20.64          44.84                                        180.84  188.04
```

The table below gives each part's share of the macro's area, from the bounding boxes above,
against the 9,000 um2 that the plan budgets.

| Part                                         | Area         | Share  |
|----------------------------------------------|--------------|--------|
| 16 columns                                   | 5042.6 um2   | 42.8%  |
| replica                                      | 315.2 um2    | 2.7%   |
| decoder and timing block                     | 880.2 um2    | 7.5%   |
| header strip                                 | 2211.4 um2   | 18.8%  |
| power-good cell                              | 97.6 um2     | 0.8%   |
| 16 output clamps                             | 640.0 um2    | 5.4%   |
| sequencer                                    | 710.0 um2    | 6.0%   |
| wiring lane, gaps, straps and unused corners | 1884.6 um2   | 16.0%  |
| macro                                        | 11781.6 um2  | 100%   |

The macro is 31% over the budget (doc/failures.md, note 54). The blocks alone take 9,897 um2; the
header strip, with its 12.5 pF of decap, is 18.8% of the macro.

### 9.3 Supply straps and the rail drop

VDD runs on a metal5 bus along the whole top edge. A metal5 strap at the right edge takes it down to
the clamps' VDD rail, and a metal4 strap in the lane takes it to the sequencer's metal5 VDD strap.
VSS joins on a metal4 strap under the array's latch rows, which lands on every slice's VSS strap and
on the timing block's, and on a metal4 strap at the right edge that ties the header strip's VSS
plate, that strap and the clamps' VSS rail together. A metal4 strap in the lane takes the header
strip's VSS to the sequencer's metal5 VSS straps.

VDDR leaves the header strip's metal5 plate by a metal5 strap of 1.6 um on each slice's left edge,
which drops through one via4 and one via3 onto the slice's own VDDR strap (metal3) over its latch
rail. A metal5 run along the strip's foot feeds the power-good cell and one more strap, which drops
onto the timing block's middle VDDR rail (two via4, four via3, four via2 and 22 via1 cuts) and onto
the decoder's top VDDR rail (one cut of each).

The drop from the header strip to each block at its peak read current is worked below by hand from
the kit's high-end sheet and via resistances (metal5 36 mOhm per square, metal4 and metal3
56 mOhm, metal2 and metal1 145 mOhm, via4 0.89 Ohm, via3 and via2 8 Ohm, via1 15 Ohm a cut, from
the kit's Magic technology file), because the extraction holds capacitance only. The peak currents
are the timing bench's at ss_cold (`signoff sim signoff/timing.toml timing --corner ss_cold`, the
circuits of revision e6eb525, every block extracted), whose timing block also charges the phase
lines of fifteen stand-in columns, so its peak is the whole array's phase-line current. The
budget is 1% of the lowest VDD, 16.2 mV (design review, finding 36).

| Path                              | Resistance | Peak current | Drop     | Share of 1.62 V |
|-----------------------------------|------------|--------------|----------|-----------------|
| header to the farthest column (col15) | 9.8 Ohm | 0.091 mA    | 0.9 mV   | 0.05%           |
| header to the timing block's rail | 6.2 Ohm    | 1.552 mA     | 9.6 mV   | 0.59%           |
| header to the decoder's rail      | 17.2 Ohm   | 0.534 mA     | 9.2 mV   | 0.57%           |

A column's path is its strap (37.4 um, 0.84 Ohm), the via4 (0.89 Ohm) and the via3 (8.0 Ohm). The
timing block's is the run along the strip's foot (18 um of 2.4 um, 0.27 Ohm), its strap (32.7 um,
0.74 Ohm) and its via stack (5.1 Ohm). The decoder's is the same run and one cut of via4, via3 and
via2. Each slice's current also spreads along the slices' own VDDR rails, so the table is an upper
bound. The header itself lets VDDR fall to about 98% in reads (the power bench's figure), so the rail
stays above 95% at each block.

### 9.4 Edges across the array

The phase lines and word lines cross the seventeen slices on metal2 tracks 0.26 um wide, 136 um
from the timing block's and the decoder's edge to column 15's. At the high-end sheet resistance a
track is 75.8 Ohm. Each slice loads a line with its gates and its own wire, as the timing bench's
stand-ins give them per column. The far column's edge lags the near one's by about half the line's
RC (its Elmore delay), worked below.

| Line        | Load per slice | Line capacitance | Far column behind the near one |
|-------------|----------------|------------------|--------------------------------|
| KICK        | 11.78 fF       | 200.3 fF         | 7.6 ps                         |
| AZ          | 5.75 fF        | 97.8 fF          | 3.7 ps                         |
| FOOT        | 5.00 fF        | 85.0 fF          | 3.2 ps                         |
| HOLD        | 4.34 fF        | 73.8 fF          | 2.8 ps                         |
| LE          | 4.17 fF        | 70.9 fF          | 2.7 ps                         |
| WL1, the heaviest word line | 2.47 fF | 42.0 fF      | 1.6 ps                         |

Every edge at the far column is within 8 ps of the near one's, against the 20 ps that the plan
allows, and LE lags with the phases, so the strobe's margin holds across the array.

### 9.5 Macro sign-off

`signoff run signoff/macro.toml` judges the assembled macro: Magic DRC and the kit's KLayout deck,
netgen LVS of the flattened layout against `spice/agorom.spice` with the core's blocks and the
sequencer's routed netlist, the LEF that Magic writes against the layout (the lef check) and
against the committed copy (`[[rebuilt]]`), the area, and the views bench. The views bench
(`benches/views.sp`) holds the whole macro extracted, flat with the sequencer's kit cells as
transistors, and probes only its pins: it wakes the macro from PD, reads the sixteen words of the
test code with their addresses and READY at the host's samples, and prints the read power.

| Check                                             | Result                     | Run                      |
|---------------------------------------------------|----------------------------|--------------------------|
| Magic DRC and the kit's KLayout deck              | no violation               | sign-off run             |
| LVS, flattened macro against its netlists         | match                      | sign-off run             |
| LEF against the layout, rebuilt LEF against `views/agorom.lef` | pass         | sign-off run             |
| Views bench, wrong bits (tt)                      | 0, sixteen words and READY | sign-off run             |
| Views bench, wake-up and read power (tt)          | 71.485 ns, 0.518 mW        | sign-off run             |
| `power.toml`: VDDR at 95% within 30 ns of SLEEP falling | 5.64 ns (ss_cold), worst | sign-off run     |
| `power.toml`: PG low below 30% and high above 90% of VDD | met at every corner  | sign-off run             |
| `iso.toml`: Q asleep with QL floating, at most 10% of VDD | 0.012% (fs_hot), worst | sign-off run       |
| `iso.toml`: Q follows QL awake, both edges        | met at every corner        | sign-off run             |

![The macro](agorom_macro.png)

![Column 0](agorom_col0.png)

![Corner of the array: timing block and decoder, replica, columns 0 and 1](agorom_corner.png)

## 10 Integration notes

- Q is valid from the access time after CLK rises until the next CLK rise. Q moves once per read,
  at the replica's strobe, and a bit that keeps its value from one read to the next stays within
  0.08% of VDD of its rail (access bench, every corner, sign-off run). Sample Q at CLK's fall all the same, since
  the access time is the only bound on when Q moves.
- Q is undefined while QV is low. Between the wake and the first read it shows whatever state the
  latches powered up in, and it pulses when SLEEP falls: to 0.35 V (21% of VDD) at ss_cold and
  0.33 V (17%) at ff_hot, in the plots' copy of the wake bench (`make plots` with the circuits of
  revision 534c7fd, the read path extracted, the rest from the schematic).
- A, QV and READY change just after CLK falls, so the host's sampling flops see them at the next
  fall.
- The wake draws the inrush of section 5.3 from VDD.
- The macro leaves the header off and VDDR clamped while PD is high. PD may be released at any CLK
  phase.
