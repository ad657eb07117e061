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

The shortest bench of each block runs once at each crossing. The block decks under
`benches/blocks/` run under `signoff sim` as they are, and the column is covered by the hold, mc
and azloop benches and by the core's access bench. The mc bench runs its nominal sample only. The
rows below judge figures that the benches already print, against a limit of the specification or a
block budget.

| Bench   | Holds                        | Rows                                                                                      |
|---------|------------------------------|-------------------------------------------------------------------------------------------|
| timing  | agorom_timing, agorom_decoder | gap_min_ps at least 100 ps, rden_low_ok at least 1, meas_failures at most 0              |
| decoder | agorom_decoder               | wl_errors at most 0, t_wlen_wl_ps at most 600 ps, meas_failures at most 0                 |
| header  | agorom_header, agorom_pgood  | t_vddr95_ns and t_pg_ns at most 30 ns, vddr_min_read_pct at least 95%, failures at most 0 |
| iso     | agorom_iso                   | failures at most 0                                                                        |
| seq     | agorom_seq                   | seq_errors at most 0, edges at most 4, i_pd_ua at most 0.5 uA, failed_measurements at most 0 |
| access  | agorom_core                  | t_access_ns at most 7 ns (stretch 4 ns), step_mv 100 mV to 250 mV, bl_over_mv and bl_under_mv at most 200 mV |
| hold    | agorom_col0                  | hold_ok at least 1                                                                        |
| mc      | agorom_col0                  | reads_ok at least 1, decision_pct at least 75%, step_mv 100 mV to 250 mV                  |
| azloop  | agorom_col0                  | phase_margin_deg at least 45 deg, gate_rc_ns at most 1 ns                                 |

The sequencer's i_pd_ua comes from the ngspice models of the kit cells, which leak far less than the
kit's Liberty tables. The wake and pdcur benches of the whole macro, the mismatch samples and the
mc bench with VDDR at 95% of VDD are not run at the crossings.

## 3 Running the crossings

`make crossings` runs `scripts/crossings.tcl`, which runs every bench at every crossing, two runs at
a time on one core each, and takes about 9 minutes. Each run is one command of the form below, with
its own folder under `build/crossings/`.

    signoff sim benches/crossings.toml BENCH --corner CROSSING --samples 0 -j 1 --out build/crossings/BENCH/CROSSING

The script collects the rows that each run printed and writes `build/crossings/results.md`, with the
command of every run. A run that fails, prints no figure or leaves out one of its rows is counted
as failed. The run name is the commit of the checkout followed by a digest of the input files, which
are listed with their own digests in `build/crossings/inputs.txt`, so it carries no date.

## 4 Results

Every bench met every row at every crossing in run `crossings-677e6619c0-28312fb4`, with column 0
on the schematic. The table gives each run's figures to four significant digits.

