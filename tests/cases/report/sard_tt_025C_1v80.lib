/* Written by sard from its own ngspice runs (** ngspice-45 : Circuit level simulation program) on Magic RC extractions of the sky130A layouts, corner tt_025C_1v80. */
library ("sard_tt_025C_1v80") {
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
    index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
    index_2 ("0.0005000, 0.0018730, 0.0070162, 0.0262825, 0.0984538, 0.3688060, 1.3815400");
  }
  cell ("sky130_fd_sc_hd__clkinv_8") {
    area : 16.2656000;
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
      capacitance : 0.0242242;
      rise_capacitance : 0.0242272;
      fall_capacitance : 0.0242212;
      max_transition : 1.5000000;
    }
    pin ("Y") {
      direction : "output";
      function : "(!A)";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_capacitance : 1.3815400;
      timing () {
        related_pin : "A";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("delay_clkinv_8") {
          index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
          index_2 ("0.0005000, 0.0018730, 0.0070162, 0.0262825, 0.0984538, 0.3688060, 1.3815400");
          values ( \
            "0.0190974, 0.0202943, 0.0245684, 0.0392853, 0.0919936, 0.2869515, 1.0158370", \
            "0.0248242, 0.0259669, 0.0301481, 0.0450104, 0.0980556, 0.2932331, 1.0223620", \
            "0.0373144, 0.0388618, 0.0439594, 0.0585981, 0.1117784, 0.3071908, 1.0364310", \
            "0.0566716, 0.0590835, 0.0670063, 0.0887435, 0.1434071, 0.3390287, 1.0684410", \
            "0.0873748, 0.0911781, 0.1037629, 0.1384296, 0.2154680, 0.4124011, 1.1419870", \
            "0.1371235, 0.1429024, 0.1623231, 0.2173319, 0.3407516, 0.5822282, 1.3116300", \
            "0.2223744, 0.2308472, 0.2596545, 0.3437050, 0.5404398, 0.9226858, 1.7035540" );
        }
        rise_transition ("delay_clkinv_8") {
          index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
          index_2 ("0.0005000, 0.0018730, 0.0070162, 0.0262825, 0.0984538, 0.3688060, 1.3815400");
          values ( \
            "0.0128694, 0.0143660, 0.0200661, 0.0412049, 0.1190140, 0.4073292, 1.4860900", \
            "0.0130129, 0.0144844, 0.0201408, 0.0413096, 0.1190393, 0.4073127, 1.4860830", \
            "0.0196748, 0.0204742, 0.0241969, 0.0420190, 0.1190385, 0.4073133, 1.4860830", \
            "0.0322706, 0.0337503, 0.0388527, 0.0538426, 0.1200216, 0.4073116, 1.4860830", \
            "0.0543808, 0.0566056, 0.0640302, 0.0853721, 0.1427034, 0.4072462, 1.4860840", \
            "0.0917475, 0.0953371, 0.1073681, 0.1408729, 0.2179580, 0.4379834, 1.4860840", \
            "0.1566166, 0.1620390, 0.1806282, 0.2346469, 0.3558174, 0.6041513, 1.5043040" );
        }
        cell_fall ("delay_clkinv_8") {
          index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
          index_2 ("0.0005000, 0.0018730, 0.0070162, 0.0262825, 0.0984538, 0.3688060, 1.3815400");
          values ( \
            "0.0199346, 0.0211615, 0.0255168, 0.0404105, 0.0933442, 0.2890523, 1.0203650", \
            "0.0240779, 0.0252678, 0.0295959, 0.0447548, 0.0981260, 0.2940766, 1.0255630", \
            "0.0329403, 0.0345605, 0.0399624, 0.0554458, 0.1091652, 0.3054629, 1.0370890", \
            "0.0442144, 0.0466536, 0.0548068, 0.0779270, 0.1348248, 0.3314623, 1.0633190", \
            "0.0562268, 0.0599442, 0.0724098, 0.1078994, 0.1906234, 0.3913828, 1.1234180", \
            "0.0623303, 0.0679347, 0.0868549, 0.1414053, 0.2694340, 0.5309037, 1.2621590", \
            "0.0458841, 0.0541656, 0.0823083, 0.1646846, 0.3620765, 0.7666048, 1.5841070" );
        }
        fall_transition ("delay_clkinv_8") {
          index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
          index_2 ("0.0005000, 0.0018730, 0.0070162, 0.0262825, 0.0984538, 0.3688060, 1.3815400");
          values ( \
            "0.0122046, 0.0135830, 0.0188472, 0.0386386, 0.1122176, 0.3848721, 1.4042480", \
            "0.0122441, 0.0135342, 0.0188149, 0.0386763, 0.1122500, 0.3848667, 1.4042450", \
            "0.0188111, 0.0199601, 0.0233538, 0.0397381, 0.1122337, 0.3848671, 1.4042440", \
            "0.0307113, 0.0322765, 0.0376038, 0.0538050, 0.1143676, 0.3848566, 1.4042450", \
            "0.0517489, 0.0541126, 0.0620115, 0.0847675, 0.1434936, 0.3852981, 1.4042450", \
            "0.0875324, 0.0912068, 0.1035199, 0.1383741, 0.2208308, 0.4318857, 1.4042440", \
            "0.1507470, 0.1562481, 0.1749193, 0.2289081, 0.3545309, 0.6211213, 1.4456290" );
        }
      }
    }
  }
}
