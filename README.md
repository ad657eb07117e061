# agorom

agorom is a 16-word by 16-bit mask-programmed trim ROM hard macro on SKY130. An optical-link
transceiver reads it at every wake-up to restore its laser-driver bias, equaliser and CDR trim codes.
Each bit has its own single-ended bitline, coupled to a sense inverter through a MIM capacitor. While
CLK is low the inverter is shorted input to output, so its input settles at its own trip point. When
CLK rises a kick capacitor lifts the input a set step above trip, so an unprogrammed cell reads 1 and
a long-channel keeper regenerates it, while a programmed cell pulls the bitline down and reads 0. A
replica column, whose bitline is heavier than any column's, opens the output latches once it has read
its own 0, so Q moves once per read. The whole macro, sequencer included, is simulated as
transistors in ngspice.

## Block diagram

VDD is always on. VDDR is switched by the header and feeds the timing generator, the decoder and the
16 columns.

```
  PD ───────┬─────────────────────────────────────────────► QV, READY (gated by PD)
  CLK ─┬────┼──► agorom_seq (VDD) ── SLEEP ──► agorom_header ──► VDDR
       │    │       ▲ PG      │ RDEN, A[3:0] ──► A[3:0]   │
       │    │       └── agorom_pgood (VDD, senses VDDR) ◄─┘
       ├───────────► agorom_timing ──► AZ AZB KICK PRE WLEN FOOT HOLD LE LEB
       │               ▲ RD   ▲ RWL
       │            agorom_decoder ──► WL[15:0], RWL
       │   16 x agorom_colN: 16 cells on BL, agorom_sense, agorom_latch ──► QL[15:0]
       │   agorom_replica (programmed cell read on every cycle, heavier bitline) ──► RD
       │   16 x agorom_iso (VDD, 0 while SLEEP) ──► Q[15:0]
```

The word line rises once AZ and PRE are low, and KICK follows it. Each column's latch opens when
the replica column, whose bitline is heavier than any column's, has read its 0 (RD), and closes
when CLK falls, so Q moves once per read.

As drawn, the macro is 188.04 um wide and 62.655 um tall (11,782 um2). The sequencer sits at the left
edge beside a wiring lane, then the timing block under the decoder, the replica and the sixteen
columns, with the output clamps under the columns, the header strip over them and the supply straps
down the right-hand side. PD and QV leave on the left edge, VDD on the top edge and every other pin
on the bottom edge; the datasheet, sections 2 and 9, gives each pin's place and each block's area.

```
 ┌─ VDD ──────────────────────────────────────────────────────────────────────────┐
 │        pgood      VDDR       agorom_header: header, clamp, 12.5 pF decap       │ straps │
 ├────────────┬──────┬─────────┬─────────────────────────────────────────────────┤        │
 │ agorom_seq │ lane │ decoder │ replica │ col0 │ col1 │  ...  │ col15           │        │
 │ PD, QV     │      ├─────────┤         │      │      │       │                 │        │
 │            │      │ timing  │         │      │      │       │                 │        │
 │            │      ├─────────┼─────────┼──────┴──────┴───────┴─────────────────┤        │
 │            │ pins │         │         │ 16 x agorom_iso, Q0 ... Q15           │  VSS   │
 └────────────┴──────┴─────────┴─────────┴───────────────────────────────────────┴────────┘
```

![The macro](doc/agorom_macro.png)

## Results

The figures below come from the sign-off run of `.ci/run` on a clean clone of revision 10b5187,
which ended SIGNOFF OPEN, with only the rows and parts of `signoff/pending` open (the column,
decoder, timing, power, iso and macro configurations ended SIGNOFF PASS). Every leaf block but the
sequencer is drawn, and every bench that holds one simulates its Magic extraction; the sequencer is
simulated from its routed netlist in kit cells and the host's loads from the kit's cell netlists,
so signoff names the status of the stretch rows "met on the schematic". Each figure is the worst
over the corners that its row names (tt; ss 1.62 V -40 C; ff 1.98 V 85 C; sf 1.62 V -40 C; fs
1.98 V 85 C). The mismatch and strobe rows ran 40 fixed-seed samples at each of their corners.

