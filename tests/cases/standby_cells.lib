/* Two made-up cells for the standby power estimator's known answers */
library (standby_cells) {
    voltage_unit : "1V";
    capacitive_load_unit(1.0000000000, "pf");
    nom_voltage : 1.8000000000;
    cell ("kit_flop") {
        pin ("CLK") {
            capacitance : 0.0020000000;
            clock : "true";
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0000000000, 0.2000000000");
                    values("0.0200000000, 0.0200000000");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0000000000, 0.2000000000");
                    values("0.0100000000, 0.0300000000");
                }
            }
        }
        pin ("D") {
            capacitance : 0.0050000000;
        }
    }
    cell ("kit_gate") {
        pin ("CLK") {
            capacitance : 0.0010000000;
            internal_power () {
                fall_power ("power_inputs_1") {
                    index_1("0.0500000000, 0.1500000000");
                    values("0.0100000000, 0.0300000000");
                }
                rise_power ("power_inputs_1") {
                    index_1("0.0500000000, 0.1500000000");
                    values("0.0050000000, 0.0050000000");
                }
            }
        }
    }
}
