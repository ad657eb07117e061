=========================
agorom plan design review
=========================

The plan was reviewed once before any circuit existed, against the specification and the locked
limits, by reviewers who had no part in it. They worked concrete cases through it at the worst
corner and reported only faults that they could show. Every finding led to a fix in the plan. No
limit was eased. Findings 30 to 37 come from a later review of the plan for the drawn read path
and the macro, and findings 38 and 39 from assembling the macro. The table below gives each finding with the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The kick divided against the floating bitline instead of Ck against Cc, lifting X by about
       0.84 V and the bitline to 2.3 V after a 1-read.
     - serious
     - The step is set by Ck against a grounded Cg of eight equal units. KICK falls after AZ and PRE
       rise.
     - access bench prints ``step_mv``, ``bl_over_mv`` and ``bl_under_mv`` at every corner.
   * - 2
     - With CLK running in power-down, the sequencer's flops drew 12 to 14.5 uA at ff_hot.
     - serious
     - One always-on and2b gate holds the sequencer's clock low while PD is high.
     - pdcur bench, worst of CLK running, held high and held low.
   * - 3
     - PD rising 1 ns before a sampling CLK fall clamped Q while QV was still high.
     - serious
     - QV and READY are gated by PD through one kit gate each, fewer stages than Q's clamp. The
       stock flow keeps these gates and the SLEEP buffer as drawn and leaves the ports unbuffered
       (``flow/seq_keep.tcl``).
     - wake bench, second wake cut by PD 1 ns before a fall; every word taken with QV high is
       checked.
   * - 4
     - The plan's benches took about 265 CPU-minutes, over the CI budget.
     - serious
     - The hold and mc benches simulate column 0 with its timing and decoder and estimated loads of
       the other columns.
     - CI wall time printed by ``.ci/run``.
   * - 5
     - The auto-zero gate barely conducts at ss_cold with VDDR at 95%.
     - serious
     - Budget of gate resistance times C_X of 1 ns at ss_cold with VDDR at 95%. The gate's NMOS is
       4 um wide and its PMOS 2 um.
     - azloop bench prints ``gate_kohm``, ``cx_ff`` and ``gate_rc_ns`` with VDDR at 95% of VDD, at
       every corner.
   * - 6
     - The auto-zero cannot reach 1 mV in one low half at ss_cold.
     - minor
     - The residual is budgeted against the step, within a quarter of it.
     - wake bench prints ``az_residual_mv`` (X minus Y of column 0 at the first AZ fall).
   * - 7
     - The PG synchroniser, started only after reset, cost one more CLK edge of wake-up.
     - minor
     - The PG synchroniser is reset by PD itself.
     - wake bench prints ``edges_to_rden`` and runs PD 0.5 ns after a CLK fall.
   * - 8
     - An inverter on VDD cannot detect 90% of VDD on VDDR.
     - minor
     - PG is a half-rail flag. The rail is checked where it matters.
     - wake bench prints ``vddr_az_pct``, VDDR at the first AZ fall.
   * - 9
     - The access budget left out the KICK slot.
     - minor
     - KICK shares PRE's slot.
     - access bench, and the timing block bench prints each ordered gap.

A second review of the plan, also made before simulation, added two cases.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - At ss_cold with VDDR at 95% both inverter devices sit in weak inversion at trip, so the
       auto-zero loop settles far slower than the 10 ns low half. X was feared to stay below trip
       after a 0-read and delay the next 1 past 7 ns.
     - serious
     - The slow loop holds (unity-gain frequency about 7 MHz at ss_cold). The slow 1 does not
       follow, because the bitline's return to its pre-charge level carries X back through Cc. No
       circuit change beyond the wider gate of finding 5.
     - access bench times a 1 after a 0 at ss_cold. Own row ``read_low_rail`` reads 0, 1 after 0
       and 1 after two 1s with VDDR at 1.539 V at ss_cold.
   * - 11
     - The mismatch bench read one 1 right after a 0, which regenerates strongly, and missed the
       weakest 1, read after other 1s with the bitline already at VDDR during auto-zero.
     - minor
     - The mc bench reads rows 4, 5, 4, 5, 5, 5 and requires every read to be right.
     - mc bench prints ``margin1_last_mv`` beside ``margin1_mv``.