| Figure                                        | Limit           | Result          | Corner          | Netlist     |
|-----------------------------------------------|-----------------|-----------------|-----------------|-------------|
| Wrong bits, wake and read of the test code    | 0               | 0        | every corner    | extracted   |
| Wake-up, PD fall to first correct word        | at most 150 ns  | 72.7 ns        | ss_cold       | extracted   |
| Access time, CLK rise to Q within 10%, worst of sixteen outputs over the access bench's history | at most 7 ns | 3.277 ns | ss_cold | extracted |
| Read-1 hold, CLK high 30 ns                   | holds           | holds, 130.0 mV        | ff_hot          | extracted   |
| Mismatch, reads of 0 and 1 right              | 40 of 40        | 40 of 40          | ss_cold, ff_hot | extracted   |
| Power-down current                            | at most 2 uA    | 0.0120 uA          | ff_hot          | extracted   |
| Average read power at 50 MHz, test code       | at most 0.9 mW  | 0.485 mW          | tt              | extracted   |
| Auto-zero loop phase margin                   | at least 45 deg | 88.7 deg          | ss_cold         | extracted   |
| Model access time against the core            | within 15%      | 0.62%       | tt              | extracted   |
| Sequencer bench around the model, failed checks | 0             | 0        | no corner       | model       |
| Sequencer reset test, unknown outputs          | 0              | 0        | no corner       | RTL, netlist |
| Sequencer worst slack after the stock flow, slow Liberty | at least 0 ns | 0.529 ns | ss_n40C_1v60  | routed      |
| Sequencer worst slack after the stock flow, fast Liberty | at least 0 ns | 0.125 ns | ff_n40C_1v95  | routed      |
| Sequencer routing violations                  | 0               | 0       | no corner       | routed      |
| Access time (own row `access_fast`)           | at most 2.5 ns  | 3.277 ns, open   | ss_cold         | extracted   |
| Q toward the wrong rail while a bit keeps its value (own row `q_once`) | at most 10% of VDD | 0.09% | ff_hot (all five) | extracted |
| Read power with every cell programmed, read path's budget (own row `read_power_budget`) | at most 0.45 mW | 0.525 mW, open | tt | extracted |
| Wrong outputs while every cell programmed is read (own row `power_code_reads`) | 0 | 0 | tt | extracted |
| Residual on X at AZ fall over the step, mc bench's history (own row `residual_history`) | at most 25% | 16.9%, at 1.539 V | ss_cold | extracted |
| Decision margin over the step, mc bench's history (own row `decision_margin`) | at least 75% | 76.9%, at 1.539 V  | ss_cold         | extracted   |
| Reads with VDDR at 1.539 V (own row `read_low_rail`) | all right  | all right         | ss_cold         | extracted   |
| Strobe after column 0's D, mean (own row `strobe_mean_ss`) | at least 280 ps | 752.7 ps | ss_cold | extracted |
| Strobe after column 0's D, sigma (own row `strobe_sigma_ss`) | at most 70 ps | 69.7 ps | ss_cold | extracted |
| Strobe after column 0's D, mean (own row `strobe_mean_ff`) | at least 120 ps | 386.3 ps | ff_hot | extracted |
| Strobe after column 0's D, sigma (own row `strobe_sigma_ff`) | at most 30 ps | 25.1 ps | ff_hot | extracted |

The power-down stretch row (at most 0.5 uA) is met by the same figure. The access stretch row (at
most 4 ns) is met only in the access bench's history. At ss_cold a 1 read after a single 0 that
follows a long run of 1s is slower, and in a run of the whole macro extracted, outside the sign-off,
three of the test code's own reads missed 4 ns (Q15 in row 11, Q1 in row 6 and Q3 in row 12). In
that history the residual exceeds 25% and the decision margin falls below 75%, so the figures of
`residual_history` and `decision_margin` hold for the mc bench's history only. The datasheet,
section 3.2, gives the cause, and `signoff/pending` lists them.

The two rows marked open stand in `signoff/pending` with their figures. Three recorded attempts each
left them short (doc/attempts/access_fast.md and doc/attempts/read_power_budget.md), and analysis
puts both out of reach of sizing. At ss_cold the timing bench puts column 0's D 2.08 ns after CLK
and Q follows LE by about 0.43 ns, so with the strobe's 280 ps the access time cannot fall below
about 2.8 ns without a faster front end or bitline. Of the 292 uA that the read path draws at tt
with every cell programmed, at most 15 uA does no work, against the 42.5 uA that the budget would
need.

The block configurations judge each drawn block alone at the five corners, from its extraction.

