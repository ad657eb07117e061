* ----------------------------------------------------------------------------
* macro_fixture.spice  supplies, wake sequence and output loads of the whole
*                      macro
* ----------------------------------------------------------------------------
* Included by benches/wake.sp and benches/power.sp, after the netlists of the
* array, the core and the macro, so both read the same wake and cycles.

.include $ROOT/benches/host_loads.spice

* 50 MHz CLK, held low for 300 ns from the fall at 420 ns, late in the first
* wake's reads, so that the columns settle at their trip points
VCLK CLKS 0 pwl(0 0 9.9n 0 10.1n {vdd} 19.9n {vdd} 20.1n 0 29.9n 0 30.1n {vdd} 39.9n {vdd}
+ 40.1n 0 49.9n 0 50.1n {vdd} 59.9n {vdd} 60.1n 0 69.9n 0 70.1n {vdd} 79.9n {vdd}
+ 80.1n 0 89.9n 0 90.1n {vdd} 99.9n {vdd} 100.1n 0 109.9n 0 110.1n {vdd} 119.9n {vdd}
+ 120.1n 0 129.9n 0 130.1n {vdd} 139.9n {vdd} 140.1n 0 149.9n 0 150.1n {vdd} 159.9n {vdd}
+ 160.1n 0 169.9n 0 170.1n {vdd} 179.9n {vdd} 180.1n 0 189.9n 0 190.1n {vdd} 199.9n {vdd}
+ 200.1n 0 209.9n 0 210.1n {vdd} 219.9n {vdd} 220.1n 0 229.9n 0 230.1n {vdd} 239.9n {vdd}
+ 240.1n 0 249.9n 0 250.1n {vdd} 259.9n {vdd} 260.1n 0 269.9n 0 270.1n {vdd} 279.9n {vdd}
+ 280.1n 0 289.9n 0 290.1n {vdd} 299.9n {vdd} 300.1n 0 309.9n 0 310.1n {vdd} 319.9n {vdd}
+ 320.1n 0 329.9n 0 330.1n {vdd} 339.9n {vdd} 340.1n 0 349.9n 0 350.1n {vdd} 359.9n {vdd}
+ 360.1n 0 369.9n 0 370.1n {vdd} 379.9n {vdd} 380.1n 0 389.9n 0 390.1n {vdd} 399.9n {vdd}
+ 400.1n 0 409.9n 0 410.1n {vdd} 419.9n {vdd} 420.1n 0 729.9n 0 730.1n {vdd} 739.9n {vdd}
+ 740.1n 0 749.9n 0 750.1n {vdd} 759.9n {vdd} 760.1n 0 769.9n 0 770.1n {vdd} 779.9n {vdd}
+ 780.1n 0 789.9n 0 790.1n {vdd} 799.9n {vdd} 800.1n 0 809.9n 0 810.1n {vdd} 819.9n {vdd}
+ 820.1n 0 829.9n 0 830.1n {vdd} 839.9n {vdd} 840.1n 0 849.9n 0 850.1n {vdd} 859.9n {vdd}
+ 860.1n 0 869.9n 0 870.1n {vdd} 879.9n {vdd} 880.1n 0 889.9n 0 890.1n {vdd} 899.9n {vdd}
+ 900.1n 0 909.9n 0 910.1n {vdd} 919.9n {vdd} 920.1n 0 929.9n 0 930.1n {vdd} 939.9n {vdd}
+ 940.1n 0 949.9n 0 950.1n {vdd} 959.9n {vdd} 960.1n 0 969.9n 0 970.1n {vdd} 979.9n {vdd}
+ 980.1n 0 989.9n 0 990.1n {vdd} 999.9n {vdd} 1000.1n 0 1009.9n 0 1010.1n {vdd} 1019.9n {vdd}
+ 1020.1n 0 1029.9n 0 1030.1n {vdd} 1039.9n {vdd} 1040.1n 0 1049.9n 0 1050.1n {vdd} 1059.9n {vdd}
+ 1060.1n 0)
RCLK CLKS CLK 50

* PD falls 0.5 ns after a CLK fall, the worst phase for the wake-up. The
* second wake is cut by PD rising 1 ns before the fall that samples row 3.
VPD PDS 0 pwl(0 {vdd} 60.5n {vdd} 60.7n 0 800.5n 0 800.7n {vdd} 840.5n {vdd} 840.7n 0
+ 999.0n 0 999.2n {vdd})
RPD PDS PD 50

* macro
XDUT CLK PD Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 A0 A1 A2 A3 QV READY VDD VSS agorom

* the address, QV and READY outputs
XLA0  A0    VSS VSS VHOST VHOST NA0   sky130_fd_sc_hd__buf_1
XLA1  A1    VSS VSS VHOST VHOST NA1   sky130_fd_sc_hd__buf_1
XLA2  A2    VSS VSS VHOST VHOST NA2   sky130_fd_sc_hd__buf_1
XLA3  A3    VSS VSS VHOST VHOST NA3   sky130_fd_sc_hd__buf_1
XLQV  QV    VSS VSS VHOST VHOST NQV   sky130_fd_sc_hd__buf_1
XLRDY READY VSS VSS VHOST VHOST NRDY  sky130_fd_sc_hd__buf_1
