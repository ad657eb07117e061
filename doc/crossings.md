# agorom crossings

## 1 Crossings

The five sign-off corners (tt, ss_cold, ff_hot, sf_cold and fs_hot) pair slow devices with the low
supply and the cold end, and fast devices with the high supply and the hot end. The crossings below
are the combinations of the specification's ranges that those corners leave out. Each one is a
corner of `benches/crossings.toml`, which is kept outside `signoff/` because CI runs every
configuration there.

| Crossing | Corner              | Process | VDD    | Temperature | Passives | Case                                                   |
|----------|---------------------|---------|--------|-------------|----------|--------------------------------------------------------|
| X1       | x1_ss_hv_cold       | ss      | 1.98 V | -40 C       | high     | slow and cold at the high supply                       |
| X2       | x2_ss_hot           | ss      | 1.62 V | 85 C        | high     | slow and hot                                           |
| X3       | x3_ff_lv_hot        | ff      | 1.62 V | 85 C        | low      | fast and hot at the low supply                         |
| X4       | x4_fs_lv_hot        | fs      | 1.62 V | 85 C        | typical  | leaky cells against a weak keeper at the low supply    |
| X5       | x5_ss_cold_low_rc   | ss      | 1.62 V | -40 C       | low      | small capacitors against slow devices                  |
| X6       | x6_ff_hot_high_rc   | ff      | 1.98 V | 85 C        | high     | large capacitors against fast devices                  |

## 2 Benches and rows

The shortest bench of each block runs once at each crossing. The block decks under `benches/blocks/`
run as they are, and the column is covered by the hold, mc and azloop benches and by the core's
access bench. The sixteen columns, the replica, the decoder and the timing block are drawn, and
every bench that holds one of them simulates its Magic extraction; the header, the detector, the
clamps and the routed sequencer are simulated from their netlists, the first three with estimated
wire loads. The mc bench runs its nominal sample only, on its own history: the first read after
RDEN as a 0, a run of 0s and every transition. The access bench reads bit 0 from the first read
after RDEN, through a run of six 0s and every transition, and times all sixteen outputs. Each row
judges a figure that its bench already prints, against a limit of the specification or a block
budget.

| Bench   | Holds                         | Rows                                                                                   |
|---------|-------------------------------|----------------------------------------------------------------------------------------|
| timing  | agorom_timing, agorom_decoder, agorom_replica, power_col0 | timing_order (gap_min_ps at least 100 ps), timing_idle, timing_measures |
| decoder | agorom_decoder                | decoder_one_hot, decoder_delay (t_wlen_wl_ps at most 600 ps), decoder_measures         |
| header  | agorom_header, agorom_pgood   | header_wake and header_pgood (at most 30 ns), header_rail (at least 95%), header_measures |
| iso     | agorom_iso                    | iso_measures                                                                           |
| seq     | agorom_seq, routed            | seq_function, seq_wake_edges (at most 4), seq_pd_current (at most 0.5 uA), seq_measures |
| access  | agorom_core                   | access (at most 7 ns, stretch 4 ns), q_once (at most 10%), access_step (100 mV to 250 mV), access_bitline_high and access_bitline_low (at most 200 mV) |
| hold    | agorom_col0                   | read1_hold                                                                             |
| mc      | agorom_col0                   | column_reads, decision_margin (at least 75%), column_step (100 mV to 250 mV), residual (at most 25%) |
| azloop  | agorom_col0                   | autozero_stability (at least 45 deg)                                                   |

The sequencer's i_pd_ua comes from the ngspice models of the kit cells. The wake and pdcur benches
of the whole macro, the mismatch samples and the mc bench with VDDR at 95% of VDD are not run at the
crossings.

## 3 Running the crossings

`make crossings` runs `signoff run benches/crossings.toml`, which runs every bench at every
crossing and writes its report to `build/signoff/crossings/`: `report.json` with the verdict,
`spec/table.md` with each row's worst figure and `spec/values.csv` with every figure at every
crossing. The timing bench and its rows come from `benches/timing_rows.toml`, which
`signoff/timing.toml` includes too. In the run below the benches took 590 s on 8 cores, with nothing else running.

## 4 Results

