/* Hand-made excerpt in the form of the kit's Liberty, for the leakage test */
library ("tiny_ff") {
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    default_cell_leakage_power : 100.0;
    nom_voltage : 2.0000000000;
    cell ("sky130_fd_sc_hd__dfrtn_1") {
        area : 25.024;
        leakage_power () {
            value : 999.0;
            when : "RESET_B&!CLK_N&D&!Q";
        }
        cell_leakage_power : 30.000000000;
        pin ("Q") {
            direction : "output";
            function : "IQ";
        }
    }
    cell ("sky130_fd_sc_hd__inv_1") {
        area : 3.7536;
        cell_leakage_power : 4.0000000000;
        pin ("Y") {
            direction : "output";
            function : "(!A)";
        }
    }
    cell ("sky130_fd_sc_hd__conb_1") {
        area : 3.7536;
        pin ("HI") {
            direction : "output";
        }
    }
}
