/* Hand-written library of the ro post script tests: time in ns, capacitance in fF. */
library ("hand") {
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit (1, "ff");
    nom_voltage : 0.4;

    lu_table_template ("delay_2x2") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2");
        index_2 ("1, 2");
    }

    /* constant delays */
    cell ("hand_inv") {
        pin ("A") {
            direction : "input";
            capacitance : 1;
            rise_capacitance : 1;
            fall_capacitance : 1;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_2x2") {
                    index_1 ("1, 51");
                    index_2 ("1, 10");
                    values ("10, 10", \
                        "10, 10");
                }
                rise_transition ("delay_2x2") {
                    index_1 ("1, 51");
                    index_2 ("1, 10");
                    values ("20, 20", \
                        "20, 20");
                }
                cell_fall ("delay_2x2") {
                    index_1 ("1, 51");
                    index_2 ("1, 10");
                    values ("4, 4", \
                        "4, 4");
                }
                fall_transition ("delay_2x2") {
                    index_1 ("1, 51");
                    index_2 ("1, 10");
                    values ("8, 8", \
                        "8, 8");
                }
            }
        }
    }

    /* constant delays, three times those of hand_inv */
    cell ("hand_slow") {
        pin ("A") {
            direction : "input";
            capacitance : 1;
            rise_capacitance : 1;
            fall_capacitance : 1;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_2x2") {
                    index_1 ("1, 51");
                    index_2 ("1, 10");
                    values ("30, 30", \
                        "30, 30");
                }
                rise_transition ("delay_2x2") {
                    index_1 ("1, 51");
                    index_2 ("1, 10");
                    values ("20, 20", \
                        "20, 20");
                }
                cell_fall ("delay_2x2") {
                    index_1 ("1, 51");
                    index_2 ("1, 10");
                    values ("12, 12", \
                        "12, 12");
                }
                fall_transition ("delay_2x2") {
                    index_1 ("1, 51");
                    index_2 ("1, 10");
                    values ("8, 8", \
                        "8, 8");
                }
            }
        }
    }

    /* hand_inv with a rising slew of 49.5 ns, near the index's end of 51 */
    cell ("hand_edge") {
        pin ("A") {
            direction : "input";
            capacitance : 1;
            rise_capacitance : 1;
            fall_capacitance : 1;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_2x2") {
                    index_1 ("1, 51");
                    index_2 ("1, 10");
                    values ("10, 10", \
                        "10, 10");
                }
                rise_transition ("delay_2x2") {
                    index_1 ("1, 51");
                    index_2 ("1, 10");
                    values ("49.5, 49.5", \
                        "49.5, 49.5");
                }
                cell_fall ("delay_2x2") {
                    index_1 ("1, 51");
                    index_2 ("1, 10");
                    values ("4, 4", \
                        "4, 4");
                }
                fall_transition ("delay_2x2") {
                    index_1 ("1, 51");
                    index_2 ("1, 10");
                    values ("8, 8", \
                        "8, 8");
                }
            }
        }
    }

    /* delays linear in slew and load; unequal rise and fall capacitance */
    cell ("hand_plane") {
        pin ("A") {
            direction : "input";
            capacitance : 2.5;
            rise_capacitance : 2;
            fall_capacitance : 3;
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("delay_2x2") {
                    index_1 ("1, 51");
                    index_2 ("1, 10");
                    values ("6.2, 15.2", \
                        "16.2, 25.2");
                }
                rise_transition ("delay_2x2") {
                    index_1 ("1, 51");
                    index_2 ("1, 10");
                    values ("20, 20", \
                        "20, 20");
                }
                cell_fall ("delay_2x2") {
                    index_1 ("1, 51");
                    index_2 ("1, 10");
                    values ("2.6, 7.1", \
                        "7.6, 12.1");
                }
                fall_transition ("delay_2x2") {
                    index_1 ("1, 51");
                    index_2 ("1, 10");
                    values ("8, 8", \
                        "8, 8");
                }
            }
        }
    }

    /* one A arc for each level of B */
    cell ("hand_nand2") {
        pin ("A") {
            direction : "input";
            capacitance : 1;
            rise_capacitance : 1;
            fall_capacitance : 1;
        }
        pin ("B") {
            direction : "input";
            capacitance : 1;
            rise_capacitance : 1;
            fall_capacitance : 1;
        }
        pin ("Y") {
            direction : "output";
            function : "(!(A&B))";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "B";
                cell_rise ("delay_2x2") {
                    index_1 ("1, 51");
                    index_2 ("1, 10");
                    values ("10, 10", \
                        "10, 10");
                }
                rise_transition ("delay_2x2") {
                    index_1 ("1, 51");
                    index_2 ("1, 10");
                    values ("20, 20", \
                        "20, 20");
                }
                cell_fall ("delay_2x2") {
                    index_1 ("1, 51");
                    index_2 ("1, 10");
                    values ("4, 4", \
                        "4, 4");
                }
                fall_transition ("delay_2x2") {
                    index_1 ("1, 51");
                    index_2 ("1, 10");
                    values ("8, 8", \
                        "8, 8");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "!B";
                cell_rise ("delay_2x2") {
                    index_1 ("1, 51");
                    index_2 ("1, 10");
                    values ("100, 100", \
                        "100, 100");
                }
                rise_transition ("delay_2x2") {
                    index_1 ("1, 51");
                    index_2 ("1, 10");
                    values ("20, 20", \
                        "20, 20");
                }
                cell_fall ("delay_2x2") {
                    index_1 ("1, 51");
                    index_2 ("1, 10");
                    values ("100, 100", \
                        "100, 100");
                }
                fall_transition ("delay_2x2") {
                    index_1 ("1, 51");
                    index_2 ("1, 10");
                    values ("8, 8", \
                        "8, 8");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "A";
                cell_rise ("delay_2x2") {
                    index_1 ("1, 51");
                    index_2 ("1, 10");
                    values ("10, 10", \
                        "10, 10");
                }
                rise_transition ("delay_2x2") {
                    index_1 ("1, 51");
                    index_2 ("1, 10");
                    values ("20, 20", \
                        "20, 20");
                }
                cell_fall ("delay_2x2") {
                    index_1 ("1, 51");
                    index_2 ("1, 10");
                    values ("4, 4", \
                        "4, 4");
                }
                fall_transition ("delay_2x2") {
                    index_1 ("1, 51");
                    index_2 ("1, 10");
                    values ("8, 8", \
                        "8, 8");
                }
            }
        }
    }

    /* a buffer, so a loop of them does not invert */
    cell ("hand_buf") {
        pin ("A") {
            direction : "input";
            capacitance : 1;
            rise_capacitance : 1;
            fall_capacitance : 1;
        }
        pin ("Y") {
            direction : "output";
            function : "(A)";
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                cell_rise ("delay_2x2") {
                    index_1 ("1, 51");
                    index_2 ("1, 10");
                    values ("10, 10", \
                        "10, 10");
                }
                rise_transition ("delay_2x2") {
                    index_1 ("1, 51");
                    index_2 ("1, 10");
                    values ("20, 20", \
                        "20, 20");
                }
                cell_fall ("delay_2x2") {
                    index_1 ("1, 51");
                    index_2 ("1, 10");
                    values ("4, 4", \
                        "4, 4");
                }
                fall_transition ("delay_2x2") {
                    index_1 ("1, 51");
                    index_2 ("1, 10");
                    values ("8, 8", \
                        "8, 8");
                }
            }
        }
    }
}