The run of `make crossings` in the working tree of revision 5c85688, with every read-path block
drawn and extracted, ended SIGNOFF PASS: every row was met at every crossing, and no run failed.
Its table, `build/signoff/crossings/spec/table.md`, is copied below as signoff wrote it. "Met on
the schematic" means that a bench also held a block that is not drawn (the header, the detector,
the clamps or a kit buffer). The access row's text predates the access bench's timing of every
output; its figure is the worst of the sixteen. Where the access and residual rows say "worst
history", they mean the access bench's and the mc bench's own histories, which hold at most
four 1s before a 0 (datasheet, section 3.2).

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Smallest gap between ordered phase edges of both orders | at least 100 | 123.72 | ps | x6_ff_hot_high_rc | 123.72 | 285.8 | met |
| Phases at their idle levels with RDEN low | at least 1 | 1 |  | x1_ss_hv_cold | 1 | 1 | met |
| Timing bench, failed measurements | at most 0 | 0 |  | x1_ss_hv_cold | 0 | 0 | met |
| Word lines, selected one at full swing in its cycle, every other one quiet | at most 0 | 0 |  | x1_ss_hv_cold | 0 | 0 | met on the schematic |
| WLEN rise to word-line rise, worst address (access budget of decoder and word line) | at most 600 | 214.1 | ps | x5_ss_cold_low_rc | 120.9 | 214.1 | met on the schematic |
| Decoder bench, failed measurements | at most 0 | 0 |  | x1_ss_hv_cold | 0 | 0 | met on the schematic |
| SLEEP fall to VDDR at 95% of VDD (wake budget of VDDR and PG) | at most 30 | 4.4435 | ns | x5_ss_cold_low_rc | 2.6412 | 4.4435 | met on the schematic |
| SLEEP fall to PG rise (wake budget of VDDR and PG) | at most 30 | 4.8398 | ns | x2_ss_hot | 2.7605 | 4.8398 | met on the schematic |
| Lowest VDDR during reads, share of VDD (rail budget) | at least 95 | 97.844 | % | x2_ss_hot | 97.844 | 98.645 | met on the schematic |
| Header bench, failed measurements | at most 0 | 0 |  | x1_ss_hv_cold | 0 | 0 | met on the schematic |
| Output clamp bench, failed measurements | at most 0 | 0 |  | x1_ss_hv_cold | 0 | 0 | met on the schematic |
| Sequencer rows, QV and READY sampled before each CLK fall, wrong samples | at most 0 | 0 |  | x1_ss_hv_cold | 0 | 0 | met on the schematic |
| CLK falls from PD fall to RDEN rise (wake budget, RDEN at the fourth) | at most 4 | 3 |  | x1_ss_hv_cold | 3 | 3 | met on the schematic |
| Sequencer and clock gate current in power-down with CLK running (ngspice models, PD budget) | at most 0.5 | 0.47937 | uA | x1_ss_hv_cold | 0.0036526 | 0.47937 | met on the schematic |
| Sequencer bench, failed measurements | at most 0 | 0 |  | x1_ss_hv_cold | 0 | 0 | met on the schematic |
| Access time, CLK rise to Q0 within 10% of its final value, worst transition and history | at most 7 | 3.052 | ns | x5_ss_cold_low_rc | 1.497 | 3.052 | met on the schematic |
| Access time, stretch | at most 4 | 3.052 | ns | x5_ss_cold_low_rc | 1.497 | 3.052 | met on the schematic (stretch) |
| Q toward the wrong rail while a bit keeps its value, share of VDD | at most 10 | 0.08 | % | x3_ff_lv_hot | 0.05 | 0.08 | met on the schematic |
| Kick step on X at the 1-read of row 5 (step budget) | at least 100, at most 250 | 139.86 | mV | x5_ss_cold_low_rc | 139.86 | 186.73 | met on the schematic |
| Bitline peak above VDDR over the run (bitline budget) | at most 200 | -89.227 | mV | x6_ff_hot_high_rc | -248.22 | -89.227 | met on the schematic |
| Bitline dip below VSS over the run (bitline budget) | at most 200 | 9.7001 | mV | x6_ff_hot_high_rc | 8.0623 | 9.7001 | met on the schematic |
| Read-1 hold, fifteen programmed cells off on the bitline and CLK held high 30 ns | at least 1 | 1 |  | x1_ss_hv_cold | 1 | 1 | met on the schematic |
| Column 0 reads its 0s and 1s, nominal sample | at least 1 | 1 |  | x1_ss_hv_cold | 1 | 1 | met on the schematic |
| Decision margin, worst of a 1 after seven 0s, a 1 after a 1, a 1 after a 0 and a 1 after two 1s, share of the step | at least 75 | 86.738 | % | x3_ff_lv_hot | 86.738 | 94.193 | met on the schematic |
| Kick step on X after the long auto-zero (step budget) | at least 100, at most 250 | 133.24 | mV | x3_ff_lv_hot | 133.24 | 173.19 | met on the schematic |
| Phase margin of the auto-zero loop | at least 45 | 87.506 | deg | x5_ss_cold_low_rc | 87.506 | 93.05 | met on the schematic |
| X minus the settled trip at every AZ fall over the worst history, share of the step | at most 25 | 11.27 | % | x3_ff_lv_hot | 5.9628 | 11.27 | met on the schematic |

## 5 Figures at each crossing

The figures below are copied from the same run's `build/signoff/crossings/spec/values.csv`, to four
significant digits. A negative bitline peak above VDDR means that the bitline stayed below the rail.

