* ----------------------------------------------------------------------------
* agorom_pgood.spice  VDDR half-rail power-good flag
* ----------------------------------------------------------------------------

.subckt agorom_pgood VDDR PG VDD VSS

* The first stage runs on VDD with VDDR as its input, so it cannot trip much
* above VDD minus a PMOS threshold. PG therefore flags a rising rail only.

* skewed sense inverter
XMP1 pg_bar VDDR   VDD VDD sky130_fd_pr__pfet_01v8 W=2    L=0.3  ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong, trip 38% to 58% of VDD
XMN1 pg_bar VDDR   VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=3    ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, weak, raises trip

* output inverter
XMP2 PG     pg_bar VDD VDD sky130_fd_pr__pfet_01v8 W=1    L=0.3  ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives one kit cell input
XMN2 PG     pg_bar VSS VSS sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum

.ends agorom_pgood
