/* ============================================================================================
   seq_energy_known.lib  known-answer cells of the Liberty energy estimate
   ============================================================================================ */
library ("known") {
    time_unit : "1ns";
    voltage_unit : "1V";
    leakage_power_unit : "1nW";
    current_unit : "1mA";
    capacitive_load_unit(1.0000000000, "pf");
    operating_conditions ("known_1v80") {
        voltage : 1.8000000000;
        temperature : 25.000000000;
    }
    cell ("drv") {
        cell_leakage_power : 0.0;
        pin ("A") {
            capacitance : 0.0010000000;
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            function : "A";
            internal_power () {
                related_pin : "A";
                rise_power ("scalar") {
                    values("0.0000000000");
                }
                fall_power ("scalar") {
                    values("0.0000000000");
                }
            }
            timing () {
                related_pin : "A";
                rise_transition ("tr") {
                    index_1("0.0100000000, 1.0000000000");
                    index_2("0.0010000000, 0.1000000000");
                    values("0.0500000000, 0.5000000000", \
                           "0.0500000000, 0.5000000000");
                }
                fall_transition ("tr") {
                    index_1("0.0100000000, 1.0000000000");
                    index_2("0.0010000000, 0.1000000000");
                    values("0.0500000000, 0.5000000000", \
                           "0.0500000000, 0.5000000000");
                }
            }
        }
    }
    /* a sink of 10 fF whose own energy differs by edge: 2 fJ rising, 5 fJ falling */
    cell ("sink") {
        cell_leakage_power : 0.0;
        pin ("A") {
            capacitance : 0.0100000000;
            direction : "input";
            internal_power () {
                rise_power ("power_inputs_1") {
                    index_1("0.0100000000, 1.0000000000");
                    values("0.0020000000, 0.0020000000");
                }
                fall_power ("power_inputs_1") {
                    index_1("0.0100000000, 1.0000000000");
                    values("0.0050000000, 0.0050000000");
                }
            }
        }
    }
    /* two inputs whose arcs to X cost 1 fJ (from A) and 3 fJ (from B), 100 nW leakage */
    cell ("two") {
        cell_leakage_power : 100.0;
        pin ("A") {
            capacitance : 0.0010000000;
            direction : "input";
        }
        pin ("B") {
            capacitance : 0.0010000000;
            direction : "input";
        }
        pin ("X") {
            direction : "output";
            function : "A&B";
            internal_power () {
                related_pin : "A";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 1.0000000000");
                    index_2("0.0010000000, 0.1000000000");
                    values("0.0010000000, 0.0010000000", \
                           "0.0010000000, 0.0010000000");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 1.0000000000");
                    index_2("0.0010000000, 0.1000000000");
                    values("0.0010000000, 0.0010000000", \
                           "0.0010000000, 0.0010000000");
                }
            }
            internal_power () {
                related_pin : "B";
                rise_power ("power_outputs_1") {
                    index_1("0.0100000000, 1.0000000000");
                    index_2("0.0010000000, 0.1000000000");
                    values("0.0030000000, 0.0030000000", \
                           "0.0030000000, 0.0030000000");
                }
                fall_power ("power_outputs_1") {
                    index_1("0.0100000000, 1.0000000000");
                    index_2("0.0010000000, 0.1000000000");
                    values("0.0030000000, 0.0030000000", \
                           "0.0030000000, 0.0030000000");
                }
            }
            timing () {
                related_pin : "A";
                rise_transition ("tr") {
                    values("0.0500000000");
                }
                fall_transition ("tr") {
                    values("0.0500000000");
                }
            }
        }
    }
}
