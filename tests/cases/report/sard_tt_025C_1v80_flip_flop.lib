/* Made up for the report tests: the header of a sard Liberty and sky130_fd_sc_hd__sdfxtp_1 with pin capacitances only. */
library ("sard_tt_025C_1v80_flip_flop") {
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
  cell ("sky130_fd_sc_hd__sdfxtp_1") {
    area : 26.2752000;
    ff ("IQ", "IQ_N") {
      clocked_on : "CLK";
      next_state : "(D&!SCE) | (SCD&SCE)";
    }
    pin ("CLK") {
      direction : "input";
      clock : "true";
      capacitance : 0.0018000;
    }
    pin ("D") {
      direction : "input";
      capacitance : 0.0017000;
    }
    pin ("Q") {
      direction : "output";
      function : "IQ";
    }
    pin ("SCD") {
      direction : "input";
      capacitance : 0.0018000;
    }
    pin ("SCE") {
      direction : "input";
      capacitance : 0.0034000;
    }
  }
}
