* ----------------------------------------------------------------------------
* agorom_sense.spice  auto-zeroed trip-point bitline sense
* ----------------------------------------------------------------------------
.subckt agorom_sense BL X Y D AZ AZB KICK PRE FOOT VDDR VSS

* pre-charge
XMPRE VDDR PRE BL VSS sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ BL back up within 2 ns after a 0-read

* coupling, kick and kick divider
* Top plates face X and bottom plates the driven side, so the bottom-plate
* parasitic never loads the sense node.
XCC X BL   sky130_fd_pr__cap_mim_m3_1 w=6 l=6  $ 76 fF, passes 0.45 of the BL swing to X
XCK X KICK sky130_fd_pr__cap_mim_m3_1 w=2 l=2  $ one 9.2 fF unit, sets the step
XCG0 X VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2  $ Cg, eight units of Ck's size
XCG1 X VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCG2 X VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCG3 X VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCG4 X VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCG5 X VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCG6 X VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCG7 X VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* sense inverter and footer
XMP Y X VDDR VDDR sky130_fd_pr__pfet_01v8 W=0.84 L=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ drives Y up at ss_cold within 1 ns
XMN Y X F    VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ half the PMOS width, trip near 0.6 V
XMF F FOOT VSS VSS sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ wide, keeps the trip point low

* auto-zero gate
XTN X AZ  Y VSS  sky130_fd_pr__nfet_01v8 W=4.0 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ R times C_X under 1 ns at ss_cold, VDDR 95%
XTP X AZB Y VDDR sky130_fd_pr__pfet_01v8 W=2.0 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ conducts at the fast corners, trims XTN's charge

* keeper
* The long device sits on the supply side with its gate on VSS, so Y drives
* only the small switch and not 14 fF of long gate. The keeper is held off
* during auto-zero, because Y then sits at trip and the half-on switch would
* lift the floating bitline, which drags X through Cc faster than the slow
* loop at ss_cold can follow.
XMKL K  VSS VDDR VDDR sky130_fd_pr__pfet_01v8 W=0.42 L=4    ad=0.122 as=0.122 pd=1.42 ps=1.42  $ 40x the off-cell leakage, a tenth of the cell
XMKA KA AZ  K    VDDR sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, off while AZ is high
XMKS BL Y   KA   VDDR sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum switch

* data, NOR(Y, AZ)
XNP1 N1 AZ VDDR VDDR sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ series pair, twice the NMOS
XNP2 D  Y  N1   VDDR sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
XNN1 D  Y  VSS  VSS  sky130_fd_pr__nfet_01v8 W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ low threshold on Y, D falls early in a 0-read
XNN2 D  AZ VSS  VSS  sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends agorom_sense