| Configuration          | Row               | Limit            | Result        | Corner    |
|------------------------|-------------------|------------------|---------------|-----------|
| `signoff/column.toml`  | `column_read`     | reads right      | reads right        | every corner |
| `signoff/column.toml`  | `replica_read`    | RD falls in every read and is back before CLK | met | every corner |
| `signoff/decoder.toml` | `decoder_one_hot` | no wrong word line | 0 wrong     | every corner |
| `signoff/timing.toml`  | `timing_order`    | at least 100 ps  | 123.7 ps        | ff_hot   |
| `signoff/timing.toml`  | `timing_idle`, `timing_measures` | 1 and 0 | 1 and 0 | every corner |
| `signoff/power.toml`   | `vddr_wake`       | at most 30 ns    | 5.64 ns       | ss_cold   |
| `signoff/power.toml`   | `pg_levels`       | PG low under 30%, high over 90% of VDD | met | every corner |
| `signoff/iso.toml`     | `iso_asleep`      | at most 10% of VDD | 0.012%      | fs_hot    |
| `signoff/iso.toml`     | `iso_follows`     | Q follows QL     | met           | every corner |
| `signoff/macro.toml`   | DRC, LVS, LEF, rebuilt LEF | clean, match | pass      | no corner |
| `signoff/macro.toml`   | `views_read`      | 0 wrong bits     | 0, wake-up 71.5 ns, 0.518 mW | tt |

The access bench reads bit 0 through the history below and times all sixteen outputs: a 1 and a 1,
two cycles with RDEN low, a 0 after a 1 as the first read after RDEN, six more 0s, then a 1 after
seven 0s, a 1 after a 1, a 0 after a 1 and a 1 after a 0, while the other bits read the words of
the same rows. Its access time is the worst of every read in which an output changes. The slowest
output was Q2 (3.277 ns, a 1 after a 0), and the first read after RDEN took 3.177 ns. Q moves once
per read: a bit that kept its value moved at most 0.09% of VDD toward the other rail, at any corner.

The mc bench reads a first 0 after RDEN, 0s up to a 0 after six 0s, a 1 after seven 0s, a 1 after
a 1, a 0 after a 1, a 1 after a 0 and a 1 after two 1s, then once more after 400 ns of auto-zero,
whose X is the settled trip point. The residual is X minus that trip at every AZ fall, and the
decision margin is X 0.2 ns after KICK reaches 90% minus the trip, worst of the 1-reads, both as a
share of the step. `strobe_ps` is LE's rise minus column 0's D fall at half of VDDR, the least over
the 0-reads, and its rows hold the mean to at least four times the sigma.

Every programmed cell that is read discharges its bitline, so the code with every cell programmed
draws the most read power. The power bench (`benches/power.sp`) wakes the macro with that code
(`rom/all_programmed.hex`) on sixteen drawn columns of their own names (`power_col0` to
`power_col15`, drawn by the same script from that code and extracted), and takes the read power
over the same ten cycles as the wake bench takes it for the test code.

## Model

`rtl/agorom_model.sv` is a real-number SystemVerilog model of the macro (module `agorom`) for
chip-level simulation in Icarus Verilog. It runs the sequencer's own RTL, charges VDDR as a real
rail and reads each column by equations whose constants come from block runs at one corner, kept
in `rtl/params/`. The model bench (`benches/model.tcl`) makes those runs with every drawn block
extracted, writes the parameter file, wakes the model and compares its access time with the
extracted core's. Its use and accuracy at each corner are in the datasheet, section 7.

## Drawn blocks

Every leaf block has a Magic script under `layout/` that draws it from the kit's device generators,
placed and wired by hand: the column slices and the replica (`layout/agorom_col.tcl`, with the bit
or `replica` as its argument), the decoder, the timing block, the header strip and the power-good
cell (both with `layout/power.tcl`) and the output clamp. `layout/agorom.tcl` then places them and
the sequencer's routed GDS into the macro, joins VDD, VDDR and VSS by straps, draws the few signal
wires between blocks by hand and puts every pin on metal at the macro's edge. It writes
`build/layout/agorom.gds` and the LEF abstract, whose committed copy is `views/agorom.lef`. No
router is used outside the sequencer's stock flow. `make layout` builds all of it, with the
sixteen power columns from `rom/all_programmed.hex`.