| Bench   | Crossing | Column 0  | Result | Figures |
|---------|----------|-----------|--------|---------|
| timing  | X1 | not held  | met | gap_min_ps = 207.5 ps, rden_low_ok = 1, meas_failures = 0 |
| timing  | X2 | not held  | met | gap_min_ps = 290.9 ps, rden_low_ok = 1, meas_failures = 0 |
| timing  | X3 | not held  | met | gap_min_ps = 207.5 ps, rden_low_ok = 1, meas_failures = 0 |
| timing  | X4 | not held  | met | gap_min_ps = 225.7 ps, rden_low_ok = 1, meas_failures = 0 |
| timing  | X5 | not held  | met | gap_min_ps = 332.4 ps, rden_low_ok = 1, meas_failures = 0 |
| timing  | X6 | not held  | met | gap_min_ps = 153.6 ps, rden_low_ok = 1, meas_failures = 0 |
| decoder | X1 | not held  | met | wl_errors = 0, t_wlen_wl_ps = 131.8 ps, meas_failures = 0 |
| decoder | X2 | not held  | met | wl_errors = 0, t_wlen_wl_ps = 186 ps, meas_failures = 0 |
| decoder | X3 | not held  | met | wl_errors = 0, t_wlen_wl_ps = 142.6 ps, meas_failures = 0 |
| decoder | X4 | not held  | met | wl_errors = 0, t_wlen_wl_ps = 161.9 ps, meas_failures = 0 |
| decoder | X5 | not held  | met | wl_errors = 0, t_wlen_wl_ps = 198.1 ps, meas_failures = 0 |
| decoder | X6 | not held  | met | wl_errors = 0, t_wlen_wl_ps = 104.8 ps, meas_failures = 0 |
| header  | X1 | not held  | met | t_vddr95_ns = 2.902 ns, t_pg_ns = 3.049 ns, vddr_min_read_pct = 98.65 %, failures = 0 |
| header  | X2 | not held  | met | t_vddr95_ns = 4.443 ns, t_pg_ns = 4.84 ns, vddr_min_read_pct = 97.84 %, failures = 0 |
| header  | X3 | not held  | met | t_vddr95_ns = 3.532 ns, t_pg_ns = 3.742 ns, vddr_min_read_pct = 98.01 %, failures = 0 |
| header  | X4 | not held  | met | t_vddr95_ns = 3.89 ns, t_pg_ns = 4.185 ns, vddr_min_read_pct = 98.02 %, failures = 0 |
| header  | X5 | not held  | met | t_vddr95_ns = 4.444 ns, t_pg_ns = 4.757 ns, vddr_min_read_pct = 97.86 %, failures = 0 |
| header  | X6 | not held  | met | t_vddr95_ns = 2.641 ns, t_pg_ns = 2.76 ns, vddr_min_read_pct = 98.62 %, failures = 0 |
| iso     | X1 | not held  | met | failures = 0 |
| iso     | X2 | not held  | met | failures = 0 |
| iso     | X3 | not held  | met | failures = 0 |
| iso     | X4 | not held  | met | failures = 0 |
| iso     | X5 | not held  | met | failures = 0 |
| iso     | X6 | not held  | met | failures = 0 |
| seq     | X1 | not held  | met | seq_errors = 0, edges = 3, i_pd_ua = 0.001069 uA, failed_measurements = 0 |
| seq     | X2 | not held  | met | seq_errors = 0, edges = 3, i_pd_ua = 0.0008187 uA, failed_measurements = 0 |
| seq     | X3 | not held  | met | seq_errors = 0, edges = 3, i_pd_ua = 0.004103 uA, failed_measurements = 0 |
| seq     | X4 | not held  | met | seq_errors = 0, edges = 3, i_pd_ua = 0.002498 uA, failed_measurements = 0 |
| seq     | X5 | not held  | met | seq_errors = 0, edges = 3, i_pd_ua = 0.000646 uA, failed_measurements = 0 |
| seq     | X6 | not held  | met | seq_errors = 0, edges = 3, i_pd_ua = 0.005747 uA, failed_measurements = 0 |
| access  | X1 | schematic | met | t_access_ns = 1.685 ns, step_mv = 207.4 mV, bl_over_mv = -93.7 mV, bl_under_mv = 5.866 mV |
| access  | X2 | schematic | met | t_access_ns = 2.637 ns, step_mv = 166.3 mV, bl_over_mv = -145.9 mV, bl_under_mv = 5.418 mV |
| access  | X3 | schematic | met | t_access_ns = 1.604 ns, step_mv = 162 mV, bl_over_mv = 86.78 mV, bl_under_mv = 7.219 mV |
| access  | X4 | schematic | met | t_access_ns = 2.155 ns, step_mv = 164.6 mV, bl_over_mv = 110.6 mV, bl_under_mv = 5.93 mV |
| access  | X5 | schematic | met | t_access_ns = 2.496 ns, step_mv = 152.2 mV, bl_over_mv = -155.3 mV, bl_under_mv = 6.28 mV |
| access  | X6 | schematic | met | t_access_ns = 1.217 ns, step_mv = 203.2 mV, bl_over_mv = 121.9 mV, bl_under_mv = 6.214 mV |
| hold    | X1 | schematic | met | hold_ok = 1 |
| hold    | X2 | schematic | met | hold_ok = 1 |
| hold    | X3 | schematic | met | hold_ok = 1 |
| hold    | X4 | schematic | met | hold_ok = 1 |
| hold    | X5 | schematic | met | hold_ok = 1 |
| hold    | X6 | schematic | met | hold_ok = 1 |
| mc      | X1 | schematic | met | reads_ok = 1, decision_pct = 103 %, step_mv = 171.9 mV |
| mc      | X2 | schematic | met | reads_ok = 1, decision_pct = 102.3 %, step_mv = 150.1 mV |
| mc      | X3 | schematic | met | reads_ok = 1, decision_pct = 105.1 %, step_mv = 126.1 mV |
| mc      | X4 | schematic | met | reads_ok = 1, decision_pct = 104.5 %, step_mv = 143.1 mV |
| mc      | X5 | schematic | met | reads_ok = 1, decision_pct = 118.3 %, step_mv = 135.3 mV |
| mc      | X6 | schematic | met | reads_ok = 1, decision_pct = 102.8 %, step_mv = 168.2 mV |
| azloop  | X1 | schematic | met | phase_margin_deg = 91.19 deg, gate_rc_ns = 0.07612 ns |
| azloop  | X2 | schematic | met | phase_margin_deg = 90.32 deg, gate_rc_ns = 0.4613 ns |
| azloop  | X3 | schematic | met | phase_margin_deg = 90.54 deg, gate_rc_ns = 0.1128 ns |
| azloop  | X4 | schematic | met | phase_margin_deg = 89.21 deg, gate_rc_ns = 0.784 ns |
| azloop  | X5 | schematic | met | phase_margin_deg = 91.73 deg, gate_rc_ns = 0.2845 ns |
| azloop  | X6 | schematic | met | phase_margin_deg = 91.31 deg, gate_rc_ns = 0.06199 ns |

## 5 Column 0 extracted

