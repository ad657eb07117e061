* ----------------------------------------------------------------------------
* agorom_timing.spice  CLK buffer and read phase generator
* ----------------------------------------------------------------------------

.subckt agorom_timing CLK RDEN AZ AZB KICK PRE WLEN FOOT LE LEB VDDR VSS

* ----------------------------------------------------------------------------
* clock qualified by RDEN
* ----------------------------------------------------------------------------

XP1 clock_b     CLK  VDDR        VDDR sky130_fd_pr__pfet_01v8 W=1   L=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58  $ LE driver and read gate
XP2 clock_b     RDEN VDDR        VDDR sky130_fd_pr__pfet_01v8 W=1   L=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58  $ LE driver and read gate
XN1 clock_b     CLK  clock_stack VSS  sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ series pair, rise is timed
XN2 clock_stack RDEN VSS         VSS  sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ series pair, rise is timed

* ----------------------------------------------------------------------------
* latch enable
* ----------------------------------------------------------------------------

* LE rises only once AZ is low, because D is forced to 0 while AZ is high
* and an open latch would pass that 0 onto Q during a read of 1 after 1.
XP3A le_stack AZ      VDDR     VDDR sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ series pair, 16 latches and wire, 30 fF
XP3B LE       clock_b le_stack VDDR sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ series pair, 16 latches and wire, 30 fF
XN3A LE       clock_b VSS      VSS  sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ LE falls first at CLK fall
XN3B LE       AZ      VSS      VSS  sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ minimum useful, LE low while AZ is high
XP4 LEB LE      VDDR VDDR sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 16 latches and wire, 30 fF
XN4 LEB LE      VSS  VSS  sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 16 latches and wire, 30 fF

* ----------------------------------------------------------------------------
* read phase, held until WLEN and LE have fallen
* ----------------------------------------------------------------------------

XP5 wlen_off WLEN VDDR VDDR sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ one gate input
XN5 wlen_off WLEN VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ one gate input

XP6 read        clock_b  VDDR        VDDR sky130_fd_pr__pfet_01v8 W=2    L=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58  $ timed rise, splitter load
XP7 read        wlen_off VDDR        VDDR sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ not timed
XP8 read        LEB      VDDR        VDDR sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ not timed
XN6 read        clock_b  read_stack1 VSS  sky130_fd_pr__nfet_01v8 W=1.5  L=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58  $ stack of 3, splitter load
XN7 read_stack1 wlen_off read_stack2 VSS  sky130_fd_pr__nfet_01v8 W=1.5  L=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58  $ stack of 3, splitter load
XN8 read_stack2 LEB      VSS         VSS  sky130_fd_pr__nfet_01v8 W=1.5  L=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58  $ stack of 3, splitter load

* ----------------------------------------------------------------------------
* AZ and AZB, matched through an always-on pass gate
* ----------------------------------------------------------------------------

XP9  read_pass VSS  read VDDR sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ matches the inverter below
XN9  read_pass VDDR read VSS  sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ matches the inverter below
XP10 read_b    read VDDR VDDR sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ AZB driver gate, 12 fF
XN10 read_b    read VSS  VSS  sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ AZB driver gate, 12 fF

XP11 AZ  read_pass VDDR VDDR sky130_fd_pr__pfet_01v8 W=4   L=0.15 ad=1.16  as=1.16  pd=8.58 ps=8.58  $ 16 x 3 fF and wire, 63 fF
XN11 AZ  read_pass VSS  VSS  sky130_fd_pr__nfet_01v8 W=2   L=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58  $ 16 x 3 fF and wire, 63 fF
XP12 AZB read_b    VDDR VDDR sky130_fd_pr__pfet_01v8 W=4   L=0.15 ad=1.16  as=1.16  pd=8.58 ps=8.58  $ 16 x 2 fF and wire, 42 fF
XN12 AZB read_b    VSS  VSS  sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ 16 x 2 fF and wire, 42 fF

* ----------------------------------------------------------------------------
* PRE follows AZ
* ----------------------------------------------------------------------------

XP13 pre_b   AZ    VDDR VDDR sky130_fd_pr__pfet_01v8 W=0.64 L=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86  $ slow on purpose, AZ to PRE gap
XN13 pre_b   AZ    VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ PRE driver gate
XP14 PRE     pre_b VDDR VDDR sky130_fd_pr__pfet_01v8 W=3    L=0.15 ad=0.87   as=0.87   pd=6.58 ps=6.58  $ 16 x 1.5 fF and wire, 34 fF
XN14 PRE     pre_b VSS  VSS  sky130_fd_pr__nfet_01v8 W=1.5  L=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58  $ 16 x 1.5 fF and wire, 34 fF
XP15 pre_low PRE   VDDR VDDR sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ trip below half, PRE to WLEN gap
XN15 pre_low PRE   VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86  $ trip below half, PRE to WLEN gap

