* ----------------------------------------------------------------------------
* agorom_latch.spice  output latch, transparent while LE is high
* ----------------------------------------------------------------------------
.subckt agorom_latch D LE LEB QL VDDR VSS

* input gate
XTN D LE  S VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, overrides the weak feedback
XTP D LEB S VDDR sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* storage inverter
XIP SB S VDDR VDDR sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum
XIN SB S VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* clocked feedback, on while LE is low
XFP1 F1 SB VDDR VDDR sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, off while transparent
XFP2 S  LE F1   VDDR sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XFN2 S  LEB F2  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XFN1 F2 SB VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* output driver to the clamp
XOP QL SB VDDR VDDR sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ drives the clamp's NOR and the wire
XON QL SB VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends agorom_latch
