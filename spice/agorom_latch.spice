* ----------------------------------------------------------------------------
* agorom_latch.spice  output latch, transparent while LE is high
* ----------------------------------------------------------------------------
.subckt agorom_latch D LE LEB QL VDDR VSS

* input buffer
* D is pulled up only by the data stage's weak load, so it drives one small
* gate and the latch node is charged from this inverter instead.
XBP DB D VDDR VDDR sky130_fd_pr__pfet_01v8 W=1   L=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58  $ overrides the weak feedback through the gate
XBN DB D VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  $ overrides the weak feedback through the gate

* input gate
XTN DB LE  S VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ S and two gates within 0.1 ns of LE
XTP DB LEB S VDDR sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* storage inverter
XIP SB S VDDR VDDR sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum
XIN SB S VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* clocked feedback, on while LE is low
XFP1 F1 SB VDDR VDDR sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, off while transparent
XFP2 S  LE F1   VDDR sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XFN2 S  LEB F2  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XFN1 F2 SB VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* output driver to the clamp, one stage behind the gate
XOP QL S VDDR VDDR sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 ad=0.365 as=0.365 pd=3.1  ps=3.1   $ drives the clamp's NOR and the wire
XON QL S VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ QL fall within 0.1 ns of S at ss_cold

.ends agorom_latch
