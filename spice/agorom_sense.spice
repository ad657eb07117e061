* ----------------------------------------------------------------------------
* agorom_sense.spice  auto-zeroed trip-point bitline sense
* ----------------------------------------------------------------------------
.subckt agorom_sense BL X Y D AZ AZB KICK PRE FOOT HOLD VDDR VSS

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

* sense inverter, footer and load
* The inverter is an NMOS against a long PMOS load whose gate sits on VSS.
* The load's current moves about 3.6 times over the corners, where a CMOS
* inverter at its trip point moves 270 times, so the auto-zero loop still
* settles in one low half at ss_cold with VDDR at 95%. Every disturbance
* that a read leaves on X lifts it (the keeper and the pre-charge only
* source), and the NMOS pulls X back from above with its full current.
* HOLD opens a switch above each load once the latch has opened, so a
* 1-read does not draw the load's current for the rest of the cycle. Y and
* D then keep their levels on their own capacitance and the stage that pulls
* them down. The loads are as long as the slice holds, so each switch also
* sets part of its load's current. The switches sit between VDDR and the
* loads, so the charge that they release when they open reaches Y and D only
* through the long loads; a load switched by its own gate, 1.95 um long,
* lifted D 0.4 V above VDDR.
XMLS LY HOLD VDDR VDDR sky130_fd_pr__pfet_01v8 W=0.42 L=0.5  ad=0.122 as=0.122 pd=1.42 ps=1.42  $ with XML, 4.6 uA at ss_cold, 9.1 uA at tt: read power of every cell programmed
XML  Y  VSS  LY   VDDR sky130_fd_pr__pfet_01v8 W=0.42 L=0.65 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ the longest that the slice holds
XMN Y  X    F    VSS  sky130_fd_pr__nfet_01v8 W=2    L=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58  $ trip 0.76 V at ss_cold, Y light for a fast 0
XMF F  FOOT VSS  VSS  sky130_fd_pr__nfet_01v8 W=2    L=0.15 ad=0.58  as=0.58  pd=4.58 ps=4.58  $ twice the load's current at a few mV

* auto-zero gate
* With X at trip near mid-rail the gate barely conducts at ss_cold, 229 kOhm
* with VDDR at 95%. While the loop still corrects an error, Y sits the loop
* gain further from trip than X, so the gate's source is far below X and it
* conducts well. The bench holds the residual that this leaves.
XTN X AZ  Y VSS  sky130_fd_pr__nfet_01v8 W=3.0 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58  $ conducts once Y leaves X, see below
XTP X AZB Y VDDR sky130_fd_pr__pfet_01v8 W=1.0 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ trims XTN's charge

* keeper
* The long device sits on the supply side with its gate on VSS, so Y drives
* only the small switch and not 14 fF of long gate. The keeper is held off
* during auto-zero, because Y then sits at trip and the half-on switch would
* lift the floating bitline.
XMKL K  VSS VDDR VDDR sky130_fd_pr__pfet_01v8 W=0.42 L=4    ad=0.122 as=0.122 pd=1.42 ps=1.42  $ 40x the off-cell leakage, a tenth of the cell
XMKA KA AZ  K    VDDR sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, off while AZ is high
XMKS BL Y   KA   VDDR sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum switch

* data stage
* An NMOS against a long PMOS load like the sense's, at half its current, so
* its threshold sits near the auto-zeroed trip at every corner (DC, 11 mV
* below at ff_hot to 19 mV above at ss_cold, with both switches on). Its footer is
* off during auto-zero, so D rests high without current and falls once, in
* a 0-read, as soon as Y rises past trip. At ss_cold a 1 after a single 0
* that follows a long run of 1s starts with X below trip, so D dips and only
* this load lifts it back before the latch takes the 1.
XDLS LD HOLD VDDR VDDR sky130_fd_pr__pfet_01v8 W=0.42 L=0.8  ad=0.122 as=0.122 pd=1.42 ps=1.42  $ with XDL, half the sense load's current
XDL  D  VSS  LD   VDDR sky130_fd_pr__pfet_01v8 W=0.42 L=1.95 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ the longest that the slice holds
XDN D  Y   G    VSS  sky130_fd_pr__nfet_01v8 W=1    L=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58  $ half the sense NMOS
XDF G  AZB VSS  VSS  sky130_fd_pr__nfet_01v8 W=1    L=0.15 ad=0.29  as=0.29  pd=2.58 ps=2.58  $ the sense footer's current density

.ends agorom_sense