| Row | Unit | X1 | X2 | X3 | X4 | X5 | X6 |
|---|---|---|---|---|---|---|---|
| timing_order | ps | 177.6 | 276.1 | 193.6 | 231.9 | 285.8 | 123.7 |
| timing_idle |  | 1 | 1 | 1 | 1 | 1 | 1 |
| timing_measures |  | 0 | 0 | 0 | 0 | 0 | 0 |
| decoder_one_hot |  | 0 | 0 | 0 | 0 | 0 | 0 |
| decoder_delay | ps | 147.7 | 213.3 | 160.5 | 189.2 | 214.1 | 120.9 |
| decoder_measures |  | 0 | 0 | 0 | 0 | 0 | 0 |
| header_wake | ns | 2.902 | 4.443 | 3.532 | 3.89 | 4.444 | 2.641 |
| header_pgood | ns | 3.049 | 4.84 | 3.742 | 4.185 | 4.757 | 2.76 |
| header_rail | % | 98.65 | 97.84 | 98.01 | 98.02 | 97.86 | 98.62 |
| header_measures |  | 0 | 0 | 0 | 0 | 0 | 0 |
| iso_measures |  | 0 | 0 | 0 | 0 | 0 | 0 |
| seq_function |  | 0 | 0 | 0 | 0 | 0 | 0 |
| seq_wake_edges |  | 3 | 3 | 3 | 3 | 3 | 3 |
| seq_pd_current | uA | 0.4794 | 0.3903 | 0.006174 | 0.003653 | 0.01874 | 0.009246 |
| seq_measures |  | 0 | 0 | 0 | 0 | 0 | 0 |
| access | ns | 1.773 | 3.046 | 2.102 | 2.456 | 3.052 | 1.497 |
| access_stretch | ns | 1.773 | 3.046 | 2.102 | 2.456 | 3.052 | 1.497 |
| q_once | % | 0.07 | 0.06 | 0.08 | 0.06 | 0.05 | 0.08 |
| access_step | mV | 186.7 | 152.2 | 140 | 146 | 139.9 | 181 |
| access_bitline_high | mV | -120.1 | -248.2 | -121.7 | -183.1 | -220.5 | -89.23 |
| access_bitline_low | mV | 9.634 | 8.062 | 9.405 | 8.31 | 9.509 | 9.7 |
| read1_hold |  | 1 | 1 | 1 | 1 | 1 | 1 |
| column_reads |  | 1 | 1 | 1 | 1 | 1 | 1 |
| decision_margin | % | 91.18 | 94.19 | 86.74 | 93.98 | 88.99 | 87.72 |
| column_step | mV | 173 | 146 | 133.2 | 138.1 | 134.2 | 173.2 |
| autozero_stability | deg | 92.55 | 91.83 | 92.76 | 91.19 | 87.51 | 93.05 |
| residual | % | 7.657 | 7.839 | 11.27 | 5.963 | 7.36 | 11.24 |

## 6 Least margins

The rows with the least room at the crossings in that run are listed below.

| Figure                 | Limit            | Worst      | Crossing |
|------------------------|------------------|------------|----------|
| seq.i_pd_ua            | at most 0.5 uA   | 0.479 uA   | X1       |
| timing.gap_min_ps      | at least 100 ps  | 123.7 ps   | X6       |
| mc.residual_pct        | at most 25%      | 11.27%     | X3       |
| mc.decision_pct        | at least 75%     | 86.7%      | X3       |
| access.t_access_ns     | at most 7 ns (stretch 4 ns) | 3.052 ns | X5 |

The sequencer's power-down current is the figure closest to its budget, at the slow corner with
the high supply (0.479 uA at X1, 0.390 uA at X2), against 0.009 uA at X6, where leakage should be
highest. It is one cell. One-cell operating-point runs at the crossings' conditions, with the
run folder's cell netlist and the sign-off's ngspice settings (`ngbehavior=hsa` and
`ng_nomodcheck`), gave 478 nA at X1, 389 nA at X2 and 18.0 nA at X5 for dlygate4sd3_1, the hold
buffer that the stock flow puts on the sequencer's reset, with its input low or high, against
0.008 nA for a buf_1. Without `ngbehavior=hsa` the same cell drew 0.013 nA at X1, and without
`ng_nomodcheck` ngspice stops on its hvt PMOS at ss ("Dsub = -0.14 is negative", "Pclm = -0.19 is
not positive"). The current is therefore an artefact of a kit model bin, as in the failure notes'
section on the model's power-down current; those one-cell decks ran in a scratch folder outside
the project, at revision ec92d97, and were not run again. The row is met, and the specification
binds the power-down current at ff_hot.

The smallest gap between ordered phase edges is 123.7 ps at X6, the fast process with large
passives, where AZB's rise leads PRE's fall (`gap_azb_pre_ps` in that run's timing log). The residual is largest at X3 and X6, the fast process at 85 C, about 11% of the step
against 25% allowed. The access is slowest at X5 and X2, 3.052 ns and 3.046 ns, under the 3.207 ns
of the ss_cold sign-off corner, so the own row `access_fast`, open at ss_cold, is no worse at any
crossing.
