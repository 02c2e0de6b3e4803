/* Test input for tests/test_energy.py, written by hand: input capacitances in round figures only. */
library ("energy_pins") {
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit (1, "ff");
    nom_voltage : 0.4;

    cell ("mustick_cm_inv_1") {
        pin ("A") {
            direction : "input";
            rise_capacitance : 0.8;
            fall_capacitance : 1.2;
        }
        pin ("Y") {
            direction : "output";
        }
    }
    cell ("mustick_cm_nand2_1") {
        pin ("A") {
            direction : "input";
            capacitance : 2;
        }
        pin ("B") {
            direction : "input";
            capacitance : 3;
        }
        pin ("Y") {
            direction : "output";
        }
    }
}