Each block is judged alone at the five corners from its extraction: `signoff/column.toml` the
slices, `signoff/decoder.toml`, `signoff/timing.toml`, `signoff/power.toml` the header strip and the
power-good cell, and `signoff/iso.toml` the clamp. `signoff/macro.toml` judges the assembled macro
with Magic DRC, the kit's KLayout deck, netgen LVS of the flattened layout against
`spice/agorom.spice` and the sequencer's routed netlist, the LEF against the layout and against
`views/agorom.lef`, and the views bench (`benches/views.sp`), which wakes the whole macro from its
extraction and reads the test code at its pins. Every bench of `signoff/agorom.toml` simulates every
drawn block from its extraction, and the sequencer from its routed netlist in kit cells.

The table gives each block's size and area from the sign-off run of revision 10b5187, and the
wiring is the sum of the capacitors that Magic extracted over all nets.

| Block           | Size              | Area            | Wiring, all nets |
|-----------------|-------------------|-----------------|------------------|
| agorom_col0 to agorom_col15 | 8.00 x 39.40 um | 315.16 um2 each | 80.5 to 81.4 fF |
| agorom_replica  | 8.00 x 39.13 um   | 313.00 um2      | 77.0 fF          |
| agorom_decoder  | 21.17 x 24.10 um  | 509.97 um2      | 150.5 fF         |
| agorom_timing   | 24.20 x 15.30 um  | 370.26 um2      | 132.7 fF         |
| agorom_header   | 136.00 x 16.26 um | 2211.36 um2     | 764.4 fF         |
| agorom_pgood    | 6.00 x 16.26 um   | 97.56 um2       | 13.5 fF          |
| agorom_iso      | 8.00 x 5.00 um    | 40.00 um2 each  | 10.55 fF         |
| agorom_seq      | 15.64 x 45.40 um  | 709.98 um2      | routed           |

Magic counts the metal4 over each MIM a second time, which adds about 0.67 fF to each 2 x 2 um unit
and 3.74 fF between X and BL over Cc, and the wiring figures carry it. Pictures of the macro
(`doc/agorom_macro.png`), one column (`doc/agorom_col0.png`) and the array's corner with the timing
block, the decoder, the replica and columns 0 and 1 (`doc/agorom_corner.png`) come from
`make layout-png`.

![Corner of the array](doc/agorom_corner.png)

## Tools

The project needs these tools on the PATH, with the SKY130 kit under `PDK_ROOT` (default `/opt/pdk`):

| Tool      | Used for                                                        |
|-----------|-----------------------------------------------------------------|
| ngspice   | every bench                                                     |
| yosys     | synthesis of the sequencer into sky130_fd_sc_hd cells (in ORFS, and alone for the reset test) |
| openroad  | the sequencer's place and route in the kit's stock flow, ORFS under `FLOW_HOME` (default `/opt/orfs/flow`) |
| iverilog  | the sequencer's checks, the real-number model and its benches   |
| tclsh     | netlist generators, measurement scripts and the own tests       |
| magic     | the drawn blocks, their DRC and extraction                      |
| netgen    | LVS of the drawn blocks (through `signoff`)                     |
| klayout   | the kit's DRC deck (through `signoff`) and the layout pictures  |
| signoff   | the project's sign-off (`signoff help`)                         |

Scripts are in Tcl, except `scripts/layout_png.py` and `scripts/corner_png.py`, because KLayout is
scripted only in Python or Ruby. They run under `$PYTHON_EXE`, which has the klayout module.

