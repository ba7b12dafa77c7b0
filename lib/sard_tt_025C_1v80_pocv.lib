/* Written by sard from its own ngspice runs (** ngspice-45 : Circuit level simulation program) on netlists of the sky130A cells, variant interconnect: poly, local interconnect, metal and via resistance; no diffusion, diffusion contact or well resistance, corner tt_025C_1v80. Every input of every bench is a straight ramp, as the kit declares its own inputs. */
library ("sard_tt_025C_1v80_pocv") {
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
    index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.4665270, 0.6507430, 1.0753715, 1.5000000");
    index_2 ("0.0005000, 0.0018730, 0.0070162, 0.0262825, 0.0623681, 0.0984538, 0.2336299, 0.3688060, 1.3815400");
  }
  lu_table_template ("delay_a221oi_2") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.0753715, 1.5000000");
    index_2 ("0.0005000, 0.0012012, 0.0028859, 0.0069333, 0.0166569, 0.0400175, 0.0680789, 0.0961403");
  }
  lu_table_template ("sigma_clkinv_8") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0100000, 0.0531329, 0.2823108, 0.4926238, 0.5930774, 0.7140151, 0.8596137, 1.5000000");
    index_2 ("0.0005000, 0.0070162, 0.0984538, 0.2374703, 0.3184699, 0.4270979, 0.5727781, 1.3815400");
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
      capacitance : 0.0214110;
      rise_capacitance : 0.0219096;
      fall_capacitance : 0.0209125;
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
        ocv_sigma_cell_rise ("sigma_clkinv_8") {
          sigma_type : "early_and_late";
          index_1 ("0.0100000, 0.0531329, 0.2823108, 0.4926238, 0.5930774, 0.7140151, 0.8596137, 1.5000000");
          index_2 ("0.0005000, 0.0070162, 0.0984538, 0.2374703, 0.3184699, 0.4270979, 0.5727781, 1.3815400");
          values ("0.0000904, 0.0001227, 0.0005409, 0.0011806, 0.0015442, 0.0020567, 0.0027060, 0.0064365", \
"0.0002125, 0.0002229, 0.0005997, 0.0012383, 0.0016153, 0.0021057, 0.0027661, 0.0064920", \
"0.0010765, 0.0010250, 0.0011159, 0.0015654, 0.0019321, 0.0024135, 0.0031011, 0.0068138", \
"0.0022563, 0.0019867, 0.0018560, 0.0019717, 0.0022008, 0.0027345, 0.0033693, 0.0070739", \
"0.0029998, 0.0025007, 0.0022015, 0.0023280, 0.0024129, 0.0028750, 0.0035396, 0.0072239", \
"0.0038786, 0.0033070, 0.0025835, 0.0027589, 0.0028515, 0.0030327, 0.0036883, 0.0074080", \
"0.0049578, 0.0041920, 0.0031228, 0.0032730, 0.0033226, 0.0034725, 0.0038664, 0.0076484", \
"0.0100506, 0.0089676, 0.0055313, 0.0054263, 0.0056391, 0.0056863, 0.0058119, 0.0085250");
        }
        ocv_sigma_cell_fall ("sigma_clkinv_8") {
          sigma_type : "early_and_late";
          index_1 ("0.0100000, 0.0531329, 0.2823108, 0.4926238, 0.5930774, 0.7140151, 0.8596137, 1.5000000");
          index_2 ("0.0005000, 0.0070162, 0.0984538, 0.2374703, 0.3184699, 0.4270979, 0.5727781, 1.3815400");
          values ("0.0004366, 0.0005883, 0.0023576, 0.0049692, 0.0065101, 0.0085330, 0.0113041, 0.0265305", \
"0.0011074, 0.0011562, 0.0027257, 0.0053690, 0.0068967, 0.0089418, 0.0116803, 0.0268961", \
"0.0050454, 0.0052332, 0.0059748, 0.0073876, 0.0089174, 0.0109864, 0.0137436, 0.0290000", \
"0.0081666, 0.0085610, 0.0099859, 0.0106347, 0.0108432, 0.0128569, 0.0156230, 0.0309553", \
"0.0095010, 0.0100576, 0.0119522, 0.0125656, 0.0128587, 0.0137474, 0.0165066, 0.0318754", \
"0.0111727, 0.0118660, 0.0140986, 0.0149413, 0.0152496, 0.0155396, 0.0175705, 0.0328975", \
"0.0129947, 0.0138323, 0.0167633, 0.0178443, 0.0181781, 0.0184857, 0.0189292, 0.0342760", \
"0.0209664, 0.0222695, 0.0278666, 0.0296720, 0.0304705, 0.0308591, 0.0317154, 0.0399507");
        }
        ocv_sigma_rise_transition ("sigma_clkinv_8") {
          sigma_type : "early_and_late";
          index_1 ("0.0100000, 0.0531329, 0.2823108, 0.4926238, 0.5930774, 0.7140151, 0.8596137, 1.5000000");
          index_2 ("0.0005000, 0.0070162, 0.0984538, 0.2374703, 0.3184699, 0.4270979, 0.5727781, 1.3815400");
          values ("0.0000542, 0.0000920, 0.0006578, 0.0015096, 0.0020173, 0.0026389, 0.0035348, 0.0085823", \
"0.0000462, 0.0000464, 0.0006628, 0.0015109, 0.0019868, 0.0026878, 0.0035700, 0.0084609", \
"0.0003898, 0.0003090, 0.0001716, 0.0012470, 0.0018594, 0.0026779, 0.0035105, 0.0083926", \
"0.0009745, 0.0008466, 0.0002250, 0.0008140, 0.0014256, 0.0021300, 0.0032801, 0.0083346", \
"0.0010398, 0.0010663, 0.0003830, 0.0006059, 0.0012226, 0.0020680, 0.0031162, 0.0083778", \
"0.0013594, 0.0014877, 0.0005405, 0.0004850, 0.0009627, 0.0018147, 0.0028062, 0.0084649", \
"0.0013904, 0.0018680, 0.0007756, 0.0005617, 0.0008276, 0.0015037, 0.0026252, 0.0085344", \
"0.0021590, 0.0025683, 0.0023179, 0.0011764, 0.0009023, 0.0007078, 0.0013865, 0.0073460");
        }
        ocv_sigma_fall_transition ("sigma_clkinv_8") {
          sigma_type : "early_and_late";
          index_1 ("0.0100000, 0.0531329, 0.2823108, 0.4926238, 0.5930774, 0.7140151, 0.8596137, 1.5000000");
          index_2 ("0.0005000, 0.0070162, 0.0984538, 0.2374703, 0.3184699, 0.4270979, 0.5727781, 1.3815400");
          values ("0.0002272, 0.0003876, 0.0026092, 0.0059883, 0.0079478, 0.0105821, 0.0141121, 0.0337311", \
"0.0000484, 0.0000184, 0.0026142, 0.0059807, 0.0079380, 0.0105859, 0.0141184, 0.0337119", \
"0.0003604, 0.0002995, 0.0004886, 0.0044905, 0.0068574, 0.0101769, 0.0141224, 0.0337591", \
"0.0006985, 0.0008614, 0.0009331, 0.0022964, 0.0046316, 0.0078885, 0.0124073, 0.0337047", \
"0.0009026, 0.0009846, 0.0011800, 0.0018077, 0.0036427, 0.0068483, 0.0111961, 0.0336646", \
"0.0009114, 0.0012263, 0.0012998, 0.0014661, 0.0024848, 0.0056968, 0.0100770, 0.0338224", \
"0.0009679, 0.0012442, 0.0014620, 0.0018988, 0.0013910, 0.0040591, 0.0084637, 0.0325626", \
"0.0010656, 0.0020917, 0.0028993, 0.0020600, 0.0021519, 0.0025099, 0.0029398, 0.0260520");
        }
        cell_rise ("delay_clkinv_8") {
          index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.4665270, 0.6507430, 1.0753715, 1.5000000");
          index_2 ("0.0005000, 0.0018730, 0.0070162, 0.0262825, 0.0623681, 0.0984538, 0.2336299, 0.3688060, 1.3815400");
          values ( \
            "0.0161949, 0.0172794, 0.0210963, 0.0340852, 0.0573139, 0.0803031, 0.1660850, 0.2517600, 0.8930783", \
            "0.0219938, 0.0230020, 0.0266803, 0.0397125, 0.0631024, 0.0861708, 0.1720717, 0.2577996, 0.8994152", \
            "0.0328981, 0.0344829, 0.0395790, 0.0532696, 0.0766868, 0.0998355, 0.1858947, 0.2716910, 0.9135883", \
            "0.0497277, 0.0522834, 0.0604635, 0.0819443, 0.1086575, 0.1317519, 0.2178939, 0.3037676, 0.9459017", \
            "0.0761113, 0.0802496, 0.0935723, 0.1285642, 0.1712404, 0.2027418, 0.2921479, 0.3779937, 1.0202720", \
            "0.0992142, 0.1046248, 0.1221978, 0.1690033, 0.2262593, 0.2681656, 0.3778025, 0.4638973, 1.1060390", \
            "0.1190487, 0.1254438, 0.1463324, 0.2026806, 0.2722420, 0.3231276, 0.4550514, 0.5500018, 1.1918910", \
            "0.1588551, 0.1669762, 0.1937095, 0.2672078, 0.3598677, 0.4281519, 0.6042982, 0.7291041, 1.3900660", \
            "0.1943312, 0.2037716, 0.2350036, 0.3218503, 0.4330236, 0.5157221, 0.7296465, 0.8804934, 1.5885580" );
        }
        rise_transition ("delay_clkinv_8") {
          index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.4665270, 0.6507430, 1.0753715, 1.5000000");
          index_2 ("0.0005000, 0.0018730, 0.0070162, 0.0262825, 0.0623681, 0.0984538, 0.2336299, 0.3688060, 1.3815400");
          values ( \
            "0.0094514, 0.0107113, 0.0154835, 0.0333580, 0.0667739, 0.1001683, 0.2252232, 0.3502646, 1.2870380", \
            "0.0100489, 0.0110928, 0.0155074, 0.0333568, 0.0667740, 0.1001682, 0.2252223, 0.3502641, 1.2870370", \
            "0.0165415, 0.0176536, 0.0205730, 0.0347187, 0.0667746, 0.1001680, 0.2252213, 0.3502623, 1.2870300", \
            "0.0271889, 0.0286934, 0.0336749, 0.0480227, 0.0728319, 0.1022877, 0.2252233, 0.3502622, 1.2870390", \
            "0.0467002, 0.0491333, 0.0569247, 0.0776832, 0.1052238, 0.1280362, 0.2315788, 0.3505616, 1.2870290", \
            "0.0643821, 0.0676943, 0.0783381, 0.1059945, 0.1404110, 0.1673055, 0.2572810, 0.3634222, 1.2870410", \
            "0.0796173, 0.0836230, 0.0966078, 0.1305424, 0.1716441, 0.2026969, 0.2930163, 0.3884012, 1.2870440", \
            "0.1103604, 0.1155409, 0.1326131, 0.1785793, 0.2340031, 0.2743287, 0.3834417, 0.4699669, 1.2897250", \
            "0.1380790, 0.1440886, 0.1641703, 0.2195997, 0.2876544, 0.3367082, 0.4649246, 0.5618461, 1.3161360" );
        }
        cell_fall ("delay_clkinv_8") {
          index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.4665270, 0.6507430, 1.0753715, 1.5000000");
          index_2 ("0.0005000, 0.0018730, 0.0070162, 0.0262825, 0.0623681, 0.0984538, 0.2336299, 0.3688060, 1.3815400");
          values ( \
            "0.0174332, 0.0185622, 0.0225679, 0.0361976, 0.0604078, 0.0843152, 0.1734518, 0.2624578, 0.9287731", \
            "0.0214433, 0.0225371, 0.0265109, 0.0403800, 0.0648848, 0.0889208, 0.1782305, 0.2673024, 0.9338207", \
            "0.0286783, 0.0303388, 0.0358011, 0.0508551, 0.0755400, 0.0997376, 0.1893122, 0.2784841, 0.9453294", \
            "0.0372153, 0.0397755, 0.0481804, 0.0713138, 0.1010926, 0.1253105, 0.2150735, 0.3043698, 0.9715056", \
            "0.0446241, 0.0486187, 0.0617296, 0.0977209, 0.1438167, 0.1787420, 0.2753242, 0.3645462, 1.0318190", \
            "0.0458153, 0.0510011, 0.0680577, 0.1150389, 0.1752268, 0.2207216, 0.3427945, 0.4346335, 1.1014830", \
            "0.0436497, 0.0497843, 0.0699918, 0.1258758, 0.1976966, 0.2519789, 0.3972728, 0.5037528, 1.1713250", \
            "0.0325874, 0.0404200, 0.0662953, 0.1383849, 0.2318326, 0.3026957, 0.4921591, 0.6304060, 1.3329650", \
            "0.0170953, 0.0262514, 0.0565694, 0.1414564, 0.2522634, 0.3366520, 0.5626784, 0.7274091, 1.4954420" );
        }
        fall_transition ("delay_clkinv_8") {
          index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.4665270, 0.6507430, 1.0753715, 1.5000000");
          index_2 ("0.0005000, 0.0018730, 0.0070162, 0.0262825, 0.0623681, 0.0984538, 0.2336299, 0.3688060, 1.3815400");
          values ( \
            "0.0087458, 0.0099494, 0.0145166, 0.0317034, 0.0639566, 0.0962212, 0.2171057, 0.3379932, 1.2437060", \
            "0.0092079, 0.0102562, 0.0145198, 0.0317021, 0.0639560, 0.0962221, 0.2171047, 0.3379964, 1.2437010", \
            "0.0148319, 0.0159888, 0.0198064, 0.0333462, 0.0639563, 0.0962217, 0.2171068, 0.3379957, 1.2437010", \
            "0.0248059, 0.0265103, 0.0320848, 0.0478031, 0.0718968, 0.0995867, 0.2171060, 0.3379975, 1.2437040", \
            "0.0423662, 0.0450533, 0.0536962, 0.0768730, 0.1072277, 0.1315371, 0.2276625, 0.3396266, 1.2437110", \
            "0.0586390, 0.0621696, 0.0735487, 0.1037542, 0.1420554, 0.1717962, 0.2612938, 0.3594443, 1.2437140", \
            "0.0729743, 0.0771681, 0.0907435, 0.1268967, 0.1722230, 0.2067961, 0.3046077, 0.3925690, 1.2437160", \
            "0.1023826, 0.1077412, 0.1252213, 0.1724653, 0.2316535, 0.2760311, 0.3972835, 0.4910320, 1.2540430", \
            "0.1291312, 0.1353600, 0.1558259, 0.2118602, 0.2826692, 0.3355790, 0.4776974, 0.5850353, 1.2974060" );
        }
      }
    }
  }
}
