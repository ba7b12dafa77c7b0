/* Written by sard from its own ngspice runs (** ngspice-45 : Circuit level simulation program) on netlists of the sky130A cells, variant interconnect: poly, local interconnect, metal and via resistance; no diffusion, diffusion contact or well resistance, corner tt_025C_1v80. Every input of every bench is driven by the driver waveform of this library, the output edges of sky130_fd_sc_hd__clkinv_8 from a ramp of 0.122474 ns into the load that gives it the same slew, scaled in time to each slew. Each input's capacitance is the larger of two lumped loads, with sky130_fd_sc_hd__clkinv_8 driving the pin: the one that reaches the pin's input threshold when the pin does, and the one that gives the pin's cell the arrival at its output that the pin itself gives it. Each pin run in every side state has a group for each state, with when and sdf_cond, beside its unconditional groups. */
library ("sard_tt_025C_1v80_conditional") {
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
    index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.0753715, 1.5000000");
    index_2 ("0.0000000, 0.0500000, 0.1000000, 0.2000000, 0.3000000, 0.4000000, 0.5000000, 0.6000000, 0.7000000, 0.8000000, 0.9000000, 0.9500000, 0.9800000, 1.0000000");
    values ( \
      "0.0000000, 0.0018696, 0.0031124, 0.0048918, 0.0062971, 0.0076961, 0.0091743, 0.0107707, 0.0125865, 0.0148918, 0.0184837, 0.0218572, 0.0261733, 0.0325888", \
      "0.0000000, 0.0043096, 0.0071742, 0.0112760, 0.0145152, 0.0177399, 0.0211473, 0.0248271, 0.0290127, 0.0343266, 0.0426061, 0.0503822, 0.0603310, 0.0751192", \
      "0.0000000, 0.0099338, 0.0165369, 0.0259918, 0.0334583, 0.0408915, 0.0487457, 0.0572278, 0.0668759, 0.0791247, 0.0982093, 0.1161338, 0.1390663, 0.1731539", \
      "0.0000000, 0.0228979, 0.0381185, 0.0599124, 0.0771229, 0.0942569, 0.1123613, 0.1319130, 0.1541524, 0.1823864, 0.2263774, 0.2676942, 0.3205548, 0.3991284", \
      "0.0000000, 0.0527813, 0.0878657, 0.1381022, 0.1777737, 0.2172686, 0.2590006, 0.3040685, 0.3553319, 0.4204132, 0.5218154, 0.6170536, 0.7389008, 0.9200184", \
      "0.0000000, 0.1216639, 0.2025355, 0.3183335, 0.4097786, 0.5008166, 0.5970112, 0.7008952, 0.8190603, 0.9690765, 1.2028143, 1.4223439, 1.7032085, 2.1206951", \
      "0.0000000, 0.2010531, 0.3346957, 0.5260553, 0.6771708, 0.8276138, 0.9865782, 1.1582495, 1.3535207, 1.6014268, 1.9876852, 2.3504641, 2.8146010, 3.5045095", \
      "0.0000000, 0.2804423, 0.4668559, 0.7337770, 0.9445631, 1.1544110, 1.3761451, 1.6156038, 1.8879811, 2.2337770, 2.7725561, 3.2785843, 3.9259935, 4.8883240" );
  }
  normalized_driver_waveform ("driver_waveform_template") {
    driver_waveform_name : "sard_fall";
    index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.0753715, 1.5000000");
    index_2 ("0.0000000, 0.0500000, 0.1000000, 0.2000000, 0.3000000, 0.4000000, 0.5000000, 0.6000000, 0.7000000, 0.8000000, 0.9000000, 0.9500000, 0.9800000, 1.0000000");
    values ( \
      "0.0000000, 0.0017179, 0.0030211, 0.0049880, 0.0065567, 0.0080446, 0.0095764, 0.0111711, 0.0128934, 0.0149880, 0.0182118, 0.0212392, 0.0251176, 0.0308879", \
      "0.0000000, 0.0039598, 0.0069638, 0.0114977, 0.0151136, 0.0185432, 0.0220742, 0.0257500, 0.0297201, 0.0345483, 0.0419793, 0.0489577, 0.0578975, 0.0711984", \
      "0.0000000, 0.0091276, 0.0160519, 0.0265029, 0.0348377, 0.0427432, 0.0508821, 0.0593553, 0.0685066, 0.0796358, 0.0967645, 0.1128501, 0.1334569, 0.1641163", \
      "0.0000000, 0.0210396, 0.0370005, 0.0610906, 0.0803025, 0.0985251, 0.1172859, 0.1368169, 0.1579111, 0.1835646, 0.2230470, 0.2601252, 0.3076247, 0.3782963", \
      "0.0000000, 0.0484977, 0.0852886, 0.1408179, 0.1851029, 0.2271072, 0.2703521, 0.3153723, 0.3639959, 0.4231289, 0.5141387, 0.5996065, 0.7090962, 0.8719990", \
      "0.0000000, 0.1117899, 0.1965952, 0.3245934, 0.4266727, 0.5234950, 0.6231770, 0.7269513, 0.8390313, 0.9753364, 1.1851192, 1.3821272, 1.6345073, 2.0100075", \
      "0.0000000, 0.1847361, 0.3248792, 0.5363999, 0.7050889, 0.8650906, 1.0298179, 1.2013079, 1.3865234, 1.6117714, 1.9584435, 2.2840049, 2.7010703, 3.3215952", \
      "0.0000000, 0.2576822, 0.4531632, 0.7482064, 0.9835051, 1.2066861, 1.4364588, 1.6756645, 1.9340154, 2.2482064, 2.7317678, 3.1858826, 3.7676333, 4.6331829" );
  }
  cell ("sky130_fd_sc_hd__a221oi_2") {
    area : 15.0144000;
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
      capacitance : 0.0040593;
      rise_capacitance : 0.0041751;
      fall_capacitance : 0.0039435;
      max_transition : 1.5000000;
      driver_waveform_rise : "sard_rise";
      driver_waveform_fall : "sard_fall";
    }
    pin ("A2") {
      direction : "input";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.0045607;
      rise_capacitance : 0.0047578;
      fall_capacitance : 0.0043635;
      max_transition : 1.5000000;
      driver_waveform_rise : "sard_rise";
      driver_waveform_fall : "sard_fall";
    }
    pin ("B1") {
      direction : "input";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.0039784;
      rise_capacitance : 0.0041118;
      fall_capacitance : 0.0038449;
      max_transition : 1.5000000;
      driver_waveform_rise : "sard_rise";
      driver_waveform_fall : "sard_fall";
    }
    pin ("B2") {
      direction : "input";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.0045042;
      rise_capacitance : 0.0047562;
      fall_capacitance : 0.0042522;
      max_transition : 1.5000000;
      driver_waveform_rise : "sard_rise";
      driver_waveform_fall : "sard_fall";
    }
    pin ("C1") {
      direction : "input";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.0040408;
      rise_capacitance : 0.0042458;
      fall_capacitance : 0.0038358;
      max_transition : 1.5000000;
      driver_waveform_rise : "sard_rise";
      driver_waveform_fall : "sard_fall";
    }
    pin ("Y") {
      direction : "output";
      function : "(!A1&!B1&!C1) | (!A2&!B2&!C1) | (!A1&!B2&!C1) | (!A2&!B1&!C1)";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      max_capacitance : 0.0961403;
      timing () {
        related_pin : "A1";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("delay_a221oi_2") {
          index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.0753715, 1.5000000");
          index_2 ("0.0005000, 0.0012012, 0.0028859, 0.0069333, 0.0166569, 0.0400175, 0.0680789, 0.0961403");
          values ( \
            "0.1870192, 0.1958206, 0.2166995, 0.2659265, 0.3822632, 0.6592328, 0.9909942, 1.3224940", \
            "0.1928165, 0.2017122, 0.2227994, 0.2724624, 0.3894152, 0.6669526, 0.9989543, 1.3305600", \
            "0.2064903, 0.2153891, 0.2365270, 0.2864511, 0.4040791, 0.6825143, 1.0149970, 1.3468320", \
            "0.2368221, 0.2457312, 0.2668799, 0.3166810, 0.4343859, 0.7136029, 1.0467540, 1.3790390", \
            "0.2955320, 0.3048382, 0.3268229, 0.3780731, 0.4975091, 0.7773928, 1.1109210, 1.4436080", \
            "0.4000947, 0.4106434, 0.4353448, 0.4922247, 0.6203375, 0.9097268, 1.2469570, 1.5803180", \
            "0.4960017, 0.5082146, 0.5364773, 0.5999175, 0.7393211, 1.0448870, 1.3912260, 1.7297770", \
            "0.5767458, 0.5906747, 0.6226070, 0.6935540, 0.8450751, 1.1678570, 1.5256340, 1.8708060" );
        }
        rise_transition ("delay_a221oi_2") {
          index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.0753715, 1.5000000");
          index_2 ("0.0005000, 0.0012012, 0.0028859, 0.0069333, 0.0166569, 0.0400175, 0.0680789, 0.0961403");
          values ( \
            "0.1186222, 0.1300471, 0.1573844, 0.2227461, 0.3788912, 0.7524195, 1.2003370, 1.6480000", \
            "0.1186695, 0.1300691, 0.1573890, 0.2227405, 0.3788830, 0.7524156, 1.2003310, 1.6479950", \
            "0.1187822, 0.1301613, 0.1574479, 0.2227601, 0.3788823, 0.7524172, 1.2003270, 1.6480000", \
            "0.1207954, 0.1320002, 0.1589327, 0.2236680, 0.3790645, 0.7524127, 1.2003370, 1.6479990", \
            "0.1293125, 0.1405097, 0.1673923, 0.2315025, 0.3845886, 0.7542206, 1.2006060, 1.6479970", \
            "0.1517716, 0.1634846, 0.1913349, 0.2564568, 0.4096421, 0.7729025, 1.2117820, 1.6544370", \
            "0.1798956, 0.1918791, 0.2203458, 0.2875443, 0.4429339, 0.8056285, 1.2393180, 1.6751730", \
            "0.2095435, 0.2220931, 0.2517407, 0.3200977, 0.4778251, 0.8413353, 1.2735920, 1.7060510" );
        }
        cell_fall ("delay_a221oi_2") {
          index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.0753715, 1.5000000");
          index_2 ("0.0005000, 0.0012012, 0.0028859, 0.0069333, 0.0166569, 0.0400175, 0.0680789, 0.0961403");
          values ( \
            "0.0330184, 0.0358319, 0.0423278, 0.0568781, 0.0886588, 0.1583660, 0.2381666, 0.3165084", \
            "0.0404440, 0.0431869, 0.0495250, 0.0636436, 0.0950601, 0.1646247, 0.2444001, 0.3227363", \
            "0.0545263, 0.0574824, 0.0642145, 0.0788921, 0.1105157, 0.1795300, 0.2591926, 0.3375030", \
            "0.0769256, 0.0805045, 0.0886044, 0.1059146, 0.1410587, 0.2137330, 0.2940664, 0.3721790", \
            "0.1084395, 0.1131170, 0.1236365, 0.1459157, 0.1902496, 0.2767693, 0.3659315, 0.4490415", \
            "0.1453126, 0.1518212, 0.1664080, 0.1972954, 0.2582345, 0.3730058, 0.4859094, 0.5859812", \
            "0.1638473, 0.1718345, 0.1897782, 0.2283614, 0.3049285, 0.4460468, 0.5821281, 0.6995060", \
            "0.1705168, 0.1797902, 0.2007409, 0.2452434, 0.3342642, 0.4986717, 0.6548097, 0.7890870" );
        }
        fall_transition ("delay_a221oi_2") {
          index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.0753715, 1.5000000");
          index_2 ("0.0005000, 0.0012012, 0.0028859, 0.0069333, 0.0166569, 0.0400175, 0.0680789, 0.0961403");
          values ( \
            "0.0391060, 0.0422870, 0.0497597, 0.0668928, 0.1053687, 0.1934451, 0.2980421, 0.4026737", \
            "0.0398529, 0.0428819, 0.0500173, 0.0666592, 0.1048228, 0.1932096, 0.2979540, 0.4026380", \
            "0.0444867, 0.0474852, 0.0544320, 0.0701907, 0.1066282, 0.1932474, 0.2976865, 0.4025390", \
            "0.0553144, 0.0586146, 0.0659661, 0.0821328, 0.1182697, 0.2012710, 0.3020345, 0.4046436", \
            "0.0763016, 0.0802306, 0.0889550, 0.1075753, 0.1475261, 0.2319708, 0.3301110, 0.4279866", \
            "0.1151953, 0.1205133, 0.1321567, 0.1563992, 0.2050677, 0.3013560, 0.4052189, 0.5040778", \
            "0.1516553, 0.1583504, 0.1730934, 0.2033009, 0.2609493, 0.3713613, 0.4842910, 0.5902968", \
            "0.1839560, 0.1917085, 0.2088021, 0.2440563, 0.3111883, 0.4342536, 0.5564548, 0.6679267" );
        }
      }
      timing () {
        related_pin : "A2";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("delay_a221oi_2") {
          index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.0753715, 1.5000000");
          index_2 ("0.0005000, 0.0012012, 0.0028859, 0.0069333, 0.0166569, 0.0400175, 0.0680789, 0.0961403");
          values ( \
            "0.2202445, 0.2288145, 0.2493178, 0.2980060, 0.4136958, 0.6896687, 1.0202990, 1.3506510", \
            "0.2267957, 0.2354348, 0.2560236, 0.3048881, 0.4208069, 0.6969732, 1.0276830, 1.3580710", \
            "0.2418282, 0.2504966, 0.2711614, 0.3202066, 0.4364526, 0.7130056, 1.0439100, 1.3743800", \
            "0.2736184, 0.2823030, 0.3029768, 0.3520454, 0.4684586, 0.7454255, 1.0766390, 1.4073330", \
            "0.3348633, 0.3438856, 0.3652394, 0.4155800, 0.5335442, 0.8111141, 1.1425640, 1.4734500", \
            "0.4452154, 0.4552781, 0.4790104, 0.5341219, 0.6594812, 0.9459171, 1.2808360, 1.6122960", \
            "0.5481823, 0.5594883, 0.5859249, 0.6462195, 0.7821596, 1.0832850, 1.4269080, 1.7634150", \
            "0.6361867, 0.6489098, 0.6783475, 0.7450559, 0.8909192, 1.2085210, 1.5629300, 1.9058110" );
        }
        rise_transition ("delay_a221oi_2") {
          index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.0753715, 1.5000000");
          index_2 ("0.0005000, 0.0012012, 0.0028859, 0.0069333, 0.0166569, 0.0400175, 0.0680789, 0.0961403");
          values ( \
            "0.1462775, 0.1577782, 0.1852047, 0.2506508, 0.4066864, 0.7794573, 1.2261800, 1.6725390", \
            "0.1463094, 0.1577742, 0.1852002, 0.2506444, 0.4066739, 0.7794444, 1.2261820, 1.6725340", \
            "0.1463486, 0.1578057, 0.1852192, 0.2506515, 0.4066737, 0.7794499, 1.2261850, 1.6725380", \
            "0.1476929, 0.1590450, 0.1862411, 0.2512777, 0.4067707, 0.7794413, 1.2261860, 1.6725390", \
            "0.1554603, 0.1668072, 0.1938876, 0.2582712, 0.4115723, 0.7809986, 1.2263880, 1.6725270", \
            "0.1778348, 0.1895465, 0.2172708, 0.2824536, 0.4355388, 0.7986773, 1.2370060, 1.6786530", \
            "0.2051279, 0.2172124, 0.2458910, 0.3131068, 0.4680485, 0.8307460, 1.2637470, 1.6988770", \
            "0.2347565, 0.2472932, 0.2766940, 0.3448580, 0.5027309, 0.8658798, 1.2976050, 1.7291590" );
        }
        cell_fall ("delay_a221oi_2") {
          index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.0753715, 1.5000000");
          index_2 ("0.0005000, 0.0012012, 0.0028859, 0.0069333, 0.0166569, 0.0400175, 0.0680789, 0.0961403");
          values ( \
            "0.0379284, 0.0407391, 0.0472249, 0.0617514, 0.0934979, 0.1631817, 0.2429807, 0.3213224", \
            "0.0436554, 0.0464419, 0.0528690, 0.0672219, 0.0988104, 0.1684314, 0.2482200, 0.3265617", \
            "0.0547038, 0.0575652, 0.0641406, 0.0787118, 0.1104069, 0.1798749, 0.2596483, 0.3379967", \
            "0.0745161, 0.0776820, 0.0849097, 0.1007696, 0.1341548, 0.2054440, 0.2857841, 0.3641830", \
            "0.1055028, 0.1095351, 0.1186303, 0.1380301, 0.1769717, 0.2559431, 0.3408706, 0.4218918", \
            "0.1446330, 0.1503310, 0.1631047, 0.1900569, 0.2428246, 0.3425719, 0.4418614, 0.5328956", \
            "0.1665503, 0.1736237, 0.1895104, 0.2234897, 0.2905863, 0.4130171, 0.5312593, 0.6341753", \
            "0.1764298, 0.1847684, 0.2035428, 0.2432604, 0.3218857, 0.4659198, 0.6010591, 0.7178655" );
        }
        fall_transition ("delay_a221oi_2") {
          index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.0753715, 1.5000000");
          index_2 ("0.0005000, 0.0012012, 0.0028859, 0.0069333, 0.0166569, 0.0400175, 0.0680789, 0.0961403");
          values ( \
            "0.0387556, 0.0419726, 0.0495004, 0.0666838, 0.1052045, 0.1933647, 0.2980081, 0.4026599", \
            "0.0390223, 0.0421523, 0.0495202, 0.0664892, 0.1048903, 0.1932150, 0.2979463, 0.4026340", \
            "0.0418092, 0.0447867, 0.0518158, 0.0680734, 0.1055559, 0.1931983, 0.2978171, 0.4025755", \
            "0.0496883, 0.0525725, 0.0593254, 0.0749299, 0.1113653, 0.1967444, 0.2997658, 0.4035976", \
            "0.0668932, 0.0699734, 0.0770941, 0.0931237, 0.1298101, 0.2134057, 0.3138454, 0.4147921", \
            "0.1005583, 0.1044780, 0.1133433, 0.1326223, 0.1735493, 0.2602165, 0.3600211, 0.4583593", \
            "0.1330901, 0.1379110, 0.1488017, 0.1722091, 0.2192078, 0.3141689, 0.4162861, 0.5160711", \
            "0.1626095, 0.1681098, 0.1805953, 0.2074359, 0.2610508, 0.3641740, 0.4722051, 0.5731346" );
        }
      }
      timing () {
        related_pin : "B1";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("delay_a221oi_2") {
          index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.0753715, 1.5000000");
          index_2 ("0.0005000, 0.0012012, 0.0028859, 0.0069333, 0.0166569, 0.0400175, 0.0680789, 0.0961403");
          values ( \
            "0.1583221, 0.1671791, 0.1881720, 0.2375857, 0.3541369, 0.6313142, 0.9632081, 1.2948160", \
            "0.1632104, 0.1721538, 0.1933381, 0.2431799, 0.3603819, 0.6381857, 0.9703601, 1.3021020", \
            "0.1758309, 0.1847568, 0.2059624, 0.2560206, 0.3738864, 0.6526468, 0.9853300, 1.3173350", \
            "0.2054083, 0.2144881, 0.2359855, 0.2863509, 0.4042887, 0.6838218, 1.0172060, 1.3496500", \
            "0.2643189, 0.2742334, 0.2975116, 0.3511274, 0.4732292, 0.7545798, 1.0884570, 1.4213800", \
            "0.3705514, 0.3828920, 0.4114334, 0.4754182, 0.6132038, 0.9117652, 1.2525440, 1.5868300", \
            "0.4657027, 0.4811596, 0.5163115, 0.5921673, 0.7499386, 1.0747210, 1.4302930, 1.7731500", \
            "0.5450759, 0.5630119, 0.6038864, 0.6921410, 0.8694257, 1.2228590, 1.5958310, 1.9487970" );
        }
        rise_transition ("delay_a221oi_2") {
          index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.0753715, 1.5000000");
          index_2 ("0.0005000, 0.0012012, 0.0028859, 0.0069333, 0.0166569, 0.0400175, 0.0680789, 0.0961403");
          values ( \
            "0.1194229, 0.1308360, 0.1581481, 0.2234908, 0.3796268, 0.7532219, 1.2012420, 1.6490020", \
            "0.1194588, 0.1308486, 0.1581547, 0.2234857, 0.3796268, 0.7532175, 1.2012320, 1.6490030", \
            "0.1197107, 0.1310502, 0.1582759, 0.2235231, 0.3796259, 0.7532179, 1.2012340, 1.6489960", \
            "0.1243491, 0.1353896, 0.1619549, 0.2259549, 0.3803764, 0.7532159, 1.2012270, 1.6489970", \
            "0.1390015, 0.1501330, 0.1767454, 0.2400158, 0.3908501, 0.7568643, 1.2018620, 1.6489970", \
            "0.1762744, 0.1883095, 0.2165305, 0.2810556, 0.4312054, 0.7870137, 1.2200970, 1.6595770", \
            "0.2204469, 0.2331998, 0.2628661, 0.3311697, 0.4837735, 0.8369266, 1.2612710, 1.6910660", \
            "0.2620468, 0.2760624, 0.3083007, 0.3794252, 0.5377668, 0.8909600, 1.3121500, 1.7355490" );
        }
        cell_fall ("delay_a221oi_2") {
          index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.0753715, 1.5000000");
          index_2 ("0.0005000, 0.0012012, 0.0028859, 0.0069333, 0.0166569, 0.0400175, 0.0680789, 0.0961403");
          values ( \
            "0.0329293, 0.0352283, 0.0405621, 0.0527391, 0.0805274, 0.1451229, 0.2217894, 0.2981635", \
            "0.0393761, 0.0416987, 0.0470811, 0.0592297, 0.0869688, 0.1515656, 0.2282330, 0.3046063", \
            "0.0510299, 0.0536485, 0.0596661, 0.0729147, 0.1018465, 0.1666527, 0.2433063, 0.3196721", \
            "0.0682214, 0.0715976, 0.0792478, 0.0958760, 0.1297892, 0.2000671, 0.2783202, 0.3546403", \
            "0.0897108, 0.0944814, 0.1051490, 0.1279396, 0.1728963, 0.2597087, 0.3482893, 0.4305104", \
            "0.1087612, 0.1157949, 0.1316012, 0.1649970, 0.2296313, 0.3482661, 0.4624864, 0.5634591", \
            "0.1117817, 0.1207756, 0.1408913, 0.1831365, 0.2656329, 0.4135972, 0.5533165, 0.6723004", \
            "0.1048950, 0.1155598, 0.1393345, 0.1894053, 0.2860249, 0.4599648, 0.6207738, 0.7578228" );
        }
        fall_transition ("delay_a221oi_2") {
          index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.0753715, 1.5000000");
          index_2 ("0.0005000, 0.0012012, 0.0028859, 0.0069333, 0.0166569, 0.0400175, 0.0680789, 0.0961403");
          values ( \
            "0.0387104, 0.0411470, 0.0470691, 0.0615460, 0.0966752, 0.1818480, 0.2845223, 0.3872731", \
            "0.0396032, 0.0419663, 0.0477197, 0.0618888, 0.0966956, 0.1818406, 0.2845206, 0.3872733", \
            "0.0443965, 0.0467934, 0.0525368, 0.0662474, 0.0996805, 0.1826696, 0.2845695, 0.3872760", \
            "0.0563083, 0.0589842, 0.0652270, 0.0795127, 0.1130178, 0.1925329, 0.2902230, 0.3902504", \
            "0.0808981, 0.0840725, 0.0914085, 0.1078179, 0.1449501, 0.2260641, 0.3210697, 0.4160383", \
            "0.1270275, 0.1313067, 0.1410604, 0.1622647, 0.2074787, 0.2995298, 0.4001870, 0.4960065", \
            "0.1704503, 0.1758361, 0.1881209, 0.2147095, 0.2679554, 0.3734548, 0.4823346, 0.5851110", \
            "0.2085825, 0.2149401, 0.2293049, 0.2602211, 0.3221598, 0.4390483, 0.5574439, 0.6652316" );
        }
      }
      timing () {
        related_pin : "B2";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("delay_a221oi_2") {
          index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.0753715, 1.5000000");
          index_2 ("0.0005000, 0.0012012, 0.0028859, 0.0069333, 0.0166569, 0.0400175, 0.0680789, 0.0961403");
          values ( \
            "0.1917623, 0.2003633, 0.2208961, 0.2696525, 0.3854161, 0.6614365, 0.9920855, 1.3224570", \
            "0.1974043, 0.2060686, 0.2267159, 0.2756744, 0.3917157, 0.6679932, 0.9987550, 1.3291780", \
            "0.2112830, 0.2199751, 0.2406902, 0.2898298, 0.4062336, 0.6829643, 1.0139560, 1.3444960", \
            "0.2427033, 0.2515217, 0.2724515, 0.3216785, 0.4382595, 0.7154489, 1.0467910, 1.3775420", \
            "0.3056606, 0.3151404, 0.3374932, 0.3893379, 0.5093049, 0.7879584, 1.1196710, 1.4507070", \
            "0.4220649, 0.4334638, 0.4600474, 0.5205133, 0.6534914, 0.9477490, 1.2857510, 1.6179520", \
            "0.5297028, 0.5433504, 0.5747225, 0.6443972, 0.7956138, 1.1133180, 1.4652760, 1.8057000", \
            "0.6198186, 0.6356919, 0.6721623, 0.7525073, 0.9197106, 1.2640860, 1.6324580, 1.9825870" );
        }
        rise_transition ("delay_a221oi_2") {
          index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.0753715, 1.5000000");
          index_2 ("0.0005000, 0.0012012, 0.0028859, 0.0069333, 0.0166569, 0.0400175, 0.0680789, 0.0961403");
          values ( \
            "0.1462573, 0.1577585, 0.1851973, 0.2506524, 0.4066717, 0.7794576, 1.2261890, 1.6725390", \
            "0.1462810, 0.1577494, 0.1851833, 0.2506378, 0.4066722, 0.7794487, 1.2261820, 1.6725230", \
            "0.1463734, 0.1578280, 0.1852361, 0.2506536, 0.4066716, 0.7794494, 1.2261850, 1.6725380", \
            "0.1498077, 0.1610332, 0.1879397, 0.2523862, 0.4071574, 0.7794451, 1.2261790, 1.6725340", \
            "0.1634388, 0.1746985, 0.2015625, 0.2650939, 0.4163759, 0.7826222, 1.2266800, 1.6725420", \
            "0.2004062, 0.2122542, 0.2400706, 0.3044295, 0.4548461, 0.8112082, 1.2440090, 1.6825860", \
            "0.2440317, 0.2565493, 0.2860439, 0.3537602, 0.5057606, 0.8597131, 1.2839670, 1.7132320", \
            "0.2867179, 0.3001950, 0.3312883, 0.4015770, 0.5592298, 0.9127455, 1.3338290, 1.7567420" );
        }
        cell_fall ("delay_a221oi_2") {
          index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.0753715, 1.5000000");
          index_2 ("0.0005000, 0.0012012, 0.0028859, 0.0069333, 0.0166569, 0.0400175, 0.0680789, 0.0961403");
          values ( \
            "0.0377036, 0.0400036, 0.0453367, 0.0575096, 0.0852927, 0.1498870, 0.2265575, 0.3029322", \
            "0.0430731, 0.0453908, 0.0507581, 0.0629427, 0.0907225, 0.1553297, 0.2320015, 0.3083820", \
            "0.0529190, 0.0553760, 0.0610379, 0.0737654, 0.1021730, 0.1670240, 0.2437383, 0.3201336", \
            "0.0693757, 0.0722905, 0.0788885, 0.0934547, 0.1246006, 0.1923267, 0.2700826, 0.3466513", \
            "0.0924231, 0.0964520, 0.1054614, 0.1247438, 0.1634638, 0.2408881, 0.3242845, 0.4040129", \
            "0.1158201, 0.1218824, 0.1355162, 0.1642480, 0.2198842, 0.3219757, 0.4218844, 0.5127390", \
            "0.1231330, 0.1310338, 0.1487817, 0.1858303, 0.2577828, 0.3860689, 0.5068923, 0.6111418", \
            "0.1198789, 0.1293573, 0.1507181, 0.1953943, 0.2808150, 0.4330054, 0.5723937, 0.6912671" );
        }
        fall_transition ("delay_a221oi_2") {
          index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.0753715, 1.5000000");
          index_2 ("0.0005000, 0.0012012, 0.0028859, 0.0069333, 0.0166569, 0.0400175, 0.0680789, 0.0961403");
          values ( \
            "0.0386388, 0.0410831, 0.0470308, 0.0615062, 0.0966564, 0.1818436, 0.2845222, 0.3872743", \
            "0.0390411, 0.0414503, 0.0473222, 0.0616662, 0.0966756, 0.1818401, 0.2845198, 0.3872755", \
            "0.0415972, 0.0439705, 0.0497295, 0.0637261, 0.0980257, 0.1822597, 0.2845664, 0.3872750", \
            "0.0493132, 0.0517174, 0.0574844, 0.0712931, 0.1049537, 0.1869276, 0.2872199, 0.3887321", \
            "0.0681343, 0.0707679, 0.0769878, 0.0914288, 0.1255178, 0.2056748, 0.3030234, 0.4013355", \
            "0.1067838, 0.1101200, 0.1178754, 0.1352095, 0.1734625, 0.2561959, 0.3525405, 0.4477334", \
            "0.1450209, 0.1490657, 0.1584534, 0.1793418, 0.2231123, 0.3135287, 0.4117284, 0.5079696", \
            "0.1797150, 0.1843910, 0.1950731, 0.2187560, 0.2682878, 0.3660464, 0.4701829, 0.5674626" );
        }
      }
      timing () {
        related_pin : "C1";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("delay_a221oi_2") {
          index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.0753715, 1.5000000");
          index_2 ("0.0005000, 0.0012012, 0.0028859, 0.0069333, 0.0166569, 0.0400175, 0.0680789, 0.0961403");
          values ( \
            "0.1365848, 0.1453970, 0.1663729, 0.2158837, 0.3325690, 0.6093620, 0.9403255, 1.2708410", \
            "0.1412703, 0.1500929, 0.1710894, 0.2207601, 0.3378907, 0.6153097, 0.9466096, 1.2773020", \
            "0.1546086, 0.1633609, 0.1842536, 0.2338743, 0.3512432, 0.6293471, 0.9611547, 1.2921550", \
            "0.1892257, 0.1979363, 0.2188271, 0.2679840, 0.3847651, 0.6629525, 0.9951737, 1.3265160", \
            "0.2582797, 0.2681516, 0.2913804, 0.3444589, 0.4657012, 0.7440971, 1.0759290, 1.4072660", \
            "0.3781441, 0.3908417, 0.4203679, 0.4864889, 0.6270508, 0.9283586, 1.2674900, 1.5982770", \
            "0.4869557, 0.5022037, 0.5372455, 0.6143237, 0.7796398, 1.1139560, 1.4735970, 1.8163140", \
            "0.5793116, 0.5967095, 0.6368426, 0.7252913, 0.9086957, 1.2781120, 1.6612850, 2.0183540" );
        }
        rise_transition ("delay_a221oi_2") {
          index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.0753715, 1.5000000");
          index_2 ("0.0005000, 0.0012012, 0.0028859, 0.0069333, 0.0166569, 0.0400175, 0.0680789, 0.0961403");
          values ( \
            "0.1450279, 0.1567237, 0.1845314, 0.2504149, 0.4066594, 0.7794499, 1.2261790, 1.6725380", \
            "0.1445545, 0.1563069, 0.1842462, 0.2503061, 0.4066423, 0.7794481, 1.2261820, 1.6725310", \
            "0.1432750, 0.1550312, 0.1830694, 0.2494687, 0.4065702, 0.7794480, 1.2261840, 1.6725380", \
            "0.1484375, 0.1597603, 0.1867445, 0.2513306, 0.4064163, 0.7794085, 1.2261760, 1.6725370", \
            "0.1682950, 0.1799374, 0.2075192, 0.2715458, 0.4214965, 0.7838398, 1.2265430, 1.6725210", \
            "0.2145009, 0.2281147, 0.2592984, 0.3278044, 0.4810854, 0.8315107, 1.2554400, 1.6886110", \
            "0.2613974, 0.2763246, 0.3109399, 0.3884535, 0.5509252, 0.9063961, 1.3215220, 1.7408910", \
            "0.3024245, 0.3195591, 0.3580392, 0.4408895, 0.6173735, 0.9820173, 1.3984240, 1.8115070" );
        }
        cell_fall ("delay_a221oi_2") {
          index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.0753715, 1.5000000");
          index_2 ("0.0005000, 0.0012012, 0.0028859, 0.0069333, 0.0166569, 0.0400175, 0.0680789, 0.0961403");
          values ( \
            "0.0175746, 0.0188796, 0.0218791, 0.0286761, 0.0446100, 0.0825935, 0.1281321, 0.1736489", \
            "0.0224287, 0.0240032, 0.0275399, 0.0351560, 0.0517654, 0.0897964, 0.1353429, 0.1808630", \
            "0.0295363, 0.0316911, 0.0364173, 0.0462651, 0.0657354, 0.1061732, 0.1519328, 0.1974376", \
            "0.0383772, 0.0415696, 0.0484364, 0.0623303, 0.0883634, 0.1371568, 0.1875438, 0.2349723", \
            "0.0458577, 0.0507397, 0.0613118, 0.0822767, 0.1201496, 0.1863274, 0.2499286, 0.3055103", \
            "0.0427696, 0.0504839, 0.0670102, 0.0994342, 0.1575325, 0.2548083, 0.3431113, 0.4170840", \
            "0.0265225, 0.0365498, 0.0582255, 0.1009586, 0.1767159, 0.3027137, 0.4136815, 0.5061914", \
            "0.0043016, 0.0162473, 0.0420133, 0.0930774, 0.1841143, 0.3336254, 0.4653176, 0.5724914" );
        }
        fall_transition ("delay_a221oi_2") {
          index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.0753715, 1.5000000");
          index_2 ("0.0005000, 0.0012012, 0.0028859, 0.0069333, 0.0166569, 0.0400175, 0.0680789, 0.0961403");
          values ( \
            "0.0198568, 0.0213666, 0.0250408, 0.0338734, 0.0549113, 0.1050123, 0.1649562, 0.2248556", \
            "0.0232723, 0.0246023, 0.0279258, 0.0360640, 0.0560474, 0.1051580, 0.1649548, 0.2248551", \
            "0.0313389, 0.0325961, 0.0357835, 0.0435764, 0.0625367, 0.1086647, 0.1664326, 0.2253618", \
            "0.0471966, 0.0484422, 0.0517206, 0.0600307, 0.0794792, 0.1247055, 0.1788746, 0.2342879", \
            "0.0767426, 0.0780943, 0.0817346, 0.0911827, 0.1132319, 0.1627226, 0.2177022, 0.2718968", \
            "0.1302658, 0.1319989, 0.1366500, 0.1485024, 0.1759379, 0.2356005, 0.2989902, 0.3584341", \
            "0.1816242, 0.1835465, 0.1887941, 0.2029160, 0.2365264, 0.3059124, 0.3785917, 0.4436070", \
            "0.2272026, 0.2293600, 0.2353850, 0.2513270, 0.2896632, 0.3685479, 0.4491135, 0.5214052" );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        when : "A2&!B1&!B2&!C1";
        sdf_cond : "A2==1'b1 & B1==1'b0 & B2==1'b0 & C1==1'b0";
        cell_rise ("delay_a221oi_2") {
          index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.0753715, 1.5000000");
          index_2 ("0.0005000, 0.0012012, 0.0028859, 0.0069333, 0.0166569, 0.0400175, 0.0680789, 0.0961403");
          values ( \
            "0.1368085, 0.1444749, 0.1623015, 0.2035112, 0.2999396, 0.5291689, 0.8037770, 1.0782050", \
            "0.1425033, 0.1502648, 0.1683412, 0.2100726, 0.3071943, 0.5369949, 0.8118323, 1.0863720", \
            "0.1574261, 0.1651168, 0.1831219, 0.2249799, 0.3227026, 0.5533460, 0.8286003, 1.1033560", \
            "0.1897661, 0.1975959, 0.2158315, 0.2579989, 0.3558392, 0.5870844, 0.8629138, 1.1380250", \
            "0.2499559, 0.2585383, 0.2782653, 0.3229878, 0.4241848, 0.6575659, 0.9337240, 1.2091710", \
            "0.3530369, 0.3636200, 0.3874797, 0.4399006, 0.5536235, 0.8007132, 1.0834270, 1.3611500", \
            "0.4427901, 0.4559787, 0.4853987, 0.5479551, 0.6761732, 0.9445172, 1.2395730, 1.5241940", \
            "0.5161954, 0.5317463, 0.5662405, 0.6388783, 0.7841019, 1.0728810, 1.3829500, 1.6766650" );
        }
        rise_transition ("delay_a221oi_2") {
          index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.0753715, 1.5000000");
          index_2 ("0.0005000, 0.0012012, 0.0028859, 0.0069333, 0.0166569, 0.0400175, 0.0680789, 0.0961403");
          values ( \
            "0.0780041, 0.0873321, 0.1097973, 0.1638837, 0.2938328, 0.6053881, 0.9790806, 1.3525970", \
            "0.0782897, 0.0875602, 0.1099370, 0.1639297, 0.2938351, 0.6053839, 0.9790795, 1.3525880", \
            "0.0788572, 0.0880521, 0.1102769, 0.1640744, 0.2938574, 0.6053867, 0.9790722, 1.3525940", \
            "0.0825559, 0.0916200, 0.1133925, 0.1661352, 0.2946199, 0.6054041, 0.9790745, 1.3525930", \
            "0.0936331, 0.1027077, 0.1244283, 0.1767878, 0.3031763, 0.6089664, 0.9800870, 1.3526790", \
            "0.1206983, 0.1301176, 0.1528366, 0.2069593, 0.3339225, 0.6344669, 0.9971832, 1.3636820", \
            "0.1546469, 0.1644859, 0.1879392, 0.2433350, 0.3733453, 0.6740624, 1.0328380, 1.3930680", \
            "0.1884036, 0.1988018, 0.2236527, 0.2817188, 0.4137429, 0.7161664, 1.0738830, 1.4316930" );
        }
        cell_fall ("delay_a221oi_2") {
          index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.0753715, 1.5000000");
          index_2 ("0.0005000, 0.0012012, 0.0028859, 0.0069333, 0.0166569, 0.0400175, 0.0680789, 0.0961403");
          values ( \
            "0.0330184, 0.0358319, 0.0423278, 0.0568781, 0.0886588, 0.1583660, 0.2381666, 0.3165084", \
            "0.0404440, 0.0431869, 0.0495250, 0.0636436, 0.0950601, 0.1646247, 0.2444001, 0.3227363", \
            "0.0545263, 0.0574824, 0.0642145, 0.0788921, 0.1105157, 0.1795300, 0.2591926, 0.3375030", \
            "0.0769256, 0.0805045, 0.0886044, 0.1059146, 0.1410587, 0.2137330, 0.2940664, 0.3721790", \
            "0.1084395, 0.1131170, 0.1236365, 0.1459157, 0.1902496, 0.2767693, 0.3659315, 0.4490415", \
            "0.1453126, 0.1518212, 0.1664080, 0.1972954, 0.2582345, 0.3730058, 0.4859094, 0.5859812", \
            "0.1638473, 0.1718345, 0.1897782, 0.2283614, 0.3049285, 0.4460468, 0.5821281, 0.6995060", \
            "0.1705168, 0.1797902, 0.2007409, 0.2452434, 0.3342642, 0.4986717, 0.6548097, 0.7890870" );
        }
        fall_transition ("delay_a221oi_2") {
          index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.0753715, 1.5000000");
          index_2 ("0.0005000, 0.0012012, 0.0028859, 0.0069333, 0.0166569, 0.0400175, 0.0680789, 0.0961403");
          values ( \
            "0.0391060, 0.0422870, 0.0497597, 0.0668928, 0.1053687, 0.1934451, 0.2980421, 0.4026737", \
            "0.0398529, 0.0428819, 0.0500173, 0.0666592, 0.1048228, 0.1932096, 0.2979540, 0.4026380", \
            "0.0444867, 0.0474852, 0.0544320, 0.0701907, 0.1066282, 0.1932474, 0.2976865, 0.4025390", \
            "0.0553144, 0.0586146, 0.0659661, 0.0821328, 0.1182697, 0.2012710, 0.3020345, 0.4046436", \
            "0.0763016, 0.0802306, 0.0889550, 0.1075753, 0.1475261, 0.2319708, 0.3301110, 0.4279866", \
            "0.1151953, 0.1205133, 0.1321567, 0.1563992, 0.2050677, 0.3013560, 0.4052189, 0.5040778", \
            "0.1516553, 0.1583504, 0.1730934, 0.2033009, 0.2609493, 0.3713613, 0.4842910, 0.5902968", \
            "0.1839560, 0.1917085, 0.2088021, 0.2440563, 0.3111883, 0.4342536, 0.5564548, 0.6679267" );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        when : "A2&B1&!B2&!C1";
        sdf_cond : "A2==1'b1 & B1==1'b1 & B2==1'b0 & C1==1'b0";
        cell_rise ("delay_a221oi_2") {
          index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.0753715, 1.5000000");
          index_2 ("0.0005000, 0.0012012, 0.0028859, 0.0069333, 0.0166569, 0.0400175, 0.0680789, 0.0961403");
          values ( \
            "0.1870192, 0.1958206, 0.2166995, 0.2659265, 0.3822632, 0.6592328, 0.9909942, 1.3224940", \
            "0.1928165, 0.2017122, 0.2227994, 0.2724624, 0.3894152, 0.6669526, 0.9989543, 1.3305600", \
            "0.2064903, 0.2153891, 0.2365270, 0.2864511, 0.4040791, 0.6825143, 1.0149970, 1.3468320", \
            "0.2368221, 0.2457312, 0.2668799, 0.3166810, 0.4343859, 0.7136029, 1.0467540, 1.3790390", \
            "0.2955320, 0.3048382, 0.3268229, 0.3780731, 0.4975091, 0.7773928, 1.1109210, 1.4436080", \
            "0.4000947, 0.4106434, 0.4353448, 0.4922247, 0.6203375, 0.9097268, 1.2469570, 1.5803180", \
            "0.4960017, 0.5082146, 0.5364773, 0.5999175, 0.7393211, 1.0448870, 1.3912260, 1.7297770", \
            "0.5767458, 0.5906747, 0.6226070, 0.6935540, 0.8450751, 1.1678570, 1.5256340, 1.8708060" );
        }
        rise_transition ("delay_a221oi_2") {
          index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.0753715, 1.5000000");
          index_2 ("0.0005000, 0.0012012, 0.0028859, 0.0069333, 0.0166569, 0.0400175, 0.0680789, 0.0961403");
          values ( \
            "0.1186222, 0.1300471, 0.1573844, 0.2227461, 0.3788912, 0.7524195, 1.2003370, 1.6480000", \
            "0.1186695, 0.1300691, 0.1573890, 0.2227405, 0.3788830, 0.7524156, 1.2003310, 1.6479950", \
            "0.1187822, 0.1301613, 0.1574479, 0.2227601, 0.3788823, 0.7524172, 1.2003270, 1.6480000", \
            "0.1207954, 0.1320002, 0.1589327, 0.2236680, 0.3790645, 0.7524127, 1.2003370, 1.6479990", \
            "0.1293125, 0.1405097, 0.1673923, 0.2315025, 0.3845886, 0.7542206, 1.2006060, 1.6479970", \
            "0.1517716, 0.1634846, 0.1913349, 0.2564568, 0.4096421, 0.7729025, 1.2117820, 1.6544370", \
            "0.1798956, 0.1918791, 0.2203458, 0.2875443, 0.4429339, 0.8056285, 1.2393180, 1.6751730", \
            "0.2095435, 0.2220931, 0.2517407, 0.3200977, 0.4778251, 0.8413353, 1.2735920, 1.7060510" );
        }
        cell_fall ("delay_a221oi_2") {
          index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.0753715, 1.5000000");
          index_2 ("0.0005000, 0.0012012, 0.0028859, 0.0069333, 0.0166569, 0.0400175, 0.0680789, 0.0961403");
          values ( \
            "0.0328344, 0.0355148, 0.0417330, 0.0557719, 0.0867726, 0.1555799, 0.2349414, 0.3131116", \
            "0.0400120, 0.0426447, 0.0487513, 0.0624318, 0.0931003, 0.1617705, 0.2411074, 0.3192740", \
            "0.0534793, 0.0563464, 0.0629065, 0.0772640, 0.1083468, 0.1765989, 0.2558361, 0.3339781", \
            "0.0746785, 0.0781862, 0.0861662, 0.1033354, 0.1382482, 0.2105581, 0.2906602, 0.3686319", \
            "0.1040509, 0.1087040, 0.1192120, 0.1415889, 0.1860537, 0.2728112, 0.3620898, 0.4452567", \
            "0.1371615, 0.1437279, 0.1585260, 0.1898933, 0.2515986, 0.3674341, 0.4808775, 0.5814168", \
            "0.1526272, 0.1606963, 0.1789162, 0.2181406, 0.2960509, 0.4388646, 0.5760507, 0.6940568", \
            "0.1565873, 0.1660098, 0.1873478, 0.2328980, 0.3234853, 0.4902586, 0.6477337, 0.7829221" );
        }
        fall_transition ("delay_a221oi_2") {
          index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.0753715, 1.5000000");
          index_2 ("0.0005000, 0.0012012, 0.0028859, 0.0069333, 0.0166569, 0.0400175, 0.0680789, 0.0961403");
          values ( \
            "0.0494715, 0.0522448, 0.0588957, 0.0747026, 0.1117172, 0.1988791, 0.3033338, 0.4080068", \
            "0.0501498, 0.0527939, 0.0591496, 0.0744985, 0.1112064, 0.1986554, 0.3032530, 0.4079725", \
            "0.0553094, 0.0578590, 0.0638560, 0.0783139, 0.1132637, 0.1988547, 0.3030494, 0.4078921", \
            "0.0680080, 0.0706233, 0.0767605, 0.0913461, 0.1256968, 0.2073716, 0.3077447, 0.4102344", \
            "0.0929732, 0.0960191, 0.1030606, 0.1194920, 0.1568465, 0.2393355, 0.3367453, 0.4342508", \
            "0.1392495, 0.1432999, 0.1525936, 0.1734981, 0.2183193, 0.3113595, 0.4137418, 0.5118727", \
            "0.1829590, 0.1881156, 0.1999238, 0.2255953, 0.2780571, 0.3839267, 0.4947894, 0.5995992", \
            "0.2211649, 0.2271873, 0.2409739, 0.2709949, 0.3317456, 0.4491808, 0.5686801, 0.6787421" );
        }
      }
      timing () {
        related_pin : "A1";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        when : "A2&!B1&B2&!C1";
        sdf_cond : "A2==1'b1 & B1==1'b0 & B2==1'b1 & C1==1'b0";
        cell_rise ("delay_a221oi_2") {
          index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.0753715, 1.5000000");
          index_2 ("0.0005000, 0.0012012, 0.0028859, 0.0069333, 0.0166569, 0.0400175, 0.0680789, 0.0961403");
          values ( \
            "0.1492480, 0.1583094, 0.1795458, 0.2290981, 0.3457218, 0.6234520, 0.9563012, 1.2889750", \
            "0.1543691, 0.1635288, 0.1850481, 0.2352277, 0.3527012, 0.6311253, 0.9642527, 1.2970410", \
            "0.1681923, 0.1772404, 0.1986314, 0.2489334, 0.3671383, 0.6465926, 0.9802464, 1.3132880", \
            "0.1984061, 0.2075062, 0.2289490, 0.2792395, 0.3973304, 0.6775310, 1.0118930, 1.3454040", \
            "0.2547519, 0.2644805, 0.2871500, 0.3395062, 0.4600193, 0.7411833, 1.0758930, 1.4098080", \
            "0.3524035, 0.3638697, 0.3901247, 0.4491877, 0.5804280, 0.8724575, 1.2114140, 1.5461870", \
            "0.4388792, 0.4526825, 0.4838697, 0.5517666, 0.6957246, 1.0058890, 1.3546520, 1.6948990", \
            "0.5103716, 0.5264819, 0.5624852, 0.6394961, 0.7982120, 1.1266550, 1.4877680, 1.8350300" );
        }
        rise_transition ("delay_a221oi_2") {
          index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.0753715, 1.5000000");
          index_2 ("0.0005000, 0.0012012, 0.0028859, 0.0069333, 0.0166569, 0.0400175, 0.0680789, 0.0961403");
          values ( \
            "0.0917346, 0.1030359, 0.1302017, 0.1954178, 0.3516750, 0.7260203, 1.1752050, 1.6242570", \
            "0.0918807, 0.1031441, 0.1302590, 0.1954314, 0.3516703, 0.7260141, 1.1752020, 1.6242640", \
            "0.0922009, 0.1034052, 0.1304167, 0.1954803, 0.3516729, 0.7260127, 1.1751970, 1.6242590", \
            "0.0951849, 0.1061979, 0.1326910, 0.1968563, 0.3520467, 0.7260103, 1.1751930, 1.6242660", \
            "0.1045216, 0.1155904, 0.1420059, 0.2056558, 0.3584370, 0.7281612, 1.1755690, 1.6242540", \
            "0.1272084, 0.1386975, 0.1662798, 0.2314538, 0.3844947, 0.7478976, 1.1873950, 1.6310740", \
            "0.1563116, 0.1682132, 0.1964133, 0.2628932, 0.4185750, 0.7812218, 1.2156620, 1.6524030", \
            "0.1865714, 0.1989460, 0.2282745, 0.2965822, 0.4537075, 0.8174588, 1.2503120, 1.6838210" );
        }
        cell_fall ("delay_a221oi_2") {
          index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.0753715, 1.5000000");
          index_2 ("0.0005000, 0.0012012, 0.0028859, 0.0069333, 0.0166569, 0.0400175, 0.0680789, 0.0961403");
          values ( \
            "0.0321452, 0.0348368, 0.0410671, 0.0551063, 0.0860660, 0.1547066, 0.2338447, 0.3117943", \
            "0.0393291, 0.0419763, 0.0480977, 0.0617841, 0.0923982, 0.1608974, 0.2400102, 0.3179553", \
            "0.0527097, 0.0555957, 0.0621943, 0.0765854, 0.1076441, 0.1757286, 0.2547404, 0.3326600", \
            "0.0736766, 0.0772165, 0.0852607, 0.1025167, 0.1374635, 0.2096611, 0.2895687, 0.3673138", \
            "0.1025860, 0.1073042, 0.1179232, 0.1404552, 0.1850147, 0.2717498, 0.3608776, 0.4438590", \
            "0.1347488, 0.1414368, 0.1564303, 0.1880701, 0.2500029, 0.3659239, 0.4792491, 0.5796899", \
            "0.1492201, 0.1575031, 0.1760149, 0.2155435, 0.2938033, 0.4368091, 0.5739907, 0.6918903", \
            "0.1521361, 0.1618205, 0.1835371, 0.2295608, 0.3206049, 0.4877133, 0.6451867, 0.7803430" );
        }
        fall_transition ("delay_a221oi_2") {
          index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.0753715, 1.5000000");
          index_2 ("0.0005000, 0.0012012, 0.0028859, 0.0069333, 0.0166569, 0.0400175, 0.0680789, 0.0961403");
          values ( \
            "0.0358494, 0.0389543, 0.0462519, 0.0630194, 0.1009951, 0.1887303, 0.2933377, 0.3980575", \
            "0.0366952, 0.0396376, 0.0465883, 0.0628552, 0.1004934, 0.1885045, 0.2932549, 0.3980225", \
            "0.0413198, 0.0442571, 0.0510859, 0.0665952, 0.1025743, 0.1887031, 0.2930497, 0.3979400", \
            "0.0520178, 0.0553133, 0.0627037, 0.0786938, 0.1145518, 0.1971986, 0.2977427, 0.4002863", \
            "0.0729018, 0.0768392, 0.0856042, 0.1041420, 0.1440341, 0.2284091, 0.3264451, 0.4242222", \
            "0.1113003, 0.1166810, 0.1284830, 0.1528110, 0.2017561, 0.2981135, 0.4021211, 0.5009496", \
            "0.1473882, 0.1541625, 0.1690797, 0.1996374, 0.2576991, 0.3685077, 0.4813983, 0.5874210", \
            "0.1794545, 0.1874008, 0.2047047, 0.2403427, 0.3080405, 0.4314433, 0.5539248, 0.6652693" );
        }
      }
    }
  }
}
