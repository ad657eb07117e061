# Design failures

Each failure met while designing agorom, with its cause and its fix. Figures are from the schematic
unless a note says otherwise.

## 1 Slow 0-read at ss_cold

The first cut of the column read a 0 in 5.7 ns at ss_cold (access bench, schematic), against 7 ns for
the row and 4 ns for the stretch. The bitline fell within 0.5 ns of the word line, but the sense
inverter's output Y took about 4 ns to rise. The inverter (0.42/0.35 both ways) ran in weak inversion
at the trip point, and Y carried the 14 fF gate of the long keeper (0.42/4).

The keeper was split into a long limiter on the supply side with its gate on VSS and a minimum
switch on Y, which leaves Y about 6 fF. The inverter became 0.84/0.25 over 0.42/0.25. The worst
transition then took 2.9 ns at ss_cold (access bench, schematic).

## 2 Leaky always-on PMOS

pfet_01v8 at L 0.15 leaks about 57 nA/um at ff_hot, against about 3 pA/um at L 0.3, so a few
minimum devices on VDD would spend the power-down budget. Every PMOS that is off in power-down on VDD
(header, its driver, power-good detector, output clamps) is drawn at L 0.3.

## 3 Side comments rejected by ngspice

ngspice-45 stops on a `*` after a device line ("unknown parameter (*)"). Side comments on device lines
use `$`.

## 4 Parameters inside .control

ngspice does not expand `{vdd}` inside `let` and `meas` lines of a `.control` block, and a `meas` that
fails keeps no value, so every figure after it fails too. The benches measure the supply from a saved
node and use `$&name` for computed times. A `save` list must name every vector that a later line
reads.

## 5 Auto-zero gate too resistive at ss_cold

With 1 um on each side the gate measured 31.7 kOhm at ss_cold with VDDR at 95%, a gate time constant
of 4.6 ns against the 1 ns budget (azloop bench, schematic). The NMOS carries the gate there, because
X sits near 0.6 V. It was widened to 4 um and the PMOS to 2 um, which gave 0.53 ns.

## 6 Q glitch on a 1 after a 1

The wider gate loads AZ more, so AZ fell later, and the latch opened while AZ still forced D to 0.
Q0 dipped out of its band in a read of 1 after 1 (1.2 ns at ss_cold, access bench). LE is now the
NOR of the inverted clock and AZ, so the latch opens only once AZ is low.

## 7 Slow 0 after a 0

A 0-read after a 0-read took 3.7 ns at ss_cold, because the bitline is pre-charged only to about
0.84 V after a 0 and passed 0.27 of its fall to X. Cc was doubled to 76 fF (0.45 of the swing), and
the NOR's NMOS on Y was widened to 1 um to lower its threshold. The worst transition then took
2.6 ns (access bench, schematic).

## 8 Keeper on during auto-zero

With X taken against the settled trip point (X after 400 ns of auto-zero in the same run), a 1 read
after a 0 was decided on 55 mV against a 135 mV step at ss_cold with VDDR at 1.539 V, and on 107 mV
at 1.62 V (mc bench, schematic). X sat 60 mV to 80 mV below trip when AZ fell. Wider or shorter
inverters helped only in part, because the cause was elsewhere. During auto-zero Y sits at trip, so
the keeper's switch is half on and lifts the bitline, which nothing pulls down because the
pre-charge NMOS only sources current. The bitline then drags X through Cc faster than the auto-zero
loop (unity gain near 6 MHz at ss_cold) can follow, and after a 0-read it does so from far below.

A minimum PMOS gated by AZ now sits in series with the keeper, so the keeper is off during
auto-zero and works as before during evaluation. The same read was then decided on 216 mV against a
141 mV step with VDDR at 1.539 V and on 201 mV against 150 mV at 1.62 V, and the read-1 hold margin
at ff_hot rose from 121 mV to 153 mV (mc and hold benches, schematic).

## 9 Bitline wiring over budget in the first drawing

The first drawing of column 0 put 16.5 fF of wiring on BL against the 15 fF budget (extraction by
`signoff extract signoff/column.toml`). Several word lines ran under Cc's bottom plate, and the cells'
ground line ran beside BL. The cell rows were moved down so that fewer word lines pass under Cc, and
the ground line was moved 0.95 um away from BL. BL then carried 14.52 fF, of which 3.74 fF is Magic's
second count of the metal4 over Cc.

## 10 Generator traps met while drawing

These cost drawing time and are recorded so that the next column does not meet them again.

- Magic's `rotate 90` turns clockwise.
- Each pfet from the kit's generator carries its own nwell inside its bounding box, 0.31 um past the
  diffusion on a side without a gate contact and 0.5 um on a side with one, so a device with one gate
  contact sits off-centre on the generator's origin.
- Devices with gate contacts on both ends short the poly of stacked neighbours at a 1.2 um pitch, so
  the cells are drawn with `botc 0`.
- Below L 0.26 um with nf above 1, the generator alternates the gate contacts and leaves the fingers'
  gates unjoined, so every device here is drawn with nf 1.
