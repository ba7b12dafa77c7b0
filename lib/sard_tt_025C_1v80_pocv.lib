/* Written by sard from its own ngspice runs (** ngspice-45 : Circuit level simulation program) on netlists of the sky130A cells, variant interconnect: poly, local interconnect, metal and via resistance; no diffusion, diffusion contact or well resistance, corner tt_025C_1v80. Every input of every bench is driven by the driver waveform of this library, the output edges of sky130_fd_sc_hd__clkinv_8 from a ramp of 0.122474 ns into the load that gives it the same slew, scaled in time to each slew. Each input's capacitance is the larger of two lumped loads, with sky130_fd_sc_hd__clkinv_8 driving the pin: the one that reaches the pin's input threshold when the pin does, and the one that gives the pin's cell the arrival at its output that the pin itself gives it. */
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
  lu_table_template ("driver_waveform_template") {
    variable_1 : input_net_transition;
    variable_2 : normalized_voltage;
    index_1 ("1, 2");
    index_2 ("1, 2");
  }
  normalized_driver_waveform ("driver_waveform_template") {
    driver_waveform_name : "sard_rise";
    index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.4665270, 0.6507430, 1.0753715, 1.5000000");
    index_2 ("0.0000000, 0.0500000, 0.1000000, 0.2000000, 0.3000000, 0.4000000, 0.5000000, 0.6000000, 0.7000000, 0.8000000, 0.9000000, 0.9500000, 0.9800000, 1.0000000");
    values ( \
      "0.0000000, 0.0018696, 0.0031124, 0.0048918, 0.0062971, 0.0076961, 0.0091743, 0.0107707, 0.0125865, 0.0148918, 0.0184837, 0.0218572, 0.0261733, 0.0325888", \
      "0.0000000, 0.0043096, 0.0071742, 0.0112760, 0.0145152, 0.0177399, 0.0211473, 0.0248271, 0.0290127, 0.0343266, 0.0426061, 0.0503822, 0.0603310, 0.0751192", \
      "0.0000000, 0.0099338, 0.0165369, 0.0259918, 0.0334583, 0.0408915, 0.0487457, 0.0572278, 0.0668759, 0.0791247, 0.0982093, 0.1161338, 0.1390663, 0.1731539", \
      "0.0000000, 0.0228979, 0.0381185, 0.0599124, 0.0771229, 0.0942569, 0.1123613, 0.1319130, 0.1541524, 0.1823864, 0.2263774, 0.2676942, 0.3205548, 0.3991284", \
      "0.0000000, 0.0527813, 0.0878657, 0.1381022, 0.1777737, 0.2172686, 0.2590006, 0.3040685, 0.3553319, 0.4204132, 0.5218154, 0.6170536, 0.7389008, 0.9200184", \
      "0.0000000, 0.0872226, 0.1452006, 0.2282179, 0.2937761, 0.3590426, 0.4280059, 0.5024818, 0.5871961, 0.6947449, 0.8623149, 1.0196987, 1.2210547, 1.5203568", \
      "0.0000000, 0.1216639, 0.2025355, 0.3183335, 0.4097786, 0.5008166, 0.5970112, 0.7008952, 0.8190603, 0.9690765, 1.2028143, 1.4223439, 1.7032085, 2.1206951", \
      "0.0000000, 0.2010531, 0.3346957, 0.5260553, 0.6771708, 0.8276138, 0.9865782, 1.1582495, 1.3535207, 1.6014268, 1.9876852, 2.3504641, 2.8146010, 3.5045095", \
      "0.0000000, 0.2804423, 0.4668559, 0.7337770, 0.9445631, 1.1544110, 1.3761451, 1.6156038, 1.8879811, 2.2337770, 2.7725561, 3.2785843, 3.9259935, 4.8883240" );
  }
  normalized_driver_waveform ("driver_waveform_template") {
    driver_waveform_name : "sard_fall";
    index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.4665270, 0.6507430, 1.0753715, 1.5000000");
    index_2 ("0.0000000, 0.0500000, 0.1000000, 0.2000000, 0.3000000, 0.4000000, 0.5000000, 0.6000000, 0.7000000, 0.8000000, 0.9000000, 0.9500000, 0.9800000, 1.0000000");
    values ( \
      "0.0000000, 0.0017179, 0.0030211, 0.0049880, 0.0065567, 0.0080446, 0.0095764, 0.0111711, 0.0128934, 0.0149880, 0.0182118, 0.0212392, 0.0251176, 0.0308879", \
      "0.0000000, 0.0039598, 0.0069638, 0.0114977, 0.0151136, 0.0185432, 0.0220742, 0.0257500, 0.0297201, 0.0345483, 0.0419793, 0.0489577, 0.0578975, 0.0711984", \
      "0.0000000, 0.0091276, 0.0160519, 0.0265029, 0.0348377, 0.0427432, 0.0508821, 0.0593553, 0.0685066, 0.0796358, 0.0967645, 0.1128501, 0.1334569, 0.1641163", \
      "0.0000000, 0.0210396, 0.0370005, 0.0610906, 0.0803025, 0.0985251, 0.1172859, 0.1368169, 0.1579111, 0.1835646, 0.2230470, 0.2601252, 0.3076247, 0.3782963", \
      "0.0000000, 0.0484977, 0.0852886, 0.1408179, 0.1851029, 0.2271072, 0.2703521, 0.3153723, 0.3639959, 0.4231289, 0.5141387, 0.5996065, 0.7090962, 0.8719990", \
      "0.0000000, 0.0801438, 0.1409419, 0.2327056, 0.3058878, 0.3753011, 0.4467645, 0.5211618, 0.6015136, 0.6992326, 0.8496290, 0.9908668, 1.1718018, 1.4410033", \
      "0.0000000, 0.1117899, 0.1965952, 0.3245934, 0.4266727, 0.5234950, 0.6231770, 0.7269513, 0.8390313, 0.9753364, 1.1851192, 1.3821272, 1.6345073, 2.0100075", \
      "0.0000000, 0.1847361, 0.3248792, 0.5363999, 0.7050889, 0.8650906, 1.0298179, 1.2013079, 1.3865234, 1.6117714, 1.9584435, 2.2840049, 2.7010703, 3.3215952", \
      "0.0000000, 0.2576822, 0.4531632, 0.7482064, 0.9835051, 1.2066861, 1.4364588, 1.6756645, 1.9340154, 2.2482064, 2.7317678, 3.1858826, 3.7676333, 4.6331829" );
  }
  lu_table_template ("sigma_clkinv_8") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0100000, 0.0531329, 0.2823108, 0.4926238, 0.8596137, 1.1798069, 1.5000000");
    index_2 ("0.0005000, 0.0070162, 0.0298756, 0.0527350, 0.0984538, 0.2374703, 0.5727781, 1.3815400");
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
      capacitance : 0.0195999;
      rise_capacitance : 0.0211654;
      fall_capacitance : 0.0180343;
      max_transition : 1.5000000;
      driver_waveform_rise : "sard_rise";
      driver_waveform_fall : "sard_fall";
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
          index_1 ("0.0100000, 0.0531329, 0.2823108, 0.4926238, 0.8596137, 1.1798069, 1.5000000");
          index_2 ("0.0005000, 0.0070162, 0.0298756, 0.0527350, 0.0984538, 0.2374703, 0.5727781, 1.3815400");
          values ("0.0001034, 0.0001277, 0.0002340, 0.0003376, 0.0005495, 0.0011883, 0.0027323, 0.0064403", \
"0.0002385, 0.0002756, 0.0003632, 0.0004579, 0.0006461, 0.0012731, 0.0028223, 0.0065106", \
"0.0010520, 0.0010176, 0.0011103, 0.0012040, 0.0014183, 0.0019495, 0.0033470, 0.0070277", \
"0.0021881, 0.0019448, 0.0018102, 0.0019154, 0.0020741, 0.0026561, 0.0040398, 0.0074343", \
"0.0046302, 0.0039925, 0.0032692, 0.0031558, 0.0033035, 0.0039165, 0.0052426, 0.0085454", \
"0.0070640, 0.0060730, 0.0048054, 0.0044012, 0.0044135, 0.0048872, 0.0062873, 0.0095655", \
"0.0096190, 0.0084077, 0.0065651, 0.0058311, 0.0055065, 0.0059679, 0.0074442, 0.0105377");
        }
        ocv_sigma_cell_fall ("sigma_clkinv_8") {
          sigma_type : "early_and_late";
          index_1 ("0.0100000, 0.0531329, 0.2823108, 0.4926238, 0.8596137, 1.1798069, 1.5000000");
          index_2 ("0.0005000, 0.0070162, 0.0298756, 0.0527350, 0.0984538, 0.2374703, 0.5727781, 1.3815400");
          values ("0.0004877, 0.0006230, 0.0010850, 0.0015271, 0.0023957, 0.0050158, 0.0113455, 0.0265922", \
"0.0012127, 0.0013548, 0.0017665, 0.0021627, 0.0029679, 0.0055398, 0.0118813, 0.0271347", \
"0.0047370, 0.0050703, 0.0056823, 0.0062389, 0.0070876, 0.0093752, 0.0150895, 0.0299560", \
"0.0076325, 0.0081094, 0.0091446, 0.0097143, 0.0107570, 0.0133489, 0.0186404, 0.0326256", \
"0.0121035, 0.0129840, 0.0144855, 0.0156264, 0.0167941, 0.0196072, 0.0253271, 0.0389111", \
"0.0156749, 0.0168870, 0.0190738, 0.0202996, 0.0221112, 0.0254307, 0.0314957, 0.0443057", \
"0.0190614, 0.0205849, 0.0233992, 0.0248283, 0.0271194, 0.0307247, 0.0370949, 0.0504137");
        }
        ocv_sigma_rise_transition ("sigma_clkinv_8") {
          sigma_type : "early_and_late";
          index_1 ("0.0100000, 0.0531329, 0.2823108, 0.4926238, 0.8596137, 1.1798069, 1.5000000");
          index_2 ("0.0005000, 0.0070162, 0.0298756, 0.0527350, 0.0984538, 0.2374703, 0.5727781, 1.3815400");
          values ("0.0000461, 0.0000821, 0.0002284, 0.0003704, 0.0006571, 0.0014850, 0.0034926, 0.0084929", \
"0.0000680, 0.0001046, 0.0001978, 0.0003390, 0.0006173, 0.0014639, 0.0034767, 0.0083503", \
"0.0003606, 0.0002839, 0.0002606, 0.0003927, 0.0006021, 0.0013592, 0.0033460, 0.0084074", \
"0.0008070, 0.0007845, 0.0005637, 0.0005274, 0.0006519, 0.0013631, 0.0032809, 0.0083342", \
"0.0013247, 0.0015455, 0.0014051, 0.0011931, 0.0008785, 0.0012250, 0.0032514, 0.0080478", \
"0.0016522, 0.0019997, 0.0021306, 0.0019032, 0.0014533, 0.0016555, 0.0031447, 0.0073577", \
"0.0018706, 0.0024324, 0.0029835, 0.0026641, 0.0021742, 0.0016909, 0.0030330, 0.0076859");
        }
        ocv_sigma_fall_transition ("sigma_clkinv_8") {
          sigma_type : "early_and_late";
          index_1 ("0.0100000, 0.0531329, 0.2823108, 0.4926238, 0.8596137, 1.1798069, 1.5000000");
          index_2 ("0.0005000, 0.0070162, 0.0298756, 0.0527350, 0.0984538, 0.2374703, 0.5727781, 1.3815400");
          values ("0.0002008, 0.0003647, 0.0009413, 0.0014967, 0.0026076, 0.0059760, 0.0141263, 0.0337142", \
"0.0002352, 0.0003680, 0.0008213, 0.0013291, 0.0024259, 0.0059116, 0.0141109, 0.0337228", \
"0.0005401, 0.0006867, 0.0011058, 0.0015584, 0.0025524, 0.0054175, 0.0130859, 0.0333990", \
"0.0008870, 0.0010805, 0.0013913, 0.0020029, 0.0026881, 0.0054224, 0.0126664, 0.0323839", \
"0.0014657, 0.0017753, 0.0022565, 0.0025106, 0.0036282, 0.0063045, 0.0128451, 0.0305919", \
"0.0017812, 0.0023291, 0.0029422, 0.0033256, 0.0039759, 0.0061623, 0.0132263, 0.0302450", \
"0.0019795, 0.0027781, 0.0034616, 0.0040664, 0.0045591, 0.0068388, 0.0132619, 0.0306701");
        }
        cell_rise ("delay_clkinv_8") {
          index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.4665270, 0.6507430, 1.0753715, 1.5000000");
          index_2 ("0.0005000, 0.0018730, 0.0070162, 0.0262825, 0.0623681, 0.0984538, 0.2336299, 0.3688060, 1.3815400");
          values ( \
            "0.0177141, 0.0188571, 0.0227833, 0.0357340, 0.0589449, 0.0819306, 0.1677306, 0.2534417, 0.8953650", \
            "0.0234547, 0.0247853, 0.0292708, 0.0433643, 0.0668718, 0.0899222, 0.1758089, 0.2615440, 0.9035011", \
            "0.0332445, 0.0350293, 0.0410308, 0.0583384, 0.0845209, 0.1084409, 0.1945129, 0.2802951, 0.9223005", \
            "0.0492960, 0.0519694, 0.0606982, 0.0847092, 0.1179121, 0.1457873, 0.2375009, 0.3236266, 0.9657254", \
            "0.0748057, 0.0789695, 0.0924168, 0.1287619, 0.1756358, 0.2131483, 0.3234563, 0.4184103, 1.0659530", \
            "0.0970411, 0.1024344, 0.1200402, 0.1673161, 0.2278469, 0.2737610, 0.4060856, 0.5128787, 1.1815680", \
            "0.1161765, 0.1224894, 0.1432707, 0.1999268, 0.2715137, 0.3260996, 0.4775446, 0.5963033, 1.2965750", \
            "0.1547776, 0.1627305, 0.1889391, 0.2621853, 0.3555974, 0.4259278, 0.6161569, 0.7619659, 1.5410190", \
            "0.1891050, 0.1983751, 0.2289838, 0.3147821, 0.4263851, 0.5099337, 0.7356494, 0.9022084, 1.7624230" );
        }
        rise_transition ("delay_clkinv_8") {
          index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.4665270, 0.6507430, 1.0753715, 1.5000000");
          index_2 ("0.0005000, 0.0018730, 0.0070162, 0.0262825, 0.0623681, 0.0984538, 0.2336299, 0.3688060, 1.3815400");
          values ( \
            "0.0101664, 0.0113161, 0.0158158, 0.0333709, 0.0667749, 0.1001686, 0.2252235, 0.3502648, 1.2870330", \
            "0.0124874, 0.0136605, 0.0181241, 0.0348033, 0.0671685, 0.1002113, 0.2252232, 0.3502645, 1.2870300", \
            "0.0177209, 0.0191418, 0.0238820, 0.0408063, 0.0716145, 0.1030240, 0.2255036, 0.3502647, 1.2870370", \
            "0.0279087, 0.0296575, 0.0354603, 0.0546866, 0.0861593, 0.1165931, 0.2327041, 0.3535162, 1.2870390", \
            "0.0464805, 0.0490117, 0.0575111, 0.0816334, 0.1183531, 0.1503501, 0.2649188, 0.3790810, 1.2882580", \
            "0.0634477, 0.0668796, 0.0779907, 0.1084894, 0.1499283, 0.1864045, 0.3049024, 0.4186934, 1.3013690", \
            "0.0780032, 0.0821156, 0.0955658, 0.1315996, 0.1790754, 0.2179981, 0.3433167, 0.4589076, 1.3244920", \
            "0.1073684, 0.1126038, 0.1300022, 0.1776254, 0.2379525, 0.2847577, 0.4263333, 0.5478070, 1.4024950", \
            "0.1339894, 0.1399440, 0.1601112, 0.2170677, 0.2886185, 0.3436061, 0.4989626, 0.6322230, 1.4936270" );
        }
        cell_fall ("delay_clkinv_8") {
          index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.4665270, 0.6507430, 1.0753715, 1.5000000");
          index_2 ("0.0005000, 0.0018730, 0.0070162, 0.0262825, 0.0623681, 0.0984538, 0.2336299, 0.3688060, 1.3815400");
          values ( \
            "0.0190055, 0.0201781, 0.0242609, 0.0378521, 0.0620411, 0.0859424, 0.1750916, 0.2641270, 0.9308989", \
            "0.0230726, 0.0244369, 0.0291683, 0.0440233, 0.0686731, 0.0926821, 0.1819663, 0.2710388, 0.9378595", \
            "0.0292745, 0.0310789, 0.0371666, 0.0555413, 0.0831927, 0.1082929, 0.1979615, 0.2870991, 0.9539968", \
            "0.0372967, 0.0399021, 0.0485023, 0.0734544, 0.1087300, 0.1381739, 0.2344673, 0.3243848, 0.9913205", \
            "0.0448874, 0.0487576, 0.0616740, 0.0980672, 0.1469557, 0.1859322, 0.3031845, 0.4031072, 1.0776840", \
            "0.0468358, 0.0518755, 0.0684748, 0.1148683, 0.1761517, 0.2244936, 0.3638532, 0.4771118, 1.1776960", \
            "0.0455356, 0.0514841, 0.0711181, 0.1256605, 0.1978280, 0.2535711, 0.4120507, 0.5391470, 1.2751720", \
            "0.0367165, 0.0442748, 0.0693276, 0.1394190, 0.2311637, 0.3024499, 0.4995828, 0.6514367, 1.4757210", \
            "0.0237559, 0.0325314, 0.0617534, 0.1441417, 0.2520660, 0.3356211, 0.5654479, 0.7411785, 1.6510820" );
        }
        fall_transition ("delay_clkinv_8") {
          index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.4665270, 0.6507430, 1.0753715, 1.5000000");
          index_2 ("0.0005000, 0.0018730, 0.0070162, 0.0262825, 0.0623681, 0.0984538, 0.2336299, 0.3688060, 1.3815400");
          values ( \
            "0.0092124, 0.0103552, 0.0147430, 0.0317108, 0.0639564, 0.0962224, 0.2171072, 0.3379958, 1.2437100", \
            "0.0112214, 0.0123971, 0.0167696, 0.0330868, 0.0643631, 0.0962978, 0.2171055, 0.3379947, 1.2437100", \
            "0.0157696, 0.0172142, 0.0222849, 0.0390358, 0.0691130, 0.0994692, 0.2175506, 0.3379959, 1.2437020", \
            "0.0247483, 0.0266348, 0.0330263, 0.0526613, 0.0841416, 0.1141322, 0.2261866, 0.3422494, 1.2437100", \
            "0.0408544, 0.0436210, 0.0526862, 0.0784221, 0.1155990, 0.1488471, 0.2615896, 0.3721563, 1.2461280", \
            "0.0560118, 0.0594917, 0.0709455, 0.1027819, 0.1467210, 0.1831186, 0.3032297, 0.4146673, 1.2628170", \
            "0.0692635, 0.0734534, 0.0869220, 0.1241823, 0.1737099, 0.2145944, 0.3426861, 0.4569189, 1.2916290", \
            "0.0960046, 0.1013495, 0.1188758, 0.1662113, 0.2282952, 0.2767244, 0.4220317, 0.5478700, 1.3827030", \
            "0.1201351, 0.1263332, 0.1468222, 0.2029496, 0.2753771, 0.3315990, 0.4945101, 0.6279777, 1.4824410" );
        }
      }
    }
  }
}