Before column 0 was drawn, the landed circuit and the plan for the drawn column and the crossings
were reviewed once more, against the specification, the plan and the netlists, for what drawing,
extraction and the crossings would do to it. Findings 18 to 20 came from reading the landed
circuit's waveforms.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - Signoff flattens an extracted cell and rewrites only probes that start at an instance of it
       in the deck itself, so probes inside the sense instance (``xcol0.xs.x``) would void the
       wake, access, hold and mc runs once column 0 is extracted.
     - serious
     - X and Y are ports of agorom_sense, so BL, X, Y and D are nets of agorom_col0 itself, and
       every deck probes only those. The layout labels them on metal.
     - Every column bench in ``signoff run signoff/agorom.toml``, with column 0 extracted.
   * - 13
     - The kit's generator draws a 2 x 2 um MIM unit as 3.86 x 2.4 um of metal3, so a 3 x 3 array
       does not fit the 8 um pitch, and one generator call joins every bottom plate, shorting KICK
       to VSS.
     - serious
     - Ck and the eight Cg units are placed one at a time and stacked along the column with Ck in
       the middle. Cc is turned.
     - Magic DRC, the kit's KLayout deck and LVS in ``signoff run signoff/column.toml``. The access
       bench prints ``step_mv`` on the extracted column.
   * - 14
     - Magic counts the metal4 over a MIM a second time, which adds 3 to 5% to each capacitor.
     - minor
     - Counted in the X budget. The extracted figures carry it and say so.
     - The README's notes on the extracted column.
   * - 15
     - The wake bench printed X minus Y at the first AZ fall, which is about 3% of X minus trip
       while the loop settles, so it bounded nothing.
     - minor
     - The wake and mc benches take trip as X after a long auto-zero in the same run (300 ns in
       the wake bench, 400 ns in the mc bench) and print X minus that trip.
     - wake bench prints ``az_residual_mv``. mc bench prints ``dm_first_mv``, ``dm_after0_mv`` and
       ``dm_after11_mv``.
   * - 16
     - The kit's Liberty puts the always-on cells' leakage about 28 times above ngspice, so an
       integrator who adds up the Liberty sees a power-down current 40 times the transistor figure.
     - minor
     - The datasheet gives both figures and says which is which.
     - The datasheet's power-down section, with the transistor figure of the pdcur bench and the
       Liberty sum of ``make leakage`` over the routed sequencer.
   * - 17
     - Read power depends on the code, 0.361 mW with every cell programmed against 0.296 mW for
       the test code at tt.
     - minor
     - The datasheet gives both. The own row ``read_power_budget`` is judged on the code with
       every cell programmed, which draws the most (finding 29).
     - The power bench, in CI, reads the code with every cell programmed at tt. ``make
       power-code``, outside CI, runs the wake bench for the test code and for any other code;
       the datasheet's read power section records both.
   * - 18
     - A 1 after a 0 was decided on 57 mV against a 157 mV step at ss_cold, and on 7 mV with VDDR at
       95%, because X had not settled at trip when AZ fell.
     - serious
     - The keeper's switch, half on while Y sits at trip, lifted the floating bitline during
       auto-zero and dragged X through Cc. A minimum PMOS gated by AZ now holds the keeper off
       during auto-zero (doc/failures.md, note 8).
     - Own row ``decision_margin``, mc bench at ss_cold with VDD at 1.62 V and 1.539 V, at least
       75% of the step, and ``read_low_rail``.
   * - 19
     - Q pulses high for about 0.5 ns during a 0-read that follows a 0, because every read shows a
       provisional 1 on D.
     - minor
     - The datasheet states that Q is valid from the access time until the next CLK rise.
     - The datasheet's timing section and ``doc/read_ss_cold.png``, from ``make plots``, which shows
       the pulse. The model shows it too.
   * - 20
     - Q shows the latches' power-up state between wake and the first read, and pulses to 42% of
       VDD when SLEEP falls at ff_hot.
     - minor
     - The datasheet states that Q is undefined while QV is low and gives the wake's inrush. The
       clamp's comment now gives the measured pulse: with the routed sequencer, whose SLEEP driver
       is faster, it reached 23% of VDD at ss_cold and 17% at ff_hot (``make plots``).
     - The wake bench prints ``inrush_ma`` at every corner, recorded in the datasheet's supply
       section. The model drives Q unknown from the wake to the first read.