`signoff run signoff/agorom.toml` runs every bench at the corners of the locked limits and holds
each figure to the specification. `signoff/column.toml`, `signoff/decoder.toml` and
`signoff/timing.toml` judge the drawn blocks alone. Each plants the faults under `tests/faults/` in
a copy of the project and requires each to be caught: the decoder's rows 5 and 6 swapped in its
schematic and layout (caught by the read-1 hold), the power header drawn at the minimum channel length (caught by the power-down
current, and the model's power-down current moves with it), the sequencer's read flop left out of
its reset (caught by the reset test), the latch opened at CLK's rise instead of at the replica's
strobe in the timing block's schematic and layout (caught by `strobe_mean_ss`), the sense footers
driven by the read phase, so the auto-zero loop draws no current (a listed miss, since its patch
reaches only the timing block's schematic, which no bench simulates now that the block is drawn), a column drawn from the wrong bit
of the code (caught by LVS), the replica's read cell on WL15 instead of RWL in both its schematic
and its layout (caught by `replica_read`), and two word-line drivers' outputs crossed in the drawn
decoder (caught by LVS). The last line of each run is the verdict. Only `SIGNOFF PASS` is signed
off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, which lists
every row that is not met and every part that is not built yet, with its reason.

## Commands

Build the macro for `rom/code.hex`, wake it and read the 16 words at tt (through
`signoff sim`), and list them beside the code:

    make

Run the own tests and the sign-off (the test command, which `.ci/run` calls):

    make check

Other targets are listed below.

| Target             | Does                                                                     |
|--------------------|--------------------------------------------------------------------------|
| `make array`       | types out the ROM columns from `rom/code.hex` (`scripts/gen_array.tcl`)  |
| `make power-array` | types out the sixteen columns of `rom/all_programmed.hex` under `build/power/`, for the power bench, whose drawn slices `make layout` adds |
| `make seq`         | takes the sequencer through ORFS to a routed block and writes its SPICE netlist under `build/` |
| `make seq-quick`   | Icarus check of the sequencer RTL and of its routed netlist              |
| `make seqreset`    | Icarus reset test of the sequencer RTL and netlist (the `seqreset` bench) |
| `make leakage`     | Liberty leakage of the sequencer's cells at ff_100C_1v95, outside CI     |
| `make layout`      | draws the sixteen columns, the replica, the decoder, the timing block, the header strip, the power-good cell and the output clamp in Magic into `build/layout/`, the power columns into `build/power/layout/`, and assembles the macro with the sequencer's routed GDS into `build/layout/agorom.gds` and `agorom.lef` (it runs `make seq` first) |
| `make layout-png`  | writes the pictures `doc/agorom_col0.png`, `doc/agorom_corner.png` and `doc/agorom_macro.png` with KLayout's Python module |
| `make read`        | the wake bench at tt and the list of the words read                      |
| `make check`       | the sequencer's quick check, the own tests and `signoff run` on every configuration |
| `make signoff`     | `signoff run` on `signoff/column.toml`, `signoff/decoder.toml`, `signoff/timing.toml`, `signoff/power.toml`, `signoff/iso.toml`, `signoff/macro.toml` and `signoff/agorom.toml`, one after another |
| `make plots`       | the datasheet plots `doc/wake_tt.png`, `doc/read_ss_cold.png` and `doc/inrush.png` from runs of `benches/plots/`, outside CI (installs Debian's gnuplot-nox when gnuplot is missing) |
| `make crossings`   | `signoff run benches/crossings.toml`: the benches at the six crossings of the specification's ranges that the sign-off corners leave out, outside CI; written up in `doc/crossings.md` |
| `make model-params` | the model bench at the five corners, and the parameter files `rtl/params/` from them, outside CI (it stops at ss_cold, doc/failures.md, note 40) |
| `make power-code`  | the wake bench at `POWER_CORNER` (default tt) for the test code and for every cell programmed, in a copy under `build/power-code/`, with both read powers, outside CI |

While designing, one bench runs at one corner with
`signoff sim signoff/agorom.toml BENCH --corner ss_cold`. The block benches under `benches/blocks/`
run the same way from their block's configuration (`signoff/decoder.toml`, `signoff/timing.toml`,
`signoff/power.toml`, `signoff/iso.toml`, and `signoff/column.toml` for the replica), and the
sequencer's bench from `benches/blocks/blocks.toml`
(`signoff sim benches/blocks/blocks.toml seq --corner ss_cold`).

## Files

| Folder     | Contents                                                                 |
|------------|--------------------------------------------------------------------------|
| spice/     | one block a file; `agorom_col0.spice` to `agorom_col15.spice` and `agorom_array.spice` are generated by `scripts/gen_array.tcl` |
| rom/       | the ROM code, `code.hex`, and `all_programmed.hex`, the code that draws the most read power |
| rtl/       | the sequencer, the real-number model and its parameter files             |
| layout/    | the Magic scripts of the column slices and the replica, the decoder, the timing block, the header strip, the power-good cell, the output clamp and the macro's assembly |
| flow/      | the sequencer's ORFS configuration, SDC, hook and flow scripts, and the quick mapping of the reset test |
| scripts/   | netlist generators and the layout picture                                |
| benches/   | sign-off decks, their measurement scripts and the block benches          |
| signoff/   | configuration, copied locked limits and the pending list                 |
| tests/     | own tests, their inputs in `cases/` and the planted faults in `faults/`  |
| doc/       | datasheet (`doc/datasheet.md`), design review, failure notes, the attempts on open rows (`doc/attempts/`), plots |
