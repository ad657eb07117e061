* ----------------------------------------------------------------------------
* access_fixture.spice  supplies, read history, core and output loads of the
*                       access bench and of its plot copy
* ----------------------------------------------------------------------------
* Included by benches/access.sp and benches/plots/access.sp, after the core's
* netlists, so the plot shows the very history that the access bench reads.

.include $ROOT/benches/host_loads.spice

* 50 MHz CLK, rising at 30 ns and every 20 ns after
VCLK CLKS 0 pulse(0 {vdd} 29.9n 200p 200p 9.8n 20n)
RCLK CLKS CLK 50

* rows by cycle: 5 5 - - 0 1 2 3 4 0 1 5 5 4 5
* Bit 0 reads 1 and 1, then RDEN is low for two cycles, so the sense is off
* and X and Y rise to VDDR. The first read after RDEN is a 0 after a 1, and
* seven 0s follow it, the last a 0 after six 0s. Then a 1 after seven 0s, a
* 1 after a 1, a 0 after a 1 and a 1 after a 0. RDEN and A move 1 ns after
* a CLK fall, as the sequencer's flops move them. After the last read READY
* rises with RDEN's fall, and the core idles for two cycles.
VSLEEP SLEEPS 0 0
RSLEEP SLEEPS SLEEP 50
VRDEN RDENS 0 pwl(0 0 20.5n 0 20.7n {vdd} 61n {vdd} 61.2n 0 101n 0 101.2n {vdd} 321n {vdd} 321.2n 0)
RRDEN RDENS RDEN 50
VREADY READYS 0 pwl(0 0 321n 0 321.2n {vdd})
RREADY READYS READY 50
VA0 A0S 0 pwl(0 {vdd} 101n {vdd} 101.2n 0 121n 0 121.2n {vdd} 141n {vdd} 141.2n 0
+ 161n 0 161.2n {vdd} 181n {vdd} 181.2n 0 221n 0 221.2n {vdd} 281n {vdd} 281.2n 0
+ 301n 0 301.2n {vdd})
RA0 A0S A0 50
VA1 A1S 0 pwl(0 0 141n 0 141.2n {vdd} 181n {vdd} 181.2n 0)
RA1 A1S A1 50
VA2 A2S 0 pwl(0 {vdd} 101n {vdd} 101.2n 0 181n 0 181.2n {vdd} 201n {vdd} 201.2n 0
+ 241n 0 241.2n {vdd})
RA2 A2S A2 50
VA3 A3S 0 0
RA3 A3S A3 50

XCORE CLK SLEEP RDEN READY A0 A1 A2 A3 PG Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 VDD VSS agorom_core

* the PG output
XLPG PG VSS VSS VHOST VHOST NPG sky130_fd_sc_hd__buf_1