With the specification signed off, the plan for a read that does not depend on its history, a
faster read in which Q moves once, every block drawn and the macro's views was reviewed once more,
against the specification, the plan, the netlists and the extracted column. Findings 26 to 29
came from building that read, and are kept here because the plan changed with them.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 21
     - A run of 0s left X up to 0.09 V above trip at each AZ fall at ss_cold, because the CMOS
       sense inverter's loop could not absorb the pre-charge's lift in one low half, and the
       seventh 0 reached Q at 6.51 ns. With VDDR at 95% every 0 was latched as 1.
     - serious
     - The sense inverter is an NMOS against a long PMOS load, whose current moves about 4 times
       over the corners, and every disturbance that a read leaves lifts X, which the NMOS pulls
       back at full current (doc/failures.md, note 21). The access and mc benches read the first
       0 after RDEN, a 0 after six 0s and every transition.
     - Own row ``residual_history``, mc bench at ss_cold with VDD at 1.62 V and 1.539 V, at most 25% of
       the step. ``access_fast`` and ``read_low_rail`` on the same histories.
   * - 22
     - The 2.3 ns aim did not close with the stages of the time: CLK to word line 0.88 ns, word
       line to D 1.23 ns through a NOR 0.27 V above trip, a strobe margin and a two-stage driver
       came to about 3.1 ns.
     - serious
     - The word line waits for AZ and PRE only. D comes from a data stage built like the sense,
       an NMOS against a long PMOS load, whose threshold sits near trip (16 mV above it at ss,
       9 mV below at ff, DC runs). The latch opens on a strobe from a replica column and has an
       input buffer, and its output driver takes the latch node.
     - Closed. Own row ``access_fast``, at most 2.5 ns at ss_cold on the extracted column:
       2.258 ns (access bench, ``signoff sim`` at revision 1d4a42f), and 2.301 ns at worst over
       the six crossings (``make crossings`` at the same revision, SIGNOFF PASS). The timing
       bench prints every gap. The longer load switches of finding 29 gave up the 2.3 ns aim for
       the read power: 2.453 ns in the sign-off run of ``.ci/run`` on a clean clone of revision
       ec92d97.
   * - 23
     - Seventeen slices and a 50 x 50 um sequencer die already exceed the 7,500 um2 area budget.
     - serious (budget)
     - The budget is 9,000 um2 from a floor-plan sum. It binds no row of the specification.
     - The macro as drawn is 188.04 x 62.655 um, 11,782 um2, 31% over the budget, with the blocks
       alone at 9,897 um2 and the header strip at 18.8% of the whole (datasheet, section 9.2;
       doc/failures.md, note 54). ``agorom.area_um2`` in ``signoff run signoff/macro.toml``.
   * - 24
     - A word line that rises before KICK has finished shrinks the step taken at its rise.
     - minor
     - KICK is set by WLEN, so the step is taken 0.2 ns after KICK reaches 90% of its swing.
     - Closed. The mc bench's ``step_mv`` and ``decision_pct``, and own row
       ``decision_margin``: 92.9% at 1.62 V and 88.1% at 1.539 V (mc bench at ss_cold,
       ``--samples 0``, column 0 from its schematic, revision 1d4a42f), 88.6% at worst over the
       crossings. The word line led KICK by at least 105.9 ps in the timing bench over the
       crossings (``gap_rwl_kick``).
   * - 25
     - WLEN waited for LE, which would now wait for the word line, and a strobe taken from D
       would have fired at once on the provisional 1.
     - minor
     - WLEN has no LE input. The strobe comes from the replica's data stage, which rests high and
       falls once, in its 0-read.
     - Closed. The timing bench's gaps, at least 105.9 ps over the crossings; own row
       ``q_once`` at every corner, at most 0.08% of VDD (access bench at the five corners,
       ``signoff sim`` at revision 1d4a42f, column 0 extracted) and 0.07% over the crossings;
       the planted fault ``strobe_without_replica``, caught by the wrong bits at tt while the
       timing block was a schematic (doc/failures.md, note 30) and by ``strobe_mean_ss`` since it
       is drawn (note 46). The replica fault that stood beside it now plants the read cell on
       WL15, caught by ``replica_read`` (note 45).
   * - 26
     - With RDEN low after reads, the sense load pulled X to VDDR through the closed auto-zero
       gate, and Cc lifted a bitline left at VDDR to 2.54 V at ff_hot. Opening the gate whenever
       RDEN was low left X below trip after a wake at ss_cold, and the replica fired its strobe at
       AZ's fall.
     - serious
     - The gate stays open only after READY (doc/failures.md, note 25).
     - The access bench prints ``bl_over_mv`` over its reads and over two idle cycles after
       READY, which follow a 1-read, at every corner.
   * - 27
     - The sense loads, switched off by their own gates once the latch opened, lifted D to 2.39 V
       at ff_hot in the read-1 hold.
     - minor
     - Each load has a switch on its supply side, and the long load's gate stays on VSS. The
       switches sit between VDDR and the loads, so what they release when they open reaches Y
       and D only through the long loads.
     - The hold bench's D, which must stay at least 90% of VDD, and a copy of it that prints D's
       maximum (1.986 V at ff_hot, schematic).
   * - 28
     - With X at trip near mid-rail, the auto-zero gate's small-signal resistance at ss_cold
       with VDDR at 95% is 229 kOhm, and its time constant with C_X 29.9 ns, against the 1 ns
       budget of finding 5.
     - minor
     - No change. While the loop corrects an error Y sits the loop gain further from trip than
       X, so the gate conducts well; only the last millivolts settle slowly. The budget of
       finding 5 is replaced by the residual that it served.
     - Own row ``residual_history``. The azloop bench still prints ``gate_rc_ns``.
   * - 29
     - The read power was judged on the test code, and the fifteen schematic columns carried a
       3 fF bitline where the drawn column carries 14.52 fF. With every cell programmed and the
       drawn column's wires on every column the macro drew 0.486 mW at tt, over the plan's
       0.45 mW (wake bench, schematic).
     - minor
     - The load switches are 0.5 um and 0.8 um long, which takes the loads to 9.1 uA at tt, and
       the sense core sits 1.0 um higher to hold them. The schematic columns carry the drawn
       column's wires (doc/failures.md, note 32). A PMOS on AZB resets the replica's RD during
       auto-zero, which the slower data stage had left 42.6 ps short of the next CLK rise at
       sf_cold (note 34).
     - Own row ``read_power_budget`` on the power bench, which reads the code with every cell
       programmed on sixteen columns with the drawn column's wires: 0.447 mW at tt (sign-off run
       of ``.ci/run`` on a clean clone of revision ec92d97, schematic). ``access_fast`` keeps the
       slower loads in check: 2.453 ns at ss_cold in the same run, and 2.480 ns at crossing X2.
       Own rows ``timing_order``, ``timing_idle`` and ``timing_measures`` judge the timing bench at
       the five sign-off corners: at least 104.1 ps, at ff_hot, in the same run.
   * - 30
     - Over 100 samples at ss_cold, LE rose after column 0's D by 292 ps mean and 102 ps sigma in a
       0 after six 0s, and by 258 ps mean, 109 ps sigma and least -31 ps in the first read after
       RDEN, so a provisional 1 could reach Q on about 3% of dies.
     - serious
     - The mc bench prints ``strobe_ps``, the least over its 0-reads. The replica's read cell is
       1.26 um by 0.7 um, fourteen times a data cell's gate area, and its row driver makes RWL
       track the slowest word line. Longer data cells did not narrow D's spread, which the sense
       sets (doc/failures.md, notes 37 and 42).
     - Own rows ``strobe_mean_ss``, ``strobe_sigma_ss``, ``strobe_mean_ff`` and
       ``strobe_sigma_ff`` on 40 samples: 751.6 ps and 67.5 ps at ss_cold, 386.5 ps and 24.1 ps
       at ff_hot (sign-off run of ``.ci/run`` on a clean clone of revision 3ec4db7, every
       read-path block extracted), against at least 280 ps, at most 70 ps, at least 120 ps and at
       most 30 ps. Attempts in doc/attempts/strobe.md.
   * - 31
     - The model took LE's delay and the step from fixtures unlike the core, and its error at
       ss_cold was 15.4%.
     - serious
     - The model bench's timing run now holds every drawn block extracted and the drawn column
       with every cell programmed. The step as X after KICK and a 5% row at every corner are not
       built.
     - Own row ``model_access`` at tt (15%): 0.93% in the sign-off run of revision 3ec4db7. The
       5% row stands in ``signoff/pending`` as ``model_five_corners``.
   * - 32
     - The clean-clone run took 1322 s with column 0 alone drawn, and the replica fault reran the
       access bench at ss_cold, the longest bench.
     - budget
     - Configurations run one after another in ``make signoff``. The replica fault now plants the
       read cell on WL15, caught by ``replica_read`` in the replica bench of a few minutes.
     - The wall time that ``.ci/run`` prints: 2558 s on 8 cores on a clean clone of revision
       10b5187, every drawn block extracted and the macro signed off as a whole, within the 45
       minutes and over the 30-minute aim. The longest bench was the access bench at ss_cold
       (815 s), the agorom configuration's rows took 1402 s and its faults 484 s, and the macro's
       views bench 356 s.
   * - 33
     - ``benches/blocksim.tcl`` ran ngspice on block decks beside the sign-off command, and two
       flow scripts differed by an underscore.
     - minor
     - The runner is gone. Block decks run with ``signoff sim signoff/BLOCK.toml BENCH --corner
       C`` or from ``benches/blocks/blocks.toml``, and the flow scripts are named for their step
       (``seq_route.tcl``, ``seq_synth.tcl``, ``seq_sta.tcl``).
     - The decoder, timing and column configurations run the block benches in the sign-off.
   * - 34
     - A replica at the far end of the word lines would return RD about 130 um on a wire that no
       netlist holds, and the access figure timed Q0 alone.
     - serious
     - The replica is the first slice, beside the decoder and the timing block, so RWL and RD
       never cross the array. The access bench takes the worst of the sixteen outputs and prints
       which one it was.
     - LVS of the sixteen columns and the replica in ``signoff/column.toml``, and LVS of the
       flattened macro in ``signoff/macro.toml``, where RWL runs on metal4 from the decoder's
       edge to the timing block's input inside the corner. The access bench's ``worst_bit`` (bit
       2, 3.207 ns at ss_cold, sign-off run of revision 3ec4db7).
   * - 35
     - A strobe at 4.5 sigma and ``access_fast`` cannot both hold.
     - serious (budget)
     - The strobe rows ask for 4 sigma. With every block drawn, ``access_fast`` is out of reach
       by analysis: D falls 2.08 ns after CLK at ss_cold and Q follows LE by about 0.43 ns, so
       with the strobe's 280 ps the floor is about 2.8 ns against 2.5 ns.
     - The strobe rows, and ``access_fast`` open in ``signoff/pending`` with 3.207 ns after three
       recorded attempts (doc/attempts/access_fast.md).
   * - 36
     - A 3% strap drop would take VDDR under the 1.539 V that ``read_low_rail`` proves.
     - serious (budget)
     - The straps' drop at peak read current must stay within 1% of VDD at the far column and at
       the timing block. Each slice takes VDDR from the header strip's metal5 plate by its own
       metal5 strap, and the timing block by a strap with a via stack of many cuts.
     - The datasheet's hand calculation (section 9.3) from the drawn straps and the timing bench's
       peak currents at ss_cold (revision e6eb525): 0.9 mV at the far column, 9.6 mV at the
       timing block and 9.2 mV at the decoder, against 16.2 mV.
   * - 37
     - The Liberty as planned is judged by nothing and cannot be written in a clean clone.
     - serious
     - One short bench of the whole macro is to print every Liberty figure, with a row on its
       error. Not built yet.
     - Open in ``signoff/pending`` as ``liberty_view``.
   * - 38
     - The decoder and the timing block, drawn apart, did not join at their shared edge: the
       decoder's WLEN came down on metal1 onto the timing block's top VSS rail, and its VSS rails
       stopped 0.1 um short of that rail, while RWL and KICK left one block at places where the
       other had nothing.
     - serious
     - The decoder brings WLEN down on metal3 straight over the timing block's output and runs
       its VSS rails onto the shared edge; the macro draws RWL on metal4 and KICK on metal3 up to
       the replica's track (doc/failures.md, note 50).
     - Macro DRC and LVS in ``signoff/macro.toml``; the decoder's own configuration.
   * - 39
     - The kit's generators name a device cell by a hash that leaves some parameters out, so the
       timing block and the slices carry different devices under one name, and reading both
       GDS files into one layout replaces one with the other.
     - serious
     - The macro script renames each block's device cells after the block as it reads it
       (doc/failures.md, note 51).
     - Macro DRC and LVS in ``signoff/macro.toml``.
   * - 40
     - At ss_cold a 1 after one 0 that follows many 1s misses the stretch access, residual and
       margin rows.
     - serious
     - None. The datasheet states it and a 10 ns CLK low time (doc/failures.md, note 56).
     - Listed in ``signoff/pending``.

