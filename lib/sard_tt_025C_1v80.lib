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
      capacitance : 0.0221498;
      rise_capacitance : 0.0221637;
      fall_capacitance : 0.0221359;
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
            "0.0164598, 0.0177288, 0.0221578, 0.0370336, 0.0897969, 0.2847394, 1.0135870", \
            "0.0224052, 0.0235550, 0.0277723, 0.0427273, 0.0958176, 0.2909673, 1.0196160", \
            "0.0336742, 0.0354635, 0.0411551, 0.0563291, 0.1095397, 0.3049483, 1.0339940", \
            "0.0509693, 0.0537695, 0.0626655, 0.0858433, 0.1411638, 0.3367917, 1.0661220", \
            "0.0784390, 0.0828062, 0.0968684, 0.1338735, 0.2128995, 0.4101643, 1.1397180", \
            "0.1237121, 0.1302340, 0.1516534, 0.2100793, 0.3367539, 0.5799849, 1.3093850", \
            "0.2028783, 0.2123131, 0.2437603, 0.3324858, 0.5340713, 0.9194657, 1.7013190" );
        }
        rise_transition ("delay_clkinv_8") {
          index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
          index_2 ("0.0005000, 0.0018730, 0.0070162, 0.0262825, 0.0984538, 0.3688060, 1.3815400");
          values ( \
            "0.0097747, 0.0112924, 0.0170130, 0.0382470, 0.1161271, 0.4044557, 1.4832290", \
            "0.0103806, 0.0116269, 0.0171227, 0.0383695, 0.1161678, 0.4044572, 1.4832330", \
            "0.0180470, 0.0190517, 0.0221739, 0.0393683, 0.1161675, 0.4044564, 1.4832250", \
            "0.0289616, 0.0306208, 0.0361772, 0.0519560, 0.1173256, 0.4044535, 1.4832330", \
            "0.0492113, 0.0517738, 0.0600620, 0.0826665, 0.1405895, 0.4043822, 1.4832340", \
            "0.0834724, 0.0875163, 0.1008505, 0.1366495, 0.2155745, 0.4355872, 1.4832360", \
            "0.1443660, 0.1502963, 0.1704612, 0.2276554, 0.3521589, 0.6021595, 1.5016460" );
        }
        cell_fall ("delay_clkinv_8") {
          index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
          index_2 ("0.0005000, 0.0018730, 0.0070162, 0.0262825, 0.0984538, 0.3688060, 1.3815400");
          values ( \
            "0.0172669, 0.0185526, 0.0230610, 0.0381203, 0.0911002, 0.2867925, 1.0178920", \
            "0.0215778, 0.0227773, 0.0271523, 0.0424225, 0.0958714, 0.2918115, 1.0229740", \
            "0.0292104, 0.0310448, 0.0370046, 0.0531390, 0.1069021, 0.3032164, 1.0347000", \
            "0.0385613, 0.0413337, 0.0503442, 0.0748305, 0.1325682, 0.3292224, 1.0610230", \
            "0.0476158, 0.0518265, 0.0655768, 0.1031777, 0.1878547, 0.3891453, 1.1211600", \
            "0.0494086, 0.0557091, 0.0764786, 0.1341514, 0.2652185, 0.5286147, 1.2599180", \
            "0.0268793, 0.0361092, 0.0668177, 0.1536883, 0.3555947, 0.7631514, 1.5818780" );
        }
        fall_transition ("delay_clkinv_8") {
          index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
          index_2 ("0.0005000, 0.0018730, 0.0070162, 0.0262825, 0.0984538, 0.3688060, 1.3815400");
          values ( \
            "0.0092516, 0.0106314, 0.0159066, 0.0357438, 0.1093862, 0.3820720, 1.4014630", \
            "0.0097181, 0.0108923, 0.0158604, 0.0357783, 0.1094237, 0.3820727, 1.4014560", \
            "0.0162097, 0.0174836, 0.0213993, 0.0371621, 0.1094068, 0.3820703, 1.4014650", \
            "0.0270779, 0.0288552, 0.0347044, 0.0517060, 0.1117817, 0.3820622, 1.4014640", \
            "0.0462004, 0.0489141, 0.0576999, 0.0817871, 0.1414929, 0.3825729, 1.4014610", \
            "0.0789507, 0.0831218, 0.0967765, 0.1338432, 0.2181847, 0.4296644, 1.4014710", \
            "0.1380658, 0.1442203, 0.1646509, 0.2218297, 0.3505581, 0.6189071, 1.4431540" );
        }
      }
    }
  }
}
