library ("made_up_lib") {
    define(made_up_flag, cell, string);
    technology ("cmos");
    delay_model : table_lookup;

    /* Units */
    time_unit : "1ps";
    voltage_unit : "1V";
    current_unit : "1uA";
    pulling_resistance_unit : "1ohm";
    leakage_power_unit : "1pW";
    capacitive_load_unit (1, ff);

    /* Measurement points */
    input_threshold_pct_rise : 45.0;
    input_threshold_pct_fall : 55.0;
    output_threshold_pct_rise : 48.0;
    output_threshold_pct_fall : 52.0;
    slew_lower_threshold_pct_rise : 10.0;
    slew_lower_threshold_pct_fall : 15.0;
    slew_upper_threshold_pct_rise : 90.0;
    slew_upper_threshold_pct_fall : 85.0;

    /* Operating point */
    nom_process : 1.0;
    nom_temperature : -40.0;
    nom_voltage : 1.2;

    lu_table_template (made_up_delay) {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("1, 2, 3");
        index_2 ("1, 2, 3");
    }

    cell ("made_up_nand2") {
        area : 4.5;
        made_up_flag : "yes";
        pin ("A") {
            direction : "input";
            capacitance : 2.1;
            rise_capacitance : 2.2;
            fall_capacitance : 2.0;
        }
        pin ("B") {
            direction : input;
            capacitance : 2.3;
        }
        pin ("Y") {
            direction : "output";
            function : "!(A & B)";
            timing () {
                related_pin : "A";
                cell_rise ("made_up_delay") {
                    index_1 ("5.0, 20.0, 80.0");
                    index_2 ("0.5, 4.0, 30.0");
                    values ("11.0, 24.0, 130.0", \
                            "15.0, 29.0, 137.0", \
                            "31.0, 47.0, 161.0");
                }
                cell_fall ("made_up_delay") {
                    index_1 ("5.0, 20.0, 80.0");
                    index_2 ("0.5, 4.0, 30.0");
                    values ("9.0, 19.0, 98.0", \
                            "13.0, 23.0, 104.0", \
                            "27.0, 39.0, 126.0");
                }
            }
            timing () {
                related_pin : "B"; // second input is a little slower
                cell_rise ("made_up_delay") {
                    index_1 ("5.0, 20.0, 80.0");
                    index_2 ("0.5, 4.0, 30.0");
                    values ("12.0, 26.0, 133.0", \
                            "16.0, 31.0, 140.0", \
                            "33.0, 50.0, 165.0");
                }
            }
        }
    }

    cell ("made_up_tbuf") {
        area : 7.5;
        pin ("A") {
            direction : "input";
            capacitance : 1.9;
        }
        pin ("TE_B") {
            direction : "input";
            capacitance : 3.4;
            rise_capacitance : 3.5;
            fall_capacitance : 3.3;
        }
        pin ("Z") {
            direction : "output";
            three_state : "TE_B";
            capacitance : 1.7;
            function : "A";
            timing () {
                related_pin : "A";
                cell_rise ("made_up_delay") {
                    index_1 ("5.0, 20.0, 80.0");
                    index_2 ("0.5, 4.0, 30.0");
                    values ("14.0, 27.0, 139.0", \
                            "18.0, 32.0, 146.0", \
                            "35.0, 52.0, 170.0");
                }
            }
        }
    }
}