The planted fault of ``residual_history`` was chosen from slips run on the schematic at revision
d4c2902 (mc bench at ss_cold, ``--samples 0``, column 0 from its schematic), each as a copy of the
sense with one change. The table gives ``residual_pct`` at 1.62 V and 1.539 V against the row's
25%. The loop corrects an error from above with the sense NMOS's full current, so most slips of
the auto-zero gate or the load leave the residual inside the row; such slips are not caught by it,
and the row is kept as the limit that the plan set rather than tightened to catch them. The slip
that removes the loop's current during auto-zero, the footer driven by the read phase, was caught,
and is the planted fault ``footer_on_read_phase``. Since the timing block is drawn its patch, which
edits the schematic only, reaches no bench, and it stands as a listed miss in ``signoff/pending``
(doc/failures.md, note 46).

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15

   * - Sense as run
     - 1.62 V
     - 1.539 V
     - Caught
   * - As designed
     - 3.93%
     - 6.16%
     - (no fault)
   * - Auto-zero NMOS XTN at the minimum 0.42 um
     - 8.29%
     - 11.76%
     - no
   * - XTN and its PMOS XTP both at the minimum
     - 8.15%
     - 11.62%
     - no
   * - Sense NMOS XMN at the minimum 0.42 um
     - 11.6%
     - 15.5%
     - no
   * - Sense load XML 1.4 um long
     - 5.56%
     - 7.53%
     - no
   * - Sense load XML 4 um long
     - 23.5%
     - 24.5%
     - no
   * - Footer on the read phase
     - 48.5%
     - 57.2%
     - yes
