/* Made-up cells for the SPEF round trip of the wire stage; no number here comes from an ngspice run. */
library ("sard_wires_demo") {
  technology ("cmos");
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, "pf");
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  default_max_transition : 1.5;
  nom_process : 1.0;
  nom_voltage : 1.8;
  nom_temperature : 25;
  default_operating_conditions : "tt_025C_1v80";
  operating_conditions ("tt_025C_1v80") {
    process : 1.0;
    voltage : 1.8;
    temperature : 25;
  }
  lu_table_template ("delay_demo") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.5");
    index_2 ("0.001, 0.1");
  }
  cell ("sky130_fd_sc_hd__demo_inv") {
    area : 3.75;
    pin ("A") {
      direction : "input";
      capacitance : 0.002;
    }
    pin ("Y") {
      direction : "output";
      function : "(!A)";
      max_capacitance : 0.5;
      timing () {
        related_pin : "A";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("delay_demo") {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.1");
          values ("0.02, 0.30", "0.06, 0.36");
        }
        rise_transition ("delay_demo") {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.1");
          values ("0.015, 0.45", "0.05, 0.48");
        }
        cell_fall ("delay_demo") {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.1");
          values ("0.02, 0.25", "0.05, 0.30");
        }
        fall_transition ("delay_demo") {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.1");
          values ("0.012, 0.40", "0.045, 0.42");
        }
      }
    }
  }
  cell ("sky130_fd_sc_hd__demo_buf") {
    area : 5.0;
    pin ("A") {
      direction : "input";
      capacitance : 0.0015;
    }
    pin ("X") {
      direction : "output";
      function : "A";
      max_capacitance : 0.5;
      timing () {
        related_pin : "A";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_rise ("delay_demo") {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.1");
          values ("0.04, 0.32", "0.09, 0.40");
        }
        rise_transition ("delay_demo") {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.1");
          values ("0.015, 0.45", "0.05, 0.48");
        }
        cell_fall ("delay_demo") {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.1");
          values ("0.04, 0.27", "0.08, 0.33");
        }
        fall_transition ("delay_demo") {
          index_1 ("0.01, 0.5");
          index_2 ("0.001, 0.1");
          values ("0.012, 0.40", "0.045, 0.42");
        }
      }
    }
  }
}
