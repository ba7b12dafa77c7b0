/* Table numbers in this file are made up for the sard map test and come from no ngspice run. */
library ("sard_map_test") {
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
  lu_table_template ("delay_a221oi_2") {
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
  cell ("sky130_fd_sc_hd__a221oi_2") {
    area : 17.5000000;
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
    pin ("A1") {
      direction : "input";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.0020000;
      rise_capacitance : 0.0020000;
      fall_capacitance : 0.0020000;
      max_transition : 1.5000000;
    }
    pin ("A2") {
      direction : "input";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.0025000;
      rise_capacitance : 0.0025000;
      fall_capacitance : 0.0025000;
      max_transition : 1.5000000;
    }
    pin ("B1") {
      direction : "input";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.0030000;
      rise_capacitance : 0.0030000;
      fall_capacitance : 0.0030000;
      max_transition : 1.5000000;
    }
    pin ("B2") {
      direction : "input";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.0035000;
      rise_capacitance : 0.0035000;
      fall_capacitance : 0.0035000;
      max_transition : 1.5000000;
    }
    pin ("C1") {
      direction : "input";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.0040000;
      rise_capacitance : 0.0040000;
      fall_capacitance : 0.0040000;
      max_transition : 1.5000000;
    }
    pin ("Y") {
      direction : "output";
      function : "(!A1&!B1&!C1) | (!A1&!B2&!C1) | (!A2&!B1&!C1) | (!A2&!B2&!C1)";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_capacitance : 0.5000000;
      timing () {
        related_pin : "A1";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("delay_a221oi_2") {
          index_1 ("0.0100000, 0.1500000, 1.5000000");
          index_2 ("0.0005000, 0.0300000, 0.5000000");
          values ( \
            "0.0400000, 0.1072000, 0.6000000", \
            "0.0880000, 0.1566400, 0.6600000", \
            "0.2000000, 0.2720000, 0.8000000" );
        }
        rise_transition ("delay_a221oi_2") {
          index_1 ("0.0100000, 0.1500000, 1.5000000");
          index_2 ("0.0005000, 0.0300000, 0.5000000");
          values ( \
            "0.0300000, 0.1344000, 0.9000000", \
            "0.0930000, 0.1934400, 0.9300000", \
            "0.2400000, 0.3312000, 1.0000000" );
        }
        cell_fall ("delay_a221oi_2") {
          index_1 ("0.0100000, 0.1500000, 1.5000000");
          index_2 ("0.0005000, 0.0300000, 0.5000000");
          values ( \
            "0.0400000, 0.0952000, 0.5000000", \
            "0.0760000, 0.1340800, 0.5600000", \
            "0.1600000, 0.2248000, 0.7000000" );
        }
        fall_transition ("delay_a221oi_2") {
          index_1 ("0.0100000, 0.1500000, 1.5000000");
          index_2 ("0.0005000, 0.0300000, 0.5000000");
          values ( \
            "0.0240000, 0.1171200, 0.8000000", \
            "0.0828000, 0.1724640, 0.8300000", \
            "0.2200000, 0.3016000, 0.9000000" );
        }
      }
      timing () {
        related_pin : "A2";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("delay_a221oi_2") {
          index_1 ("0.0100000, 0.1500000, 1.5000000");
          index_2 ("0.0005000, 0.0300000, 0.5000000");
          values ( \
            "0.0440000, 0.1179200, 0.6600000", \
            "0.0968000, 0.1723040, 0.7260000", \
            "0.2200000, 0.2992000, 0.8800000" );
        }
        rise_transition ("delay_a221oi_2") {
          index_1 ("0.0100000, 0.1500000, 1.5000000");
          index_2 ("0.0005000, 0.0300000, 0.5000000");
          values ( \
            "0.0330000, 0.1478400, 0.9900000", \
            "0.1023000, 0.2127840, 1.0230000", \
            "0.2640000, 0.3643200, 1.1000000" );
        }
        cell_fall ("delay_a221oi_2") {
          index_1 ("0.0100000, 0.1500000, 1.5000000");
          index_2 ("0.0005000, 0.0300000, 0.5000000");
          values ( \
            "0.0440000, 0.1047200, 0.5500000", \
            "0.0836000, 0.1474880, 0.6160000", \
            "0.1760000, 0.2472800, 0.7700000" );
        }
        fall_transition ("delay_a221oi_2") {
          index_1 ("0.0100000, 0.1500000, 1.5000000");
          index_2 ("0.0005000, 0.0300000, 0.5000000");
          values ( \
            "0.0264000, 0.1288320, 0.8800000", \
            "0.0910800, 0.1897104, 0.9130000", \
            "0.2420000, 0.3317600, 0.9900000" );
        }
      }
      timing () {
        related_pin : "B1";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("delay_a221oi_2") {
          index_1 ("0.0100000, 0.1500000, 1.5000000");
          index_2 ("0.0005000, 0.0300000, 0.5000000");
          values ( \
            "0.0480000, 0.1286400, 0.7200000", \
            "0.1056000, 0.1879680, 0.7920000", \
            "0.2400000, 0.3264000, 0.9600000" );
        }
        rise_transition ("delay_a221oi_2") {
          index_1 ("0.0100000, 0.1500000, 1.5000000");
          index_2 ("0.0005000, 0.0300000, 0.5000000");
          values ( \
            "0.0360000, 0.1612800, 1.0800000", \
            "0.1116000, 0.2321280, 1.1160000", \
            "0.2880000, 0.3974400, 1.2000000" );
        }
        cell_fall ("delay_a221oi_2") {
          index_1 ("0.0100000, 0.1500000, 1.5000000");
          index_2 ("0.0005000, 0.0300000, 0.5000000");
          values ( \
            "0.0480000, 0.1142400, 0.6000000", \
            "0.0912000, 0.1608960, 0.6720000", \
            "0.1920000, 0.2697600, 0.8400000" );
        }
        fall_transition ("delay_a221oi_2") {
          index_1 ("0.0100000, 0.1500000, 1.5000000");
          index_2 ("0.0005000, 0.0300000, 0.5000000");
          values ( \
            "0.0288000, 0.1405440, 0.9600000", \
            "0.0993600, 0.2069568, 0.9960000", \
            "0.2640000, 0.3619200, 1.0800000" );
        }
      }
      timing () {
        related_pin : "B2";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("delay_a221oi_2") {
          index_1 ("0.0100000, 0.1500000, 1.5000000");
          index_2 ("0.0005000, 0.0300000, 0.5000000");
          values ( \
            "0.0520000, 0.1393600, 0.7800000", \
            "0.1144000, 0.2036320, 0.8580000", \
            "0.2600000, 0.3536000, 1.0400000" );
        }
        rise_transition ("delay_a221oi_2") {
          index_1 ("0.0100000, 0.1500000, 1.5000000");
          index_2 ("0.0005000, 0.0300000, 0.5000000");
          values ( \
            "0.0390000, 0.1747200, 1.1700000", \
            "0.1209000, 0.2514720, 1.2090000", \
            "0.3120000, 0.4305600, 1.3000000" );
        }
        cell_fall ("delay_a221oi_2") {
          index_1 ("0.0100000, 0.1500000, 1.5000000");
          index_2 ("0.0005000, 0.0300000, 0.5000000");
          values ( \
            "0.0520000, 0.1237600, 0.6500000", \
            "0.0988000, 0.1743040, 0.7280000", \
            "0.2080000, 0.2922400, 0.9100000" );
        }
        fall_transition ("delay_a221oi_2") {
          index_1 ("0.0100000, 0.1500000, 1.5000000");
          index_2 ("0.0005000, 0.0300000, 0.5000000");
          values ( \
            "0.0312000, 0.1522560, 1.0400000", \
            "0.1076400, 0.2242032, 1.0790000", \
            "0.2860000, 0.3920800, 1.1700000" );
        }
      }
      timing () {
        related_pin : "C1";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("delay_a221oi_2") {
          index_1 ("0.0100000, 0.1500000, 1.5000000");
          index_2 ("0.0005000, 0.0300000, 0.5000000");
          values ( \
            "0.0560000, 0.1500800, 0.8400000", \
            "0.1232000, 0.2192960, 0.9240000", \
            "0.2800000, 0.3808000, 1.1200000" );
        }
        rise_transition ("delay_a221oi_2") {
          index_1 ("0.0100000, 0.1500000, 1.5000000");
          index_2 ("0.0005000, 0.0300000, 0.5000000");
          values ( \
            "0.0420000, 0.1881600, 1.2600000", \
            "0.1302000, 0.2708160, 1.3020000", \
            "0.3360000, 0.4636800, 1.4000000" );
        }
        cell_fall ("delay_a221oi_2") {
          index_1 ("0.0100000, 0.1500000, 1.5000000");
          index_2 ("0.0005000, 0.0300000, 0.5000000");
          values ( \
            "0.0560000, 0.1332800, 0.7000000", \
            "0.1064000, 0.1877120, 0.7840000", \
            "0.2240000, 0.3147200, 0.9800000" );
        }
        fall_transition ("delay_a221oi_2") {
          index_1 ("0.0100000, 0.1500000, 1.5000000");
          index_2 ("0.0005000, 0.0300000, 0.5000000");
          values ( \
            "0.0336000, 0.1639680, 1.1200000", \
            "0.1159200, 0.2414496, 1.1620000", \
            "0.3080000, 0.4222400, 1.2600000" );
        }
      }
    }
  }
}