- Magic's capm.11 keeps a capacitor 1.34 um from unrelated metal3, which sets the 1.14 um gap
  between bottom plates of different nets. Cg units on one joined plate pass at 0.84 um.
- Magic wants 0.235 um from a poly contact to P diffusion, more than the 0.19 um to N diffusion.

## 11 Traps met in the reset test

These were met while writing the sequencer's Icarus reset test (`benches/seqreset.tcl`).

- Icarus 13.0 aborted while compiling ("failed assertion lv.len() == rv.len()" in eval_tree.cc) on
  a `case` over a string parameter whose labels differ in length. The clock mode of each case is
  now a bit and a logic parameter.
- A kit flop primitive given an initial value at time zero came out X, because its table has no
  row that keeps the state while the clock and reset pins resolve from X. For the 0 and 1 starts
  each flop is loaded through its own pins once the inputs have settled.
- Releasing those pins 0.2 ns after the loading edge turned the 1 start into X. A read flop's
  reset pin went back to reset_n while the reset synchroniser was still inside its 1 ns unit
  delay. The pins are released 1.5 ns after the edge.

## 12 Plot bench without a figure

The first read-cycle deck for the plots only wrote its table, and `signoff sim` answered
"no line 'name = number' was printed" for it. The deck now prints the height of the provisional 1 on
Q0 in the 0-read after a 0-read (`q0_pulse_v`), which the plot shows anyway.

## 13 Corner names set as subscripts

gnuplot's enhanced text mode set the "cold" of ss_cold as a subscript in the plot titles. The plot
script turns enhanced text off.

## 14 Runs left behind by the code-power script

The first cut of `scripts/power_code.tcl` opened the `signoff sim` pipe with its output redirected
to a file. Tcl refuses to read such a pipe only after it has started the command, so the run went on
without its parent. The next attempt was refused with "another run is using
build/power-code/test_code" and stopped at once, leaving its second run behind too. Both runs were
stopped by their process ids. The script now reads the output through the pipe and writes the log
itself, and it collects every run before it reads any figure, so that a failed run leaves no other
one behind.

## 15 Icarus traps met in the model

- `$isunknown` on a concatenation of wires returned 1 in Icarus 13.0 while every bit read 0 or 1, so
  the sequencer bench reported unknown outputs that were not there. The model and its benches test
  for X with a reduction XOR (`^bus === 1'bx`).
- Icarus has no associative arrays and `automatic` variables in an always block are refused, so the
  parameter file is read through a chain of name comparisons and the loop variables are module
  variables.
- The sequencer's flops reset on PD's rising edge. A testbench that starts with PD at 1 from time
  zero gives no edge, and every output stays unknown. The model's benches raise PD from unknown
  just after time zero, and the datasheet says so.

## 16 Model bitline load taken from its own answer

The first model took the bitline load from the 0-read's own develop time, so its develop time
was the column run's by construction and did not move with the cell's current. The load is now
measured apart, from the slope that a cell with its word line at 55% of VDDR gives and that cell's
current in a DC run. At 40% of VDDR the cell was weaker than the keeper and the bitline did not
fall, so the level was raised to 55%.

## 17 Reset release inside the removal window

