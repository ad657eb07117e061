* ----------------------------------------------------------------------------
* agorom_replica.spice  replica column that times the latch strobe
* ----------------------------------------------------------------------------
.subckt agorom_replica RWL AZ AZB KICK PRE FOOT HOLD RD VDDR VSS

* cells
* Row 0 is programmed and read on every cycle. The other fifteen are
* programmed too with their gates on VSS, so the bitline carries the
* junctions and the leakage of the fullest column.
XC0  RWL BL VSS agorom_cell_p
XC1  VSS BL VSS agorom_cell_p
XC2  VSS BL VSS agorom_cell_p
XC3  VSS BL VSS agorom_cell_p
XC4  VSS BL VSS agorom_cell_p
XC5  VSS BL VSS agorom_cell_p
XC6  VSS BL VSS agorom_cell_p
XC7  VSS BL VSS agorom_cell_p
XC8  VSS BL VSS agorom_cell_p
XC9  VSS BL VSS agorom_cell_p
XC10 VSS BL VSS agorom_cell_p
XC11 VSS BL VSS agorom_cell_p
XC12 VSS BL VSS agorom_cell_p
XC13 VSS BL VSS agorom_cell_p
XC14 VSS BL VSS agorom_cell_p
XC15 VSS BL VSS agorom_cell_p

* extra bitline load
* Three Ck-sized MIM units beyond a drawn column's wiring slow the replica's
* 0 about 0.3 ns past the drawn column's at ss_cold, which is the strobe's
* margin for the sense's mismatch.
XCL0 BL VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2  $ 9.2 fF each
XCL1 BL VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCL2 BL VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* wires of a drawn column (estimate)
CWBL BL VSS 15f
CWX  X  VSS 15f

* sense
XS BL X Y RD AZ AZB KICK PRE FOOT HOLD VDDR VSS agorom_sense

* RD reset
* RD drives the strobe's first inverter, 3.5 um of gate against 1.5 um on a
* column's D, and the data stage's long load alone took RD back up in 7.3 ns
* of the 10 ns low half at sf_cold. This PMOS restores it during auto-zero,
* while AZB holds the data stage's footer off, and is off before the read.
XRST RD AZB VDDR VDDR sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum, RD back up within 0.5 ns

.ends agorom_replica
