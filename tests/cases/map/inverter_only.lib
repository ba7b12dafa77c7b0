/* Table numbers in this file are made up for the sard map test and come from no ngspice run. */
library ("sard_map_inverter") {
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
  default_max_transition : 1.5000000;
  nom_process : 1.0;
  nom_voltage : 1.8;
  nom_temperature : 25;
  default_operating_conditions : "tt_025C_1v80";
  operating_conditions ("tt_025C_1v80") {
    process : 1.0;
    voltage : 1.8;
    temperature : 25;
  }
  voltage_map ("VPWR", 1.8);
  voltage_map ("VPB", 1.8);
  voltage_map ("VGND", 0);
  voltage_map ("VNB", 0);
  lu_table_template ("delay_clkinv_8") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0100000, 0.1500000, 1.5000000");
    index_2 ("0.0005000, 0.0300000, 0.5000000");
  }
  cell ("sky130_fd_sc_hd__clkinv_8") {
    area : 16.0000000;
    pg_pin ("VGND") {
      pg_type : "primary_ground";
      voltage_name : "VGND";
    }
    pg_pin ("VNB") {
      pg_type : "pwell";
      voltage_name : "VNB";
    }
    pg_pin ("VPB") {
      pg_type : "nwell";
      voltage_name : "VPB";
    }
    pg_pin ("VPWR") {
      pg_type : "primary_power";
      voltage_name : "VPWR";
    }
    pin ("A") {
      direction : "input";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.0020000;
      rise_capacitance : 0.0020000;
      fall_capacitance : 0.0020000;
      max_transition : 1.5000000;
    }
    pin ("Y") {
      direction : "output";
      function : "(!A)";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_capacitance : 0.5000000;
      timing () {
        related_pin : "A";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("delay_clkinv_8") {
          index_1 ("0.0100000, 0.1500000, 1.5000000");
          index_2 ("0.0005000, 0.0300000, 0.5000000");
          values ( \
            "0.0200000, 0.0536000, 0.3000000", \
            "0.0440000, 0.0783200, 0.3300000", \
            "0.1000000, 0.1360000, 0.4000000" );
        }
        rise_transition ("delay_clkinv_8") {
          index_1 ("0.0100000, 0.1500000, 1.5000000");
          index_2 ("0.0005000, 0.0300000, 0.5000000");
          values ( \
            "0.0150000, 0.0672000, 0.4500000", \
            "0.0465000, 0.0967200, 0.4650000", \
            "0.1200000, 0.1656000, 0.5000000" );
        }
        cell_fall ("delay_clkinv_8") {
          index_1 ("0.0100000, 0.1500000, 1.5000000");
          index_2 ("0.0005000, 0.0300000, 0.5000000");
          values ( \
            "0.0200000, 0.0476000, 0.2500000", \
            "0.0380000, 0.0670400, 0.2800000", \
            "0.0800000, 0.1124000, 0.3500000" );
        }
        fall_transition ("delay_clkinv_8") {
          index_1 ("0.0100000, 0.1500000, 1.5000000");
          index_2 ("0.0005000, 0.0300000, 0.5000000");
          values ( \
            "0.0120000, 0.0585600, 0.4000000", \
            "0.0414000, 0.0862320, 0.4150000", \
            "0.1100000, 0.1508000, 0.4500000" );
        }
      }
    }
  }
}