The flops that reset_n clears are clocked by the same falling edge that releases reset_n from the
reset synchroniser. In the fast Liberty (ff, 1.95 V, -40 C) the synchroniser's clock-to-Q and wire
come to about 0.2 ns, while dfrtn_1 asks for 0.31 ns of removal time, so the release fell inside the
window by about 0.14 ns (a first trial of the stock flow, timed on its own extraction). The yosys
netlist that the benches simulated before had the same race, but nothing timed it. At the first
edge after the release, the read flop could take PG's synchronised value or not, one edge either
way. The stock flow's hold repair now puts a dlygate4sd3_1 on reset_n, and the removal check passes
with 0.32 ns to spare in the fast Liberty (seqflow bench at tt, on the flow's own extraction).

## 18 Stock-flow traps

These cost flow time and are recorded so that the next block does not meet them again.

- The tree builder's dummy load cells have an open output, and the final report's clock-tree picture
  then stops on GUI-0111 and waits forever. The tree is built with `-dont_use_dummy_load`.
- buffer_ports picks clkdlybuf4s15_1 as its port buffer when none is named, which put about 0.8 ns
  at ss on each port, PD's way to QV included. It was given buf_2 at first (see the next item).
- The flow removes synthesis buffers before it buffers the ports, and the kept buf_1 on SLEEP went
  with them. SLEEP became PD through the input and output buffers, two buf_2 in series, and QV
  became PD through the input buffer, the and2b and an output buffer: as many stages as Q's clamp,
  which undid the fix of the design review's finding on QV after the clamp. A hook before the
  floorplan (`flow/seq_keep.tcl`) now marks the four always-on gates don't-touch and the ports are
  left unbuffered, so QV is one and2b behind PD again. Repair then drives SLEEP's 0.1 pF through a
  clkbuf_16 after the kept buf_1.
- The kit's power grid needs a core at least about 29 um high for its met5 straps (PDN-0185), so the
  die is 50 x 50 um for 411 um2 of cells.
- ORFS's own 6_final.v leaves out the tap and fill cells, so the netlist for the benches is written
  again from the routed database.
- OpenSTA takes a port's output delay off a `set_max_delay` that ends at that port, so the bound on
  PD to QV and READY carries the host's setup on top.

## 19 Sequencer block bench read a 0 V output as not found

Once the routed sequencer drove A straight from its flops, without port buffers, the block bench
`benches/blocks/seq.sp` reported seven outputs "not found". Each measure starts at -1 and a value
below 0 was taken as the mark, but a flop's output at 0 V undershot to about -0.7 uV. The mark is
now any value below -0.5 V.

## 20 Power-down current of the hold buffer at ss_cold

The model's power-down current came out larger at ss_cold (0.0189 uA) than at ff_hot (0.0098 uA).
The sequencer's block run drew a steady 18.4 nA with PD high at ss_cold, with CLK running, held low
or held high. A one-cell run at ss_cold gave 18.0 nA for dlygate4sd3_1, the hold buffer that the
stock flow puts on reset_n, against 3.6 pA for a buf_1. Run without the sign-off's ngspice start-up
file, which sets `ng_nomodcheck`, ngspice stops on that cell's hvt PMOS at ss ("Dsub = -0.14 is
negative", "Pclm = -0.19 is not positive"), so the current is an artefact of a kit model bin. It is
far below the 2 uA limit, which binds at ff_hot, and no change was made. The datasheet names it
beside the model's figure.

## 21 Read that depended on its history

With the column drawn, a run of 0s built up a residual on X at ss_cold, because each 0-read's
pre-charge lifted the bitline by about 0.9 V during auto-zero and Cc carried 0.4 V of that onto X.
The CMOS sense inverter carried 0.155 uA at its trip point at ss_cold and 62 nA with VDDR at
1.539 V, against 4.7 uA at tt and 17 uA at ff_hot (one-device runs of the inverter with its
footer), so its loop had a time constant near 25 ns and removed a third of the lift in one low
half. In a column run with the timing block and the decoder (schematic, ss_cold, 1.62 V), X sat
70 mV to 92 mV above trip at every AZ fall of a run of 0s, against a step of 160 mV. Widening the
inverter cannot help, because its current at trip moves 270 times over the corners and the read
power at tt would follow it.

The inverter became an NMOS against a long PMOS load whose gate sits on a phase line, so its
current at trip moves only about 4 times over the corners (8 uA at ss_cold, 16 uA at tt). Every
disturbance that a read leaves on X lifts it, since the keeper and the pre-charge only source,
and the NMOS pulls X back from above with its full current. In the same run X then sat within
6 mV of trip at every AZ fall, first read and VDDR at 1.539 V included.

## 22 0-read slowed by the kick

With the new inverter, a 0-read first saw X lifted by the whole step before the cell pulled the
bitline, so the NMOS drove Y to VSS, and the load then took 1.3 ns to bring Y back up past trip
(column run with ideal phases, ss_cold, D at 1.85 ns after CLK). KICK is now set by WLEN, so in a
0-read the cell has begun to pull the bitline when the step lands and Y barely moves the wrong way.
D then fell at 1.18 ns in the same run. The step is taken 0.2 ns after KICK reaches 90%.

## 23 Weak data output against the latch

The data stage pulls D up only through its long load. At ff_hot, when LE opened on a 1 after a 0,
the latch node still held the 0 and shared its charge with D, which fell from 1.74 V to 0.71 V
and took about 0.4 ns to recover (column run, schematic). The latch now has an input inverter, so
D drives one small gate, and its output driver takes the latch node itself, which keeps the
stage count from LE to QL at one inverter.

## 24 Read power of the new inverter

The load draws its current whenever the NMOS conducts, through the auto-zero and the whole of a
1-read. The first cut read at 0.65 mW at tt (wake bench, schematic). A phase line, HOLD, which
follows LE, now turns both loads off once the latch has opened, and the same run gave 0.497 mW.

The faster read of the replica strobe shortened XML to 0.5 um, and the read power rose to 0.4755 mW
against the plan's 0.45 mW (wake bench at tt, column 0 extracted). XML went back to 0.65 um, which
carries 5.4 uA at ss_cold and 12 uA at tt at trip (DC runs of the inverter with its switch and
footer), and XDL to 1.95 um so that the data stage's threshold stays near trip (16 mV above it at
ss, 9 mV below at ff). The wake bench then gave 0.443 mW at tt, and the access bench 2.451 ns at
ss_cold, against 2.374 ns before (both with column 0 redrawn and extracted). The longer XDL reached
left of the column's well, which left a 40 nm slot and a notch in the N-well. The well now takes in
the strip between XDL and XTP's well, and XDN moved 0.35 um left to keep its diffusion clear of it.

## 25 Bitline lifted above the rail while idle

