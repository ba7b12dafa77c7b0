library ("made_up_outputs") {
    time_unit : "1ps";
    capacitive_load_unit (1, ff);

    lu_table_template ("made_up_delay") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2, 3");
        index_2 ("1, 2, 3");
    }

    cell ("made_up_ha_wide_first") {
        pin ("A") {
            direction : "input";
            capacitance : 2.5;
        }
        pin ("COUT") {
            direction : "output";
            timing () {
                related_pin : "A";
                cell_rise ("made_up_delay") {
                    index_1 ("5.0, 20.0, 80.0");
                    index_2 ("0.5, 4.0, 60.0");
                    values ("10.0, 21.0, 104.0", \
                            "14.0, 26.0, 111.0", \
                            "29.0, 43.0, 134.0");
                }
            }
        }
        pin ("SUM") {
            direction : "output";
            timing () {
                related_pin : "A";
                cell_rise ("made_up_delay") {
                    index_1 ("5.0, 20.0, 80.0");
                    index_2 ("0.5, 4.0, 30.0");
                    values ("13.0, 25.0, 120.0", \
                            "17.0, 30.0, 127.0", \
                            "34.0, 49.0, 151.0");
                }
            }
        }
    }

    cell ("made_up_ha_wide_second") {
        pin ("A") {
            direction : "input";
            capacitance : 2.5;
        }
        pin ("COUT") {
            direction : "output";
            timing () {
                related_pin : "A";
                cell_rise ("made_up_delay") {
                    index_1 ("5.0, 20.0, 80.0");
                    index_2 ("0.5, 4.0, 30.0");
                    values ("10.0, 21.0, 104.0", \
                            "14.0, 26.0, 111.0", \
                            "29.0, 43.0, 134.0");
                }
            }
        }
        pin ("SUM") {
            direction : "output";
            timing () {
                related_pin : "A";
                cell_rise ("made_up_delay") {
                    index_1 ("5.0, 20.0, 80.0");
                    index_2 ("0.5, 4.0, 60.0");
                    values ("13.0, 25.0, 120.0", \
                            "17.0, 30.0, 127.0", \
                            "34.0, 49.0, 151.0");
                }
            }
        }
    }

    cell ("made_up_crossed") {
        pin ("A") {
            direction : "input";
            capacitance : 2.5;
        }
        pin ("COUT") {
            direction : "output";
            timing () {
                related_pin : "A";
                cell_rise ("made_up_delay") {
                    index_1 ("5.0, 20.0, 80.0");
                    index_2 ("0.5, 4.0, 30.0");
                    values ("10.0, 21.0, 104.0", \
                            "14.0, 26.0, 111.0", \
                            "29.0, 43.0, 134.0");
                }
            }
        }
        pin ("SUM") {
            direction : "output";
            timing () {
                related_pin : "A";
                cell_rise ("made_up_delay") {
                    index_1 ("5.0, 20.0, 80.0");
                    index_2 ("1.0, 8.0, 60.0");
                    values ("13.0, 25.0, 120.0", \
                            "17.0, 30.0, 127.0", \
                            "34.0, 49.0, 151.0");
                }
            }
        }
    }

    cell ("made_up_same_span") {
        pin ("A") {
            direction : "input";
            capacitance : 2.5;
        }
        pin ("COUT") {
            direction : "output";
            timing () {
                related_pin : "A";
                cell_rise ("made_up_delay") {
                    index_1 ("5.0, 20.0, 80.0");
                    index_2 ("0.5, 4.0, 30.0");
                    values ("10.0, 21.0, 104.0", \
                            "14.0, 26.0, 111.0", \
                            "29.0, 43.0, 134.0");
                }
            }
        }
        pin ("SUM") {
            direction : "output";
            timing () {
                related_pin : "A";
                cell_rise ("made_up_delay") {
                    index_1 ("5.0, 20.0, 80.0");
                    index_2 ("0.5, 8.0, 30.0");
                    values ("13.0, 25.0, 120.0", \
                            "17.0, 30.0, 127.0", \
                            "34.0, 49.0, 151.0");
                }
            }
        }
    }
}
