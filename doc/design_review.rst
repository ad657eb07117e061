=========================
agorom plan design review
=========================

The plan was reviewed once before any circuit existed, against the specification and the locked
limits, by reviewers who had no part in it. They worked concrete cases through it at the worst
corner and reported only faults that they could show. Every finding led to a fix in the plan. No
limit was eased. The table below gives each finding with the test or run that covers it.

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
     - QV and READY are gated by PD through one kit gate each, fewer stages than Q's clamp.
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