With RDEN low the footer is off and the load pulls Y, and through the closed auto-zero gate X, to
VDDR. Cc then lifts a bitline that a 1-read left at VDDR. In a column run with two cycles of RDEN
low after two 1-reads the bitline reached 1.96 V at ss_cold (1.62 V) and 2.54 V at ff_hot
(1.98 V). A first fix kept the gate open whenever RDEN was low, which left X floating at about
0.4 V after a wake at ss_cold, below trip, and the load took longer than the low half to lift it:
the first read after the wake decided on X 47 mV below trip with VDDR at 1.539 V, and the replica
fired its strobe at AZ's fall. The gate now stays open only after READY. Before the first read
of a wake it is closed, so X starts from VDDR, where the sense recovers fastest, and the
bitline, which starts from VSS then, stays below the rail. The same runs gave a bitline of at
most VDDR after READY.

## 26 Column configuration without the replica's cells

The mismatch deck now includes the replica column, whose cells and sense are not cells of the
column configuration, so every column_read run stopped on "unknown subckt agorom_cell_p". The
deck includes their files itself.

## 27 Traps met in the second drawing of column 0

- A via2 pad 0.28 um tall on a 0.26 um metal2 track stands 0.01 um out on each side, so the next
  0.26 um track needs a 0.42 um pitch, not 0.40 um (m2.2).
- A local-interconnect bar that joins a gate-contact pad at another height leaves a notch under
  0.17 um beside the pad, which Magic and KLayout both report as li.3. The bar is aligned with
  the pad or kept 0.35 um from it.
- The 0.235 um from a poly contact to P diffusion holds for another device's diffusion above the
  contact too, and the well spacing does not cover it, so XTP sits higher, clear of XDN's gate
  contact.
- `signoff extract` writes no netlist while a port has no label or LVS fails. Magic's flat netlist
  in `build/signoff/column.extract/cells/agorom_col0/flat.spice` still shows the wiring, which is
  how a missing DB link between the latch's two rows was found.

## 28 Pre-charge released with the word lines still high

PRE was released by WLEN's fall, and the word lines fall about 0.23 ns after WLEN at tt, so PRE
rose only 10 ps after the last word line had fallen (timing bench, `gap_min_ps` = 10 at tt), and a
programmed cell could fight the pre-charge. The timing block now holds PRE off until the replica
word line RWL has fallen, which the replica's decoder row drives with the same driver as the real
rows. PRE then rose 0.24 ns after the word lines at tt and 0.37 ns at ss_cold (timing bench,
schematic).

## 29 Word line behind KICK at ff_hot

KICK is set by WLEN, so the word line must rise first for the step to land on a bitline that a
programmed cell already pulls. At ff_hot the replica's word line rose only 84.5 ps before KICK and
96.1 ps at fs_hot, under the 100 ps that the crossings' `timing_order` row asks of every ordered
pair of edges. The word-line driver's PMOS went from 2 um to 4 um, and the timing bench then
printed `gap_min_ps` of 125.5 at tt, 178.1 at ss_cold, 106.0 at ff_hot and 112.0 at fs_hot
(schematic). The strobe came 0.10 ns earlier at tt and 0.20 ns earlier at ss_cold, as the replica's
cell turns on sooner.

## 30 Planted strobe fault that stopped the bench instead of failing the row

The planted fault `strobe_without_replica` opens the latch at CLK's rise. It was set to be caught
by `q_once`, which the access bench gives at the five corners. In the run of `.ci/run` at revision
baf7ef6 it was not caught: HOLD follows LE, so the sense loads went off as soon as the latch opened
and bits read wrong at tt, ss_cold, sf_cold and fs_hot, where the access bench stops with no
figure, and a run without a figure is no catch. At ff_hot the reads were right, and Q0 went to 104%
of VDD toward the wrong rail in a 0 after a 0. Each of its five access runs took 5 to 11 minutes on
one core, so the fault alone held that CI run to 44 minutes. The fault is now caught by
`function_tt`: the wake bench at tt counted 161 wrong bits (`signoff sim` on a patched copy). A
second fault of the new part, the replica's three extra load units drawn at Cc's size, gives a late
strobe without wrong reads, and `access_fast` catches it: 3.252 ns at ss_cold on a patched copy,
against 2.5 ns.

## 31 Code-power script stopped by a row of another corner

`make power-code POWER_CORNER=ff_hot` printed both codes' read power (0.681 mW and 0.720 mW) and
then exited with status 1. `signoff sim` judges every row of its bench at the corner that it runs,
so the own row `read_power_budget`, which the sign-off binds at tt only, was judged at ff_hot and
missed, and the script takes a failed `signoff sim` as a failed run. The figures stand; the exit
status at ff_hot is recorded in the datasheet, section 5.2, and the script is unchanged.
Since `read_power_budget` moved to the power bench (note 32), the wake bench at ff_hot carries no
row that ff_hot misses: `make power-code POWER_CORNER=ff_hot` with the circuits of revision 010021f
printed 0.615 mW for the test code and 0.677 mW with every cell programmed, and ended with status 0.

## 32 Read power of the worst code over the budget

