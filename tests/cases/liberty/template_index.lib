library ("made_up_templates") {
    time_unit : "1ps";
    capacitive_load_unit (1, ff);

    lu_table_template ("made_up_delay") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("5.0, 20.0, 80.0");
        index_2 ("0.5, 4.0, 30.0");
    }
    lu_table_template ("made_up_delay_swapped") {
        variable_1 : total_output_net_capacitance;
        variable_2 : input_net_transition;
        index_1 ("1.0, 8.0, 60.0");
        index_2 ("10.0, 40.0, 160.0");
    }
    lu_table_template ("made_up_constraint") {
        variable_1 : related_pin_transition;
        variable_2 : constrained_pin_transition;
        index_1 ("5.0, 20.0, 80.0");
        index_2 ("5.0, 20.0, 80.0");
    }

    cell ("made_up_inv") {
        pin ("A") {
            direction : "input";
            capacitance : 1.5;
        }
        pin ("Y") {
            direction : "output";
            timing () {
                related_pin : "A";
                cell_rise ("made_up_delay") {
                    values ("8.0, 17.0, 90.0", \
                            "12.0, 22.0, 96.0", \
                            "25.0, 37.0, 118.0");
                }
                cell_fall ("made_up_delay") {
                    values ("6.0, 13.0, 71.0", \
                            "10.0, 18.0, 77.0", \
                            "22.0, 31.0, 97.0");
                }
            }
        }
    }

    cell ("made_up_buf") {
        pin ("A") {
            direction : "input";
            capacitance : 1.6;
        }
        pin ("X") {
            direction : "output";
            timing () {
                related_pin : "A";
                cell_rise ("made_up_delay_swapped") {
                    values ("21.0, 26.0, 41.0", \
                            "30.0, 36.0, 52.0", \
                            "88.0, 95.0, 117.0");
                }
            }
        }
    }

    cell ("made_up_inv_own_loads") {
        pin ("A") {
            direction : "input";
            capacitance : 1.5;
        }
        pin ("Y") {
            direction : "output";
            timing () {
                related_pin : "A";
                cell_rise ("made_up_delay") {
                    index_2 ("0.25, 2.0, 15.0");
                    values ("7.0, 12.0, 52.0", \
                            "11.0, 17.0, 58.0", \
                            "24.0, 31.0, 79.0");
                }
            }
        }
    }

    cell ("made_up_latch_check") {
        pin ("D") {
            direction : "input";
            capacitance : 1.4;
        }
        pin ("Q") {
            direction : "output";
            timing () {
                related_pin : "D";
                cell_rise ("made_up_constraint") {
                    values ("3.0, 4.0, 9.0", \
                            "5.0, 6.0, 12.0", \
                            "10.0, 13.0, 21.0");
                }
            }
        }
    }

    cell ("made_up_undefined_template") {
        pin ("A") {
            direction : "input";
            capacitance : 1.5;
        }
        pin ("Y") {
            direction : "output";
            timing () {
                related_pin : "A";
                cell_rise ("made_up_missing") {
                    index_1 ("5.0, 20.0, 80.0");
                    index_2 ("0.5, 4.0, 30.0");
                    values ("8.0, 17.0, 90.0", \
                            "12.0, 22.0, 96.0", \
                            "25.0, 37.0, 118.0");
                }
            }
        }
    }
}
