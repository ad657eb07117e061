# agorom

agorom is a 16-word by 16-bit mask-programmed trim ROM hard macro on SKY130. An optical-link
transceiver reads it at every wake-up to restore its laser-driver bias, equaliser and CDR trim codes.
Each bit has its own single-ended bitline, coupled to a sense inverter through a MIM capacitor. While
CLK is low the inverter is shorted input to output, so its input settles at its own trip point. When
CLK rises a kick capacitor lifts the input a set step above trip, so an unprogrammed cell reads 1 and
a long-channel keeper regenerates it, while a programmed cell pulls the bitline down and reads 0. The
whole macro, sequencer included, is simulated as transistors in ngspice.

## Block diagram

VDD is always on. VDDR is switched by the header and feeds the timing generator, the decoder and the
16 columns.

```
  PD ───────┬─────────────────────────────────────────────► QV, READY (gated by PD)
  CLK ─┬────┼──► agorom_seq (VDD) ── SLEEP ──► agorom_header ──► VDDR
       │    │       ▲ PG      │ RDEN, A[3:0] ──► A[3:0]   │
       │    │       └── agorom_pgood (VDD, senses VDDR) ◄─┘
       ├───────────► agorom_timing ──► AZ AZB KICK PRE WLEN FOOT LE LEB
       │            agorom_decoder ──► WL[15:0]
       │   16 x agorom_colN: 16 cells on BL, agorom_sense, agorom_latch ──► QL[15:0]
       │   16 x agorom_iso (VDD, 0 while SLEEP) ──► Q[15:0]
```

## Results

The figures below come from one `signoff run signoff/agorom.toml` on the schematic, with estimated
wire loads and no extracted layout. Each is the worst over the corners that its row names (tt; ss
1.62 V -40 C; ff 1.98 V 85 C; sf 1.62 V -40 C; fs 1.98 V 85 C). The mismatch row ran 40 fixed-seed
samples at each of its two corners.

| Figure                                        | Limit          | Result          | Corner       |
|-----------------------------------------------|----------------|-----------------|--------------|
| Wrong bits, wake and read of the test code    | 0              | 0               | every corner |
| Wake-up, PD fall to first correct word        | at most 150 ns | 72.2 ns         | ss_cold      |
| Access time, CLK rise to Q0 within 10%        | at most 7 ns   | 2.59 ns         | ss_cold      |
| Read-1 hold, CLK high 30 ns                   | holds          | holds, 121 mV   | ff_hot       |
| Mismatch, reads of 0 and 1 right              | 40 of 40       | 40 of 40        | ss_cold, ff_hot |
| Power-down current                            | at most 2 uA   | 0.0064 uA       | ff_hot       |
| Average read power at 50 MHz                  | at most 0.9 mW | 0.296 mW        | tt           |
| Auto-zero loop phase margin                   | at least 45 deg| 93.1 deg        | fs_hot       |
| Model access time against the column          | within 15%     | not built       |              |

The stretch rows (access at most 4 ns, power-down current at most 0.5 uA) are met on the schematic
by the same figures. The real-number model, the sequencer's bench, reset test and flow, the drawn
column and the planted faults are not built yet and stand in `signoff/pending`.

## Tools

The project needs these tools on the PATH, with the SKY130 kit under `PDK_ROOT` (default `/opt/pdk`):

| Tool      | Used for                                                        |
|-----------|-----------------------------------------------------------------|
| ngspice   | every bench                                                     |
| yosys     | synthesis of the sequencer into sky130_fd_sc_hd cells           |
| iverilog  | the sequencer's quick check                                     |
| tclsh     | netlist generators, measurement scripts and the own tests       |
| signoff   | the project's sign-off (`signoff help`)                         |

`signoff run signoff/agorom.toml` runs every bench at the corners of the locked limits and holds each
figure to the specification. Its last line is the verdict. Only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, which lists every row
and part that is not met or not built yet, with its reason.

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
| `make seq`         | synthesises the sequencer and writes its SPICE netlist under `build/`    |
| `make seq-quick`   | Icarus check of the sequencer RTL and of its mapped netlist              |
| `make read`        | the wake bench at tt and the list of the words read                      |
| `make check`       | the sequencer's quick check, the own tests and `signoff run`             |
| `make signoff`     | `signoff run signoff/agorom.toml`                                        |

While designing, one bench runs at one corner with
`signoff sim signoff/agorom.toml BENCH --corner ss_cold`, or, for the block benches under
`benches/blocks/`, with `tclsh benches/blocksim.tcl benches/blocks/timing.sp ss_cold`.

## Files

| Folder     | Contents                                                                 |
|------------|--------------------------------------------------------------------------|
| spice/     | one block a file; `agorom_col0.spice` and `agorom_array.spice` are generated |
| rom/       | the ROM code, `code.hex`                                                 |
| rtl/       | the sequencer                                                            |
| flow/      | the sequencer's synthesis script                                         |
| scripts/   | netlist generators                                                       |
| benches/   | sign-off decks, their measurement scripts and the block benches          |
| signoff/   | configuration, copied locked limits and the pending list                 |
| tests/     | own tests and their inputs in `cases/`                                  |
| doc/       | datasheet, design review, failure notes                                  |