The own row `read_power_budget` was judged on the wake bench, which reads the test code, and the
fifteen schematic columns carried a bitline wire of 3 fF from before column 0 was drawn, against
the 14.52 fF of BL and 14.08 fF of X that the drawn column carried. Every programmed cell that is
read discharges its bitline, so the code with every cell programmed draws the most. With every
cell programmed and the drawn column's wires on all sixteen columns, the macro drew 0.486 mW at tt
against the plan's 0.45 mW (wake bench, `signoff sim --schematic`), and 0.447 mW on the test code.
A debug copy of the wake deck at tt showed where the charge goes: about 215 uA flows through the
seventeen sense loads through the whole low half of CLK, for the auto-zero, and a programmed cell
takes its bitline from 1.25 V (1.67 V after a 1) to VSS within about 1 ns of the word line.

Attempts, each against the same runs:

1. The word line ended at the strobe (WLEN took LEB as a third input). The read power rose, to
   0.4454 mW on the test code and 0.4796 mW with every cell programmed against 0.440 mW and
   0.472 mW (`make power-code` at tt, column 0 extracted), and the access at ss_cold went from
   2.258 ns to 2.291 ns, because the cell has already taken its bitline to VSS when the strobe
   comes, at tt as at ss_cold. Reverted.
2. Longer loads, XML 1.0 um and XDL 3.0 um, scaled together so that the data stage's threshold
   stays near trip. Every cell programmed with drawn wires then drew 0.4417 mW, and the access
   at ss_cold was 2.331 ns (both schematic), but the loads did not fit the 8 um slice: XDL ran
   into XDN and XML past the slice's edge (Magic and KLayout DRC). High-Vt loads of the same
   size were ruled out by DC runs alone: they cut the current by 15% at tt and by 26% at ss_cold,
   where the access is judged, against 27% at both for the longer loads.