* ----------------------------------------------------------------------------
* KICK, high unless both AZ and PRE are high
* ----------------------------------------------------------------------------

XP16 kick_set   AZ       VDDR       VDDR sky130_fd_pr__pfet_01v8 W=2    L=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ timed rise, predriver gate
XP17 kick_set   PRE      VDDR       VDDR sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26  ps=2.26  $ not timed
XN16 kick_set   AZ       kick_stack VSS  sky130_fd_pr__nfet_01v8 W=1    L=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ series pair, not timed
XN17 kick_stack PRE      VSS        VSS  sky130_fd_pr__nfet_01v8 W=1    L=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ series pair, not timed
XP18 kick_b     kick_set VDDR       VDDR sky130_fd_pr__pfet_01v8 W=2    L=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ KICK driver gate, 40 fF
XN18 kick_b     kick_set VSS        VSS  sky130_fd_pr__nfet_01v8 W=3    L=0.15 ad=0.87   as=0.87   pd=6.58  ps=6.58  $ KICK driver gate, 40 fF
XP19 KICK       kick_b   VDDR       VDDR sky130_fd_pr__pfet_01v8 W=16   L=0.15 ad=4.64   as=4.64   pd=32.58 ps=32.58  $ 16 Ck and wire, 207 fF
XN19 KICK       kick_b   VSS        VSS  sky130_fd_pr__nfet_01v8 W=4    L=0.15 ad=1.16   as=1.16   pd=8.58  ps=8.58  $ 16 Ck and wire, 207 fF

* ----------------------------------------------------------------------------
* WLEN, after KICK high and PRE low
* ----------------------------------------------------------------------------

XP20 kick_low  KICK     VDDR VDDR sky130_fd_pr__pfet_01v8 W=1    L=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ trip above half, KICK to WLEN gap
XN20 kick_low  KICK     VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ trip above half, KICK to WLEN gap
XP21 kick_high kick_low VDDR VDDR sky130_fd_pr__pfet_01v8 W=1.5  L=0.15 ad=0.435  as=0.435  pd=3.58 ps=3.58  $ one gate input
XN21 kick_high kick_low VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86  $ one gate input

XP22 wlen_b      LE        VDDR        VDDR sky130_fd_pr__pfet_01v8 W=1    L=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58  $ WLEN fall follows LE
XP23 wlen_b      kick_high VDDR        VDDR sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ not timed
XP24 wlen_b      pre_low   VDDR        VDDR sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42  $ not timed
XN22 wlen_b      kick_high wlen_stack1 VSS  sky130_fd_pr__nfet_01v8 W=2    L=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ stack of 3, WLEN driver gate
XN23 wlen_stack1 pre_low   wlen_stack2 VSS  sky130_fd_pr__nfet_01v8 W=2    L=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ stack of 3, WLEN driver gate
XN24 wlen_stack2 LE        VSS         VSS  sky130_fd_pr__nfet_01v8 W=2    L=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ stack of 3, WLEN driver gate
XP25 WLEN        wlen_b    VDDR        VDDR sky130_fd_pr__pfet_01v8 W=6    L=0.15 ad=1.74   as=1.74   pd=12.58 ps=12.58  $ 16 row gates and wire, 55 fF
XN25 WLEN        wlen_b    VSS         VSS  sky130_fd_pr__nfet_01v8 W=2    L=0.15 ad=0.58   as=0.58   pd=4.58  ps=4.58  $ 16 row gates and wire, 55 fF

* ----------------------------------------------------------------------------
* footer enable
* ----------------------------------------------------------------------------

XP26 foot_b RDEN   VDDR VDDR sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ FOOT driver gate
XN26 foot_b RDEN   VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ FOOT driver gate
XP27 FOOT   foot_b VDDR VDDR sky130_fd_pr__pfet_01v8 W=2    L=0.15 ad=0.58   as=0.58   pd=4.58 ps=4.58  $ 16 footers and wire, 42 fF
XN27 FOOT   foot_b VSS  VSS  sky130_fd_pr__nfet_01v8 W=1    L=0.15 ad=0.29   as=0.29   pd=2.58 ps=2.58  $ 16 footers and wire, 42 fF

.ends agorom_timing