Once column 0 was drawn, its `[[cell]]` entry in `benches/crossings.toml` took the layout key, and
the benches that hold it ran again on the extraction, in run `crossings-677e6619c0-5ef8857e`:

    tclsh scripts/crossings.tcl -bench access,hold,mc,azloop -out build/crossings/extracted -jobs 4

Every row was met at every crossing. The timing generator, the decoder and the other fifteen columns
stay schematic in both runs. The table gives each run's figures to four significant digits.

| Bench   | Crossing | Column 0  | Result | Figures |
|---------|----------|-----------|--------|---------|
| access  | X1 | extracted | met | t_access_ns = 1.978 ns, step_mv = 176.8 mV, bl_over_mv = -158.5 mV, bl_under_mv = 7.376 mV |
| access  | X2 | extracted | met | t_access_ns = 3.11 ns, step_mv = 142.3 mV, bl_over_mv = -198.5 mV, bl_under_mv = 6.734 mV |
| access  | X3 | extracted | met | t_access_ns = 1.877 ns, step_mv = 134 mV, bl_over_mv = 65.79 mV, bl_under_mv = 8.288 mV |
| access  | X4 | extracted | met | t_access_ns = 2.513 ns, step_mv = 138.5 mV, bl_over_mv = 88.84 mV, bl_under_mv = 7.127 mV |
| access  | X5 | extracted | met | t_access_ns = 2.889 ns, step_mv = 127.1 mV, bl_over_mv = -293.7 mV, bl_under_mv = 8.084 mV |
| access  | X6 | extracted | met | t_access_ns = 1.415 ns, step_mv = 177.2 mV, bl_over_mv = 99.11 mV, bl_under_mv = 7.512 mV |
| hold    | X1 | extracted | met | hold_ok = 1 |
| hold    | X2 | extracted | met | hold_ok = 1 |
| hold    | X3 | extracted | met | hold_ok = 1 |
| hold    | X4 | extracted | met | hold_ok = 1 |
| hold    | X5 | extracted | met | hold_ok = 1 |
| hold    | X6 | extracted | met | hold_ok = 1 |
| mc      | X1 | extracted | met | reads_ok = 1, decision_pct = 102.4 %, step_mv = 153.9 mV |
| mc      | X2 | extracted | met | reads_ok = 1, decision_pct = 100.4 %, step_mv = 133.2 mV |
| mc      | X3 | extracted | met | reads_ok = 1, decision_pct = 104.1 %, step_mv = 110.8 mV |
| mc      | X4 | extracted | met | reads_ok = 1, decision_pct = 103.1 %, step_mv = 126.4 mV |
| mc      | X5 | extracted | met | reads_ok = 1, decision_pct = 116.5 %, step_mv = 115.7 mV |
| mc      | X6 | extracted | met | reads_ok = 1, decision_pct = 102.6 %, step_mv = 150.2 mV |
| azloop  | X1 | extracted | met | phase_margin_deg = 91.14 deg, gate_rc_ns = 0.08906 ns |
| azloop  | X2 | extracted | met | phase_margin_deg = 90.37 deg, gate_rc_ns = 0.5392 ns |
| azloop  | X3 | extracted | met | phase_margin_deg = 90.65 deg, gate_rc_ns = 0.1389 ns |
| azloop  | X4 | extracted | met | phase_margin_deg = 89.22 deg, gate_rc_ns = 0.9359 ns |
| azloop  | X5 | extracted | met | phase_margin_deg = 91.62 deg, gate_rc_ns = 0.3516 ns |
| azloop  | X6 | extracted | met | phase_margin_deg = 91.37 deg, gate_rc_ns = 0.07237 ns |

## 6 Least margins

The rows with the least room at the crossings are listed below, from the extracted column where the
bench holds it.

| Figure             | Limit             | Worst     | Crossing | Column 0  |
|--------------------|-------------------|-----------|----------|-----------|
| azloop.gate_rc_ns  | at most 1 ns      | 0.936 ns  | X4       | extracted |
| mc.step_mv         | 100 mV to 250 mV  | 110.8 mV  | X3       | extracted |
| timing.gap_min_ps  | at least 100 ps   | 153.6 ps  | X6       | not held  |
| access.bl_over_mv  | at most 200 mV    | 99.11 mV  | X6       | extracted |
| access.t_access_ns | at most 7 ns      | 3.11 ns   | X2       | extracted |

The auto-zero gate's time constant at X4 is the figure closest to its budget. On the schematic it
was 0.784 ns at X4 against 0.405 ns at ss_cold. X settles at 0.797 V at X4, 49% of VDD against 41%
at ss_cold, so the gate's NMOS, whose source sits at X, has the least drive once VDDR and AZ are at
95%, and the slow PMOS of the fs process adds little at 85 C. The gate measured 8.09 kOhm at X4
against 3.58 kOhm at ss_cold. The extraction adds about 15 fF at X, which takes it to 0.936 ns, so
the budget holds with 6% to spare.

The step is smallest at X3 (110.8 mV on the extracted column), because the devices' own capacitance
and the wiring at X are a larger share of the total when the MIM is at its low corner.