3. Longer load switches, XMLS 0.5 um and XDLS 0.8 um (DC runs of the sense and the data stage:
   9.1 uA at tt and 4.6 uA at ss_cold against 12.4 uA and 6.2 uA, the data stage's threshold 11
   mV below trip at ff_hot to 19 mV above at ss_cold). The switches stand on end under the FOOT
   track, so the first drawing put XDLS's LD via into it; the sense core now sits higher by the
   switches' extra length, 1.0 um, and the column is 39.40 um high. `signoff run
   signoff/column.toml` passed, with 14.07 fF on X and 14.52 fF on BL. The new power bench,
   every cell programmed with drawn wires on all sixteen columns, gave 0.447 mW at tt, and the
   access bench 2.348 ns at ss_cold (both schematic).

The fifteen schematic columns now carry the drawn column's wires (15 fF on BL and on X), and the
own row is judged on the power bench, which reads the code with every cell programmed. In the
sign-off run at revision 010021f (column 0 extracted where a bench holds it) the power bench gave
0.447 mW, the wake bench 0.408 mW on the test code, and the access bench 2.438 ns at ss_cold,
against 2.258 ns before; the residual at 1.539 V went from 7.07% to 7.74% and the decision margin
from 88.1% to 87.2%. With the replica's reset of note 34, the run of `.ci/run` on a clean clone of
revision ec92d97 gave 0.447 mW and 2.453 ns. The access time has 1.9% left against its own row,
and the read power 0.7% against its budget, so the two rows pull against each other through the
loads' current.

## 33 Model parameters stopped at a corner that the row does not bind

With the longer load switches the model bench at ss_cold put the model's access at 2.825 ns against
2.438 ns for the extracted column, 15.9%, over the 15% that the specification binds at tt only
(13.3% there); with the replica's reset of note 34 it was 2.830 ns against 2.453 ns, 15.4%. `signoff
sim` judges the model's row at every corner that it runs, so `make model-params`, which stopped at
the first run that did not pass, would have left the files of sf_cold and fs_hot from the old
circuits. The target now runs all five corners, copies every parameter file that the bench wrote and
exits with status 1 if any run did not pass. The five files were taken from runs of the same
command, one a corner, in the working tree of revision ec92d97. The model's error at ss_cold comes
from the timing bench's strobe, whose phase lines carry estimated loads (datasheet, section 7.3); it
stays recorded there.

## 34 Replica's strobe input slow to reset with the longer switches

With the data stage's switch at 0.8 um, the replica's RD came back up only 42.6 ps before the next
CLK rise at sf_cold (timing bench, `gap_rd_clk_fall_ps`, in the model bench's run at that corner),
against 575 ps at ss_cold. RD drives the strobe's first inverter, 3.5 um of gate against 1.5 um on a
column's D, and only the data stage's long load pulled it up: 7.3 ns after AZB fell. Had RD still
been low at the next CLK rise, the latches would have opened at once. The sign-off rows did not see
it, since no read went wrong. A minimum PMOS on AZB in the replica now restores RD during auto-zero,
while the data stage's footer is off: RD was back 0.49 ns after AZB fell and 6.85 ns before the next
CLK rise at sf_cold, and the smallest gap of the timing bench there was 167.9 ps (`tclsh
benches/blocksim.tcl benches/blocks/timing.sp sf_cold`). The timing bench ran only inside the model
bench and at the crossings, so no row of the sign-off saw the gap at sf_cold. Its bench and rows
(`timing_order`, at least 100 ps, `timing_idle` and `timing_measures`) now sit in
`benches/timing_rows.toml`, which both the sign-off and the crossings include, so the sign-off
judges them at its five corners.

## 35 Model bench without ROOT for a fixture's include

When the supplies and Q loads of the macro's and the core's benches moved into
`benches/host_loads.spice`, which `benches/access_fixture.spice` includes through `$ROOT`, the run
of `.ci/run` on a clean clone of revision 7410e04 ended SIGNOFF FAIL: the model bench's copy of the
access deck stopped at once ("Cannot read environmental variable ROOT"). `benches/model.tcl` put
the project's path in place of `$ROOT` in the deck's own lines only, and ran ngspice without ROOT,
which signoff sets for its own runs. It now sets ROOT for ngspice as signoff does.

## 36 Access time with every read-path block extracted

The access bench at ss_cold on revision 3986d0d, the first with the sixteen columns, the replica,
the decoder and the timing block all extracted, gave 3.145 ns against the 2.5 ns of `access_fast`
(2.453 ns when column 0 alone was drawn). The drawn phase lines and word lines carry more wire than
their estimates, and the drivers had been sized for the estimates: CLK to LE took 2.77 ns in the
timing bench. The attempts, and the floor that the front end sets, are in
doc/attempts/access_fast.md.

## 37 Replica row ahead of the word lines

The drawn replica row carried 2 fF to 6 fF against 34 fF to 42 fF on a data word line, so RWL rose
53 ps before the slowest word line and fell 75 ps before it (decoder bench at revision 3986d0d). A
replica that reads ahead of the array lends the strobe margin that the array does not have. The
replica row's driver is now a quarter-size copy of a data row's, with a dummy gate on its select
line, and RWL follows the slowest word line within 16 ps on both edges at every corner (decoder
bench, `skew_rwl_rise_ps` and `skew_rwl_fall_ps`, in `signoff run signoff/decoder.toml` at
revision 39cbc52). RD then fell 174 ps later at ss_cold.

## 38 Phase gaps at ff_hot and fs_hot with the drawn loads

With the timing block's phase lines on their extracted loads, PRE led RWL by only 87.4 ps at ff_hot
and 98.9 ps at fs_hot (timing bench, `timing_order` at least 100 ps), because PRE's pull-down had
been sized for the estimate. The PRE NMOS was doubled and the AZ and clock_high drivers sized for
their loads, which gave 122.8 ps and 138.7 ps (revision a6b8235). An earlier KICK was tried first
and slowed the 0-read, and dropping AZ's always-on pass gate moved the auto-zero, so both were
left out.

## 39 Generated device cells that shared a name

Magic's device generator gave two MOS devices of the timing block, whose parameters differed only
slightly, the same generated cell name, and the second took the first's geometry. The finger width
was set to 1.98 um, which gives the device a cell of its own.

## 40 Model bench without the column of every cell programmed

Once the timing bench took the drawn column with every cell programmed (`power_col0`), the model
bench, which runs the timing bench, had no layout key for it and no rule to build it, so the
parameter runs stopped. The model bench's cell list now names `power_col0`, and `make
model-params` builds the power columns first (revisions 4ea0cab and fe142dd). The same list still
named column 0 alone, so once the other fifteen columns were cells of their own the model bench's
access run stopped at every corner ("unknown subckt: ... agorom_col1"); the list now names all
sixteen.

At ss_cold the model bench's column run still stops: under the weak cell the bitline fell 50 mV
in 6.9 ns and never the 200 mV that `bl_weak_slope` takes before the run ends (model bench at
ss_cold in the working tree of revision ab0a645 with the list mended). The parameter file of
ss_cold in `rtl/params/` stays the one made at revision ec92d97, and `make model-params` fails at
that corner until the measurement is mended.

## 41 Read power with the drawn phase lines

With every read-path block drawn and extracted, the read power of the code with every cell
programmed rose from 0.447 mW (schematic) to 0.531 mW at tt (power bench at revision 3986d0d),
against the 0.45 mW of `read_power_budget`. The drawn phase lines take 63 uA of the 292 uA. The
split of the current and three attempts are in doc/attempts/read_power_budget.md. The row stays
open.

## 42 Longer data cells that did not narrow D's spread

The data cells were drawn 0.3 um long to cut their threshold mismatch, on the reading that the
cell set the spread of column 0's D. Over 40 samples at ss_cold D's sigma stayed at 45 ps (mc bench
at revisions c3e8d34 and 9db5c4d), so the sense sets it, and the cells went back to 0.15 um
(revision d54dfdc). The replica's larger read cell did narrow LE's spread, from 89 ps to 64 ps.

## 43 Notch at the replica's read-cell strap

With the replica's read cell widened to 1.26 um, its gate contact came within 0.36 um of the RWL
via, and the 0.14 um metal1 strap between the two pads left notches under 0.14 um (met1.2, Magic
and the kit's KLayout deck). The strap is drawn as wide as the pads.

## 44 Sequencer flow that stopped under a parallel make

`make -j3 array power-array layout seq`, in a tree whose `build/flow` an interrupted run had left,
stopped in ORFS with "No rule to make target .../2_1_floorplan.sdc". With `build/flow` removed,
`make seq` alone passed in 47 s. Which of the two caused it was not isolated; the sequencer is
built alone here, and `make check` runs without -j.

## 45 Replica fault that no longer applied

The planted fault `replica_load_oversized` edited the replica's schematic only. Once the replica
was drawn, its load was one plate in the layout script, and with the plate cut to 2 um its size
moves the strobe too little for any row to catch. The fault also reran the access bench at
ss_cold, the longest bench of the sign-off (design review, finding 32). It is replaced by
`replica_cell_on_wl15`, the read cell's gate taken from WL15 instead of RWL in both the schematic
and the layout, which the replica's own row `replica_read` catches in the column configuration's
replica bench at every corner.

## 46 Planted faults that no longer reached a bench

The run of `.ci/run` on a clean clone of revision 534c7fd ended SIGNOFF FAIL on three planted
faults. `decoder_rows_swapped` and `footer_on_read_phase` were not caught, and
`strobe_without_replica` no longer applied. All three patched the schematic of the decoder or the
timing block, which are drawn now, and every bench simulates their extraction, so a slip in the
schematic alone never reached a run. The decoder's swapped rows and the latch enable on clock_high
are now drawn in the layout as well, with `build = "make layout"`, and LVS still matches. The
swapped rows fail the read-1 hold at ff_hot (margin -479 mV, hold bench). The latch enable no
longer fails the wake bench at tt, which read the test code right with it, but LE then rose 12.3
ns before column 0's D in the mc bench at ss_cold (mean of 6 samples), so the fault now names
`strobe_mean_ss`. The footer slip would need a wire from read across the timing block to the
footer enable, and stays a listed miss in `signoff/pending`.

## 47 Later HOLD fall that widened the strobe's spread

Letting HOLD fall later saved 0.78 uA of read current (revision fac043d), but the same run of
revision 534c7fd gave `strobe_sigma_ss` 70.35 ps against 70 ps, where revision d54dfdc had
67.5 ps. With the loads off for longer, Y starts lower into the replica's next auto-zero, which
varies with mismatch. HOLD falls where it did before (revision 461c48b), and the mc bench at
ss_cold gave 67.5 ps again.

## 48 Decision margin at 1.539 V narrowed with the drawn timing

The mc bench at ss_cold with VDDR at 1.539 V, without mismatch, gave a decision margin of 83.0% and
a residual of 11.8% at revision 3986d0d, and 77.7% and 16.5% at revision c3e8d34, after the timing
block's drivers were sized for their extracted loads and RWL was made to track the word lines. The
own rows hold at least 75% and at most 25%, and the sign-off run of revision 3ec4db7 gave 77.1% and
17.0%. The same bench at revision 08bd7ee, with the timing block's new drivers and the old replica
row, gave 79.4% and 14.6% (`signoff sim signoff/agorom.toml mc --corner ss_cold --samples 0`), so
the drivers took about 3.6 points of the margin and the replica row's tracking, with the wider
word-line PMOS, about 1.7. Which edge moves the auto-zero was not isolated.
The margin of 2.1 points to the row is the least of the mc bench's rows and is recorded here; no
change was made for it.

## 49 A fault patch that no longer applied

Revision 4f8e9ed changed two lines of the column script (a data cell's size taken once) next to
the line that the `layout_wrong_bit` patch edits. The drawn slices did not change (the GDS XOR to
zero shapes), so `.ci/run` was not run again, but the patch's context no longer matched, signoff's
fault check stopped with "patch exited with 1", and CI of revision 02492dc failed on
`signoff run signoff/column.toml`. The patch now carries the new context, and
`signoff run signoff/column.toml` on a clean clone of 02492dc with it ended SIGNOFF PASS (faults 2 of
2). Any change to a file that a fault patch edits now gets a run of that configuration before it is
committed.

## 50 Decoder and timing block that did not join at their edge

The decoder and the timing block were drawn and signed off apart, and first placed together by the
macro script. Macro DRC then found the decoder's three VSS rails (metal1) 0.1 um above the timing
block's top VSS rail, and the decoder's WLEN came down on metal1 onto that same rail, so WLEN would
have been shorted to VSS. The timing block also left RWL and KICK on metal3 at places under the
decoder where it had nothing. The decoder now brings WLEN down on metal3 straight over the timing
block's WLEN output and stops its metal1 bus above the rail, and runs its VSS rails onto the shared
edge. The macro draws RWL on metal4 from the decoder's RWL (metal3) to the timing block's input, and
KICK on metal3 from the timing block's edge up to the replica's KICK track. The decoder's own
configuration still ends SIGNOFF PASS, and the macro's DRC and LVS pass. The decoder fault patch's
context moved with the WLEN label and was updated before the commit.

## 51 Device cells of one name in two blocks

Reading every block's GDS into one Magic run printed "cell already existed before reading GDS"
for about twenty device cells, and the first macro DRC found metal1 spacing faults inside the
timing block, which is clean alone. The kit's generators name a device cell by a hash that leaves
some parameters out, and four of them (two nfet_01v8 and two pfet_01v8) had one name with
different geometry in the slices and in the timing block, so the second read replaced the first.
The macro script now renames each block's device cells after the block as soon as it reads it.

## 52 A via2 row on the timing block's rail that signoff's LVS refused

The timing block's VDDR strap first dropped onto its middle rail through one cut of each via, about
32 Ohm. A row of via2 cuts over the rail, drawn as one wide contact, made netgen match but
signoff's LVS reported two devices, one in the timing block and one in column 6, that reached the
rest of their net only through the well. The cause was not isolated. Separate single-cut stacks
side by side do not show it, so the strap now drops through 22 via1 cuts in two rows that keep
clear of the rail's own contacts, four stacks of via2 and via3, and two via4 (about 5 Ohm).

## 53 Header strip that outgrew its slot

The header strip first came out 21.0 um tall with the MOS decap alone. A MIM layer over the rows
took it to 18.21 um and a second MIM layer, under a VDDR metal5 plate, to 16.26 um, with 8.3 pF of
MOS decap and 4.2 pF of MIM against 12.5 pF before. The lowest VDDR during reads in the header
bench at tt moved from 98.31% to 98.32%.

## 54 Macro over its area budget

The macro as drawn is 188.04 x 62.655 um, 11,782 um2, against the plan's 9,000 um2 (design review,
finding 23). The blocks alone take 9,897 um2: the header strip 2,211 um2 where the budget held about
1,900 um2 for the decap and the header, and the clamps, the decoder and the timing block 1,520 um2
between them. The wiring lane beside the sequencer, the 1 um gaps above and below the array, the
supply straps at the right-hand side and the empty corners take 1,885 um2. The budget binds no row,
and no change was made for it. Abutting the clamps and the header strip to the array, and folding
the lane's wires into the sequencer's own pin edge, would recover about 700 um2.

## 55 Margins that the drawn clamps and header took

With the header strip, the power-good cell and the clamps extracted in every bench (sign-off run of
revision 10b5187), the access time at ss_cold rose from 3.207 ns to 3.277 ns, now on a 1 after a 0,
because the drawn clamp's rise is 229 ps against 184 ps on its schematic (iso bench at ss_cold).
The strobe's sigma at ss_cold rose from 67.5 ps to 69.7 ps against the row's 70 ps, and the decision
margin at 1.539 V fell from 77.1% to 76.9% against 75%. All three rows of the strobe and the margin
still pass, with little room; which edge of the extracted header or clamp moved the strobe was not
isolated, and no change was made for it.

## 56 Slow 1 after a 0 that follows a long run of 1s

A run of the whole macro with every block extracted, reading the test code at ss_cold with each Q
on one sky130_fd_sc_hd__inv_1 input (outside the sign-off, its deck not kept), found three reads
slower than the stretch row's 4 ns. Q15 took 4.79 ns in row 11, Q1 4.71 ns in row 6 and Q3 4.39 ns
in row 12, each a 1 read after a single 0 that follows ten, five and six 1s. After three 1s the same
read took 3.73 ns, and every other read at most 3.38 ns. With four sky130_fd_sc_hd__inv_4 inputs and
30 fF on each output the three took 6.13 ns, 6.04 ns and 5.73 ns, within the 7 ns row, and every
word was right at CLK's fall at every corner. The sign-off's 3.277 ns is the access bench's, whose
history holds at most four 1s before a 0, and the mc bench holds two.

Over a long run of 1s the keeper lifts the bitline to VDDR, above the pre-charge level. The 0 that
follows pulls the bitline down from VDDR and Cc drags X far below trip. Pre-charge brings the
bitline back only to VDD minus a threshold, so only the sense stage's long PMOS load lifts X during
auto-zero, and at ss_cold the auto-zero starts about 5 ns after CLK falls, once WLEN, RWL, PRE and
KICK have returned. A read slice of the core at ss_cold (the header, the power-good cell, the timing
block, the decoder, the replica and columns 0 and 15, all extracted, with the trip taken after 400
ns of auto-zero as in the mc bench) showed it. A 1 after a 0 that followed two 1s started 8% of the
step below trip, with a decision margin of 99%, D staying high and 3.24 ns of access. With eight 1s
before the 0, X started 68% of the step below trip, the margin was 47%, D fell to about 0.02 V
before the data stage's load lifted it, and the access took 4.80 ns. Over 40 fixed-seed mismatch
samples of that read the worst margin was 35%. With the low half cut to 9 ns of the 20 ns period the
read took 7.40 ns with the heavier load, and with 8 ns the 1 was read as 0 in both columns.

No circuit was changed. The datasheet states the case, gives 3.277 ns as the worst of the access
bench's history and asks for CLK to stay low for at least 10 ns, and `signoff/pending` lists the
stretch access row and the residual and margin rows as missed after a long run of 1s.
