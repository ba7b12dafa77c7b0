/* Written by sard from its own ngspice runs (** ngspice-45 : Circuit level simulation program) on netlists of the sky130A cells, variant interconnect: poly, local interconnect, metal and via resistance; no diffusion, diffusion contact or well resistance, corner tt_025C_1v80. Every input of every bench is a straight ramp, as the kit declares its own inputs. Each pin run in every side state has a group for each state, with when and sdf_cond, beside its unconditional groups. */
library ("sard_tt_025C_1v80_conditional_ramp") {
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
      capacitance : 0.0042277;
      rise_capacitance : 0.0043222;
      fall_capacitance : 0.0041333;
      max_transition : 1.5000000;
    }
    pin ("A2") {
      direction : "input";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.0046794;
      rise_capacitance : 0.0048214;
      fall_capacitance : 0.0045375;
      max_transition : 1.5000000;
    }
    pin ("B1") {
      direction : "input";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.0042068;
      rise_capacitance : 0.0044151;
      fall_capacitance : 0.0039985;
      max_transition : 1.5000000;
    }
    pin ("B2") {
      direction : "input";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.0046479;
      rise_capacitance : 0.0049083;
      fall_capacitance : 0.0043875;
      max_transition : 1.5000000;
    }
    pin ("C1") {
      direction : "input";
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      capacitance : 0.0043088;
      rise_capacitance : 0.0047532;
      fall_capacitance : 0.0038645;
      max_transition : 1.5000000;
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
            "0.1853298, 0.1940535, 0.2149392, 0.2641583, 0.3804007, 0.6571824, 0.9888493, 1.3204350", \
            "0.1891382, 0.1980398, 0.2191383, 0.2688197, 0.3857810, 0.6632417, 0.9950874, 1.3265000", \
            "0.2001110, 0.2090103, 0.2301588, 0.2801140, 0.3977953, 0.6762644, 1.0086900, 1.3404540", \
            "0.2278055, 0.2365913, 0.2575206, 0.3071956, 0.4249340, 0.7042401, 1.0374410, 1.3697600", \
            "0.2872863, 0.2960022, 0.3167368, 0.3659478, 0.4829600, 0.7619696, 1.0955430, 1.4282670", \
            "0.3976873, 0.4077964, 0.4313646, 0.4851781, 0.6050897, 0.8831807, 1.2163070, 1.5489950", \
            "0.4975416, 0.5093365, 0.5365827, 0.5976752, 0.7306627, 1.0172200, 1.3501200, 1.6826150", \
            "0.5816131, 0.5952535, 0.6264466, 0.6951771, 0.8410752, 1.1465040, 1.4825360, 1.8150400" );
        }
        rise_transition ("delay_a221oi_2") {
          index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.0753715, 1.5000000");
          index_2 ("0.0005000, 0.0012012, 0.0028859, 0.0069333, 0.0166569, 0.0400175, 0.0680789, 0.0961403");
          values ( \
            "0.1186223, 0.1300461, 0.1573748, 0.2227460, 0.3788924, 0.7524124, 1.2003420, 1.6479980", \
            "0.1186725, 0.1300693, 0.1573902, 0.2227374, 0.3788842, 0.7524172, 1.2003370, 1.6479980", \
            "0.1187368, 0.1301253, 0.1574208, 0.2227507, 0.3788834, 0.7524158, 1.2003340, 1.6480000", \
            "0.1188283, 0.1302006, 0.1574725, 0.2227680, 0.3788865, 0.7524130, 1.2003330, 1.6479990", \
            "0.1208052, 0.1318332, 0.1585452, 0.2231421, 0.3789122, 0.7524137, 1.2003340, 1.6479980", \
            "0.1441888, 0.1551554, 0.1811721, 0.2412400, 0.3884385, 0.7530985, 1.2003390, 1.6479980", \
            "0.1735946, 0.1850727, 0.2121636, 0.2751627, 0.4192121, 0.7685252, 1.2040350, 1.6480440", \
            "0.2052386, 0.2171763, 0.2452487, 0.3100086, 0.4571971, 0.7966174, 1.2202090, 1.6551940" );
        }
        cell_fall ("delay_a221oi_2") {
          index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.0753715, 1.5000000");
          index_2 ("0.0005000, 0.0012012, 0.0028859, 0.0069333, 0.0166569, 0.0400175, 0.0680789, 0.0961403");
          values ( \
            "0.0312325, 0.0340961, 0.0406677, 0.0552979, 0.0871263, 0.1568378, 0.2366241, 0.3149400", \
            "0.0360565, 0.0388450, 0.0452977, 0.0597889, 0.0915106, 0.1611793, 0.2409646, 0.3192925", \
            "0.0484569, 0.0509205, 0.0568413, 0.0707117, 0.1020020, 0.1715135, 0.2512823, 0.3296162", \
            "0.0734275, 0.0765321, 0.0834027, 0.0976486, 0.1271763, 0.1958731, 0.2755414, 0.3538617", \
            "0.1072888, 0.1117234, 0.1215848, 0.1421648, 0.1818291, 0.2535789, 0.3323404, 0.4104715", \
            "0.1450259, 0.1514896, 0.1659566, 0.1964381, 0.2557533, 0.3622708, 0.4606704, 0.5431201", \
            "0.1624308, 0.1705941, 0.1889347, 0.2277920, 0.3039525, 0.4412743, 0.5677928, 0.6731404", \
            "0.1667006, 0.1762514, 0.1977395, 0.2434614, 0.3334707, 0.4963973, 0.6464931, 0.7712000" );
        }
        fall_transition ("delay_a221oi_2") {
          index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.0753715, 1.5000000");
          index_2 ("0.0005000, 0.0012012, 0.0028859, 0.0069333, 0.0166569, 0.0400175, 0.0680789, 0.0961403");
          values ( \
            "0.0393531, 0.0425560, 0.0500458, 0.0671115, 0.1054660, 0.1934761, 0.2980530, 0.4026822", \
            "0.0382344, 0.0415696, 0.0492635, 0.0665586, 0.1051273, 0.1933270, 0.2979875, 0.4026503", \
            "0.0386738, 0.0415657, 0.0485170, 0.0651207, 0.1042691, 0.1930445, 0.2978856, 0.4026077", \
            "0.0500188, 0.0526615, 0.0581805, 0.0714322, 0.1053469, 0.1920957, 0.2976009, 0.4025080", \
            "0.0736477, 0.0771338, 0.0848018, 0.1007195, 0.1322774, 0.2040435, 0.3001312, 0.4020912", \
            "0.1168362, 0.1219312, 0.1330323, 0.1555974, 0.1984234, 0.2776413, 0.3584308, 0.4427499", \
            "0.1570470, 0.1636620, 0.1780828, 0.2071794, 0.2613674, 0.3577027, 0.4500628, 0.5315174", \
            "0.1919609, 0.1999009, 0.2171838, 0.2520160, 0.3163806, 0.4283702, 0.5328975, 0.6232150" );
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
            "0.2185298, 0.2269276, 0.2473643, 0.2960870, 0.4114414, 0.6875584, 1.0169770, 1.3477400", \
            "0.2231308, 0.2317706, 0.2523644, 0.3012285, 0.4171265, 0.6931710, 1.0236870, 1.3535070", \
            "0.2354895, 0.2441595, 0.2648347, 0.3138968, 0.4301628, 0.7067019, 1.0375270, 1.3679260", \
            "0.2642391, 0.2728910, 0.2935351, 0.3425956, 0.4590389, 0.7360550, 1.0672970, 1.3980010", \
            "0.3242945, 0.3329167, 0.3534864, 0.4024011, 0.5186536, 0.7956993, 1.1271650, 1.4580650", \
            "0.4405779, 0.4501159, 0.4725518, 0.5244112, 0.6417806, 0.9185535, 1.2499290, 1.5808770", \
            "0.5477609, 0.5586378, 0.5840692, 0.6420775, 0.7708826, 1.0533680, 1.3847780, 1.7157190", \
            "0.6396167, 0.6518864, 0.6803956, 0.7447481, 0.8849728, 1.1844080, 1.5178250, 1.8488900" );
        }
        rise_transition ("delay_a221oi_2") {
          index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.0753715, 1.5000000");
          index_2 ("0.0005000, 0.0012012, 0.0028859, 0.0069333, 0.0166569, 0.0400175, 0.0680789, 0.0961403");
          values ( \
            "0.1462778, 0.1577822, 0.1852051, 0.2506576, 0.4066804, 0.7794550, 1.2261830, 1.6725410", \
            "0.1463091, 0.1577704, 0.1852013, 0.2506461, 0.4066720, 0.7794498, 1.2261730, 1.6725240", \
            "0.1463261, 0.1577868, 0.1852067, 0.2506491, 0.4066732, 0.7794492, 1.2261800, 1.6725260", \
            "0.1463537, 0.1578081, 0.1852225, 0.2506554, 0.4066718, 0.7794465, 1.2261800, 1.6725360", \
            "0.1471686, 0.1584891, 0.1856651, 0.2508072, 0.4066861, 0.7794517, 1.2261830, 1.6725320", \
            "0.1679524, 0.1788787, 0.2045646, 0.2653989, 0.4141835, 0.7797869, 1.2261900, 1.6725360", \
            "0.1971061, 0.2085419, 0.2355131, 0.2982268, 0.4420713, 0.7935090, 1.2291540, 1.6725550", \
            "0.2282850, 0.2401350, 0.2680574, 0.3325547, 0.4793521, 0.8199912, 1.2442140, 1.6788600" );
        }
        cell_fall ("delay_a221oi_2") {
          index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.0753715, 1.5000000");
          index_2 ("0.0005000, 0.0012012, 0.0028859, 0.0069333, 0.0166569, 0.0400175, 0.0680789, 0.0961403");
          values ( \
            "0.0365787, 0.0394065, 0.0459190, 0.0604740, 0.0922397, 0.1619243, 0.2417150, 0.3200296", \
            "0.0412326, 0.0440349, 0.0505044, 0.0650010, 0.0967079, 0.1663627, 0.2461525, 0.3244901", \
            "0.0514425, 0.0540758, 0.0602638, 0.0744445, 0.1059421, 0.1755229, 0.2553060, 0.3336482", \
            "0.0722046, 0.0751500, 0.0818073, 0.0962730, 0.1270188, 0.1962589, 0.2760554, 0.3544253", \
            "0.1048886, 0.1087710, 0.1174232, 0.1356162, 0.1719178, 0.2440895, 0.3237892, 0.4022845", \
            "0.1449287, 0.1505985, 0.1632777, 0.1899108, 0.2416333, 0.3358460, 0.4280089, 0.5110775", \
            "0.1658469, 0.1731049, 0.1893924, 0.2237640, 0.2906699, 0.4107369, 0.5225689, 0.6187613", \
            "0.1735488, 0.1821444, 0.2014649, 0.2423869, 0.3222642, 0.4653739, 0.5968984, 0.7072797" );
        }
        fall_transition ("delay_a221oi_2") {
          index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.0753715, 1.5000000");
          index_2 ("0.0005000, 0.0012012, 0.0028859, 0.0069333, 0.0166569, 0.0400175, 0.0680789, 0.0961403");
          values ( \
            "0.0388302, 0.0420617, 0.0496058, 0.0667666, 0.1052486, 0.1933817, 0.2980145, 0.4026638", \
            "0.0383852, 0.0416341, 0.0492118, 0.0664348, 0.1050080, 0.1932640, 0.2979609, 0.4026411", \
            "0.0385343, 0.0415910, 0.0488301, 0.0656881, 0.1045013, 0.1930808, 0.2978889, 0.4026087", \
            "0.0457036, 0.0482701, 0.0542213, 0.0688810, 0.1050247, 0.1924674, 0.2977029, 0.4025434", \
            "0.0646199, 0.0674182, 0.0738763, 0.0884052, 0.1208465, 0.1992446, 0.2995183, 0.4025849", \
            "0.1016481, 0.1053752, 0.1137881, 0.1318849, 0.1691140, 0.2465795, 0.3345802, 0.4267164", \
            "0.1376188, 0.1423394, 0.1529260, 0.1753225, 0.2196969, 0.3057358, 0.3968821, 0.4842525", \
            "0.1696363, 0.1752341, 0.1877778, 0.2141263, 0.2654333, 0.3611605, 0.4580420, 0.5479459" );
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
            "0.1567878, 0.1656209, 0.1865930, 0.2360140, 0.3524865, 0.6295001, 0.9614471, 1.2930630", \
            "0.1597866, 0.1687348, 0.1899319, 0.2397952, 0.3570098, 0.6347347, 0.9667174, 1.2982770", \
            "0.1693828, 0.1783110, 0.1995212, 0.2496096, 0.3675336, 0.6463299, 0.9789695, 1.3109060", \
            "0.1954866, 0.2042885, 0.2252542, 0.2750034, 0.3928957, 0.6724966, 1.0059150, 1.3383620", \
            "0.2551082, 0.2639634, 0.2848778, 0.3342394, 0.4513894, 0.7306127, 1.0643940, 1.3972920", \
            "0.3668134, 0.3783761, 0.4048483, 0.4632846, 0.5874894, 0.8663488, 1.1998240, 1.5327340", \
            "0.4668432, 0.4816013, 0.5149397, 0.5863784, 0.7315398, 1.0238580, 1.3575680, 1.6904670", \
            "0.5499673, 0.5675366, 0.6072002, 0.6914776, 0.8581117, 1.1783930, 1.5156550, 1.8488190" );
        }
        rise_transition ("delay_a221oi_2") {
          index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.0753715, 1.5000000");
          index_2 ("0.0005000, 0.0012012, 0.0028859, 0.0069333, 0.0166569, 0.0400175, 0.0680789, 0.0961403");
          values ( \
            "0.1194244, 0.1308340, 0.1581529, 0.2234937, 0.3796293, 0.7532279, 1.2012320, 1.6490000", \
            "0.1194662, 0.1308562, 0.1581589, 0.2234888, 0.3796260, 0.7532175, 1.2012380, 1.6489910", \
            "0.1195094, 0.1308910, 0.1581803, 0.2234946, 0.3796247, 0.7532210, 1.2012370, 1.6489990", \
            "0.1196032, 0.1309694, 0.1582314, 0.2235134, 0.3796285, 0.7532158, 1.2012290, 1.6490000", \
            "0.1264584, 0.1370956, 0.1628126, 0.2253424, 0.3797461, 0.7532181, 1.2012320, 1.6490050", \
            "0.1659073, 0.1766948, 0.2019445, 0.2586021, 0.3975033, 0.7548990, 1.2012420, 1.6489960", \
            "0.2128153, 0.2245647, 0.2516469, 0.3123419, 0.4461382, 0.7775521, 1.2060640, 1.6490320", \
            "0.2572819, 0.2702128, 0.2997465, 0.3646628, 0.5038433, 0.8182617, 1.2275220, 1.6570360" );
        }
        cell_fall ("delay_a221oi_2") {
          index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.0753715, 1.5000000");
          index_2 ("0.0005000, 0.0012012, 0.0028859, 0.0069333, 0.0166569, 0.0400175, 0.0680789, 0.0961403");
          values ( \
            "0.0313697, 0.0336843, 0.0390374, 0.0512305, 0.0790228, 0.1436062, 0.2202562, 0.2966014", \
            "0.0358382, 0.0381483, 0.0435024, 0.0557080, 0.0835249, 0.1481411, 0.2248081, 0.3011740", \
            "0.0467232, 0.0489008, 0.0540918, 0.0662040, 0.0940451, 0.1587162, 0.2354101, 0.3117923", \
            "0.0662607, 0.0693581, 0.0762213, 0.0904539, 0.1185850, 0.1832120, 0.2599260, 0.3363228", \
            "0.0891189, 0.0938239, 0.1042763, 0.1259722, 0.1672916, 0.2403681, 0.3168240, 0.3931368", \
            "0.1076427, 0.1148331, 0.1308740, 0.1643578, 0.2282705, 0.3400674, 0.4413433, 0.5253167", \
            "0.1080043, 0.1172820, 0.1380520, 0.1815261, 0.2647928, 0.4104446, 0.5416075, 0.6495320", \
            "0.0980198, 0.1090284, 0.1336566, 0.1853079, 0.2844978, 0.4582413, 0.6144620, 0.7426034" );
        }
        fall_transition ("delay_a221oi_2") {
          index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.0753715, 1.5000000");
          index_2 ("0.0005000, 0.0012012, 0.0028859, 0.0069333, 0.0166569, 0.0400175, 0.0680789, 0.0961403");
          values ( \
            "0.0388986, 0.0413223, 0.0472224, 0.0616150, 0.0966907, 0.1818487, 0.2845222, 0.3872747", \
            "0.0384572, 0.0409663, 0.0469887, 0.0615047, 0.0966593, 0.1818442, 0.2845192, 0.3872762", \
            "0.0393885, 0.0416257, 0.0471810, 0.0611915, 0.0965591, 0.1818406, 0.2845206, 0.3872770", \
            "0.0520511, 0.0541355, 0.0587416, 0.0699839, 0.1001253, 0.1817675, 0.2845193, 0.3872774", \
            "0.0797208, 0.0824530, 0.0887315, 0.1025775, 0.1316362, 0.1981910, 0.2896399, 0.3879160", \
            "0.1307467, 0.1347927, 0.1439579, 0.1636171, 0.2029632, 0.2780394, 0.3545963, 0.4344135", \
            "0.1783904, 0.1836901, 0.1956469, 0.2210321, 0.2707504, 0.3620171, 0.4504277, 0.5284669", \
            "0.2199455, 0.2263268, 0.2406850, 0.2710404, 0.3299333, 0.4359135, 0.5361068, 0.6228709" );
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
            "0.1902078, 0.1987115, 0.2191838, 0.2678842, 0.3834669, 0.6595621, 0.9891129, 1.3197170", \
            "0.1940100, 0.2026773, 0.2233233, 0.2722871, 0.3883122, 0.6644583, 0.9950133, 1.3248560", \
            "0.2049112, 0.2136060, 0.2343276, 0.2834899, 0.3999179, 0.6766442, 1.0075730, 1.3380200", \
            "0.2319115, 0.2405766, 0.2612511, 0.3103801, 0.4269586, 0.7041800, 1.0355270, 1.3662770", \
            "0.2922289, 0.3008807, 0.3214935, 0.3704817, 0.4868464, 0.7640775, 1.0956830, 1.4266770", \
            "0.4145052, 0.4249560, 0.4492277, 0.5041197, 0.6238157, 0.9011775, 1.2328420, 1.5639550", \
            "0.5274880, 0.5403303, 0.5698599, 0.6350684, 0.7727976, 1.0592190, 1.3913110, 1.7225900", \
            "0.6224688, 0.6376617, 0.6724170, 0.7483628, 0.9044923, 1.2154870, 1.5497490, 1.8813770" );
        }
        rise_transition ("delay_a221oi_2") {
          index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.0753715, 1.5000000");
          index_2 ("0.0005000, 0.0012012, 0.0028859, 0.0069333, 0.0166569, 0.0400175, 0.0680789, 0.0961403");
          values ( \
            "0.1462571, 0.1577537, 0.1851979, 0.2506402, 0.4066838, 0.7794578, 1.2261880, 1.6725400", \
            "0.1462854, 0.1577518, 0.1851880, 0.2506407, 0.4066701, 0.7794445, 1.2261740, 1.6725370", \
            "0.1462908, 0.1577611, 0.1851923, 0.2506408, 0.4066717, 0.7794465, 1.2261790, 1.6725360", \
            "0.1463242, 0.1577866, 0.1852075, 0.2506492, 0.4066725, 0.7794431, 1.2261840, 1.6725390", \
            "0.1501920, 0.1611428, 0.1874786, 0.2512815, 0.4067244, 0.7794508, 1.2261760, 1.6725390", \
            "0.1863348, 0.1969818, 0.2219461, 0.2785902, 0.4208481, 0.7803189, 1.2261900, 1.6725390", \
            "0.2329585, 0.2443070, 0.2707296, 0.3307209, 0.4645833, 0.8005428, 1.2299830, 1.6725470", \
            "0.2782951, 0.2906863, 0.3191828, 0.3826744, 0.5210913, 0.8385295, 1.2498530, 1.6794660" );
        }
        cell_fall ("delay_a221oi_2") {
          index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.0753715, 1.5000000");
          index_2 ("0.0005000, 0.0012012, 0.0028859, 0.0069333, 0.0166569, 0.0400175, 0.0680789, 0.0961403");
          values ( \
            "0.0364561, 0.0387623, 0.0441015, 0.0562811, 0.0840658, 0.1486522, 0.2253072, 0.3016664", \
            "0.0410258, 0.0433339, 0.0486811, 0.0608725, 0.0886734, 0.1532822, 0.2299518, 0.3063320", \
            "0.0504320, 0.0526969, 0.0579921, 0.0701778, 0.0980353, 0.1627015, 0.2393959, 0.3157825", \
            "0.0678536, 0.0705925, 0.0767787, 0.0902269, 0.1187350, 0.1836297, 0.2604346, 0.3368732", \
            "0.0920856, 0.0960581, 0.1049056, 0.1234198, 0.1597708, 0.2308941, 0.3082640, 0.3849458", \
            "0.1152372, 0.1214447, 0.1352817, 0.1641437, 0.2192487, 0.3168598, 0.4099295, 0.4929718", \
            "0.1201040, 0.1283221, 0.1466764, 0.1849543, 0.2578222, 0.3847013, 0.4999159, 0.5974380", \
            "0.1138878, 0.1238165, 0.1459874, 0.1922796, 0.2803086, 0.4328247, 0.5694716, 0.6824355" );
        }
        fall_transition ("delay_a221oi_2") {
          index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.0753715, 1.5000000");
          index_2 ("0.0005000, 0.0012012, 0.0028859, 0.0069333, 0.0166569, 0.0400175, 0.0680789, 0.0961403");
          values ( \
            "0.0387026, 0.0411454, 0.0470808, 0.0615284, 0.0966620, 0.1818457, 0.2845204, 0.3872750", \
            "0.0385683, 0.0410321, 0.0470002, 0.0614860, 0.0966456, 0.1818414, 0.2845199, 0.3872758", \
            "0.0389082, 0.0412755, 0.0470652, 0.0613300, 0.0965955, 0.1818396, 0.2845192, 0.3872769", \
            "0.0461758, 0.0482891, 0.0533015, 0.0659162, 0.0986018, 0.1818566, 0.2845217, 0.3872733", \
            "0.0669343, 0.0692826, 0.0748357, 0.0877563, 0.1176723, 0.1914416, 0.2879504, 0.3880763", \
            "0.1095926, 0.1127213, 0.1199735, 0.1361225, 0.1705443, 0.2438363, 0.3278707, 0.4159821", \
            "0.1516397, 0.1555812, 0.1646417, 0.1845063, 0.2253887, 0.3066714, 0.3936615, 0.4774760", \
            "0.1893301, 0.1939782, 0.2046208, 0.2278232, 0.2748345, 0.3651267, 0.4575268, 0.5436514" );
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
            "0.1351091, 0.1438825, 0.1648422, 0.2143590, 0.3310213, 0.6076805, 0.9381868, 1.2686590", \
            "0.1379773, 0.1468047, 0.1678130, 0.2175031, 0.3346492, 0.6119892, 0.9430977, 1.2733980", \
            "0.1473762, 0.1561546, 0.1770863, 0.2267462, 0.3441776, 0.6223245, 0.9540736, 1.2849590", \
            "0.1734196, 0.1820751, 0.2027710, 0.2520567, 0.3691191, 0.6474498, 0.9797409, 1.3110970", \
            "0.2393837, 0.2472933, 0.2670717, 0.3154484, 0.4315139, 0.7088146, 1.0408610, 1.3723280", \
            "0.3715675, 0.3828820, 0.4087465, 0.4650896, 0.5813779, 0.8561777, 1.1867760, 1.5174710", \
            "0.4865623, 0.5008974, 0.5336855, 0.6049834, 0.7491446, 1.0296100, 1.3584320, 1.6880310", \
            "0.5838836, 0.6005870, 0.6388179, 0.7221308, 0.8906190, 1.2051860, 1.5320320, 1.8604450" );
        }
        rise_transition ("delay_a221oi_2") {
          index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.0753715, 1.5000000");
          index_2 ("0.0005000, 0.0012012, 0.0028859, 0.0069333, 0.0166569, 0.0400175, 0.0680789, 0.0961403");
          values ( \
            "0.1450720, 0.1567641, 0.1845480, 0.2504249, 0.4066604, 0.7794461, 1.2261870, 1.6725390", \
            "0.1448311, 0.1565394, 0.1844000, 0.2503624, 0.4066471, 0.7794481, 1.2261830, 1.6725310", \
            "0.1441595, 0.1559666, 0.1840154, 0.2502244, 0.4066363, 0.7794453, 1.2261830, 1.6725210", \
            "0.1409348, 0.1532414, 0.1821516, 0.2494796, 0.4065690, 0.7794490, 1.2261840, 1.6725220", \
            "0.1501082, 0.1605783, 0.1859837, 0.2484370, 0.4047593, 0.7794396, 1.2261860, 1.6725250", \
            "0.2010525, 0.2127522, 0.2393612, 0.2947848, 0.4271853, 0.7787828, 1.2261670, 1.6725310", \
            "0.2515052, 0.2652405, 0.2960797, 0.3619001, 0.4937912, 0.8091253, 1.2291330, 1.6723650", \
            "0.2950655, 0.3108526, 0.3460870, 0.4204129, 0.5675207, 0.8664181, 1.2583910, 1.6794750" );
        }
        cell_fall ("delay_a221oi_2") {
          index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.0753715, 1.5000000");
          index_2 ("0.0005000, 0.0012012, 0.0028859, 0.0069333, 0.0166569, 0.0400175, 0.0680789, 0.0961403");
          values ( \
            "0.0160751, 0.0173228, 0.0202362, 0.0270145, 0.0429621, 0.0809496, 0.1264845, 0.1719917", \
            "0.0208460, 0.0221137, 0.0250688, 0.0319216, 0.0479507, 0.0860007, 0.1315613, 0.1770849", \
            "0.0288900, 0.0308653, 0.0350702, 0.0432801, 0.0594396, 0.0975484, 0.1431378, 0.1886779", \
            "0.0382214, 0.0413699, 0.0480795, 0.0611303, 0.0842108, 0.1241558, 0.1697090, 0.2152386", \
            "0.0453213, 0.0503516, 0.0611011, 0.0820463, 0.1188608, 0.1789081, 0.2312864, 0.2766792", \
            "0.0395889, 0.0475988, 0.0647594, 0.0982944, 0.1573476, 0.2529274, 0.3351311, 0.4012847", \
            "0.0195213, 0.0300805, 0.0527299, 0.0971292, 0.1754907, 0.3023013, 0.4109089, 0.4978759", \
            "-0.0070044, 0.0055739, 0.0326495, 0.0860209, 0.1804658, 0.3334329, 0.4642804, 0.5688222" );
        }
        fall_transition ("delay_a221oi_2") {
          index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.0753715, 1.5000000");
          index_2 ("0.0005000, 0.0012012, 0.0028859, 0.0069333, 0.0166569, 0.0400175, 0.0680789, 0.0961403");
          values ( \
            "0.0191400, 0.0207480, 0.0245844, 0.0336650, 0.0549059, 0.1050120, 0.1649566, 0.2248532", \
            "0.0200081, 0.0213893, 0.0248638, 0.0336724, 0.0549043, 0.1050108, 0.1649555, 0.2248548", \
            "0.0271657, 0.0279676, 0.0303536, 0.0371194, 0.0557151, 0.1050108, 0.1649557, 0.2248550", \
            "0.0455355, 0.0464255, 0.0487126, 0.0544060, 0.0679412, 0.1087627, 0.1651761, 0.2248549", \
            "0.0783520, 0.0794430, 0.0823392, 0.0897696, 0.1068693, 0.1413548, 0.1851848, 0.2354886", \
            "0.1373031, 0.1387163, 0.1426067, 0.1529239, 0.1770732, 0.2257436, 0.2732389, 0.3140787", \
            "0.1935482, 0.1952394, 0.1999900, 0.2128510, 0.2432728, 0.3045561, 0.3639516, 0.4145942", \
            "0.2436107, 0.2455433, 0.2510264, 0.2660074, 0.3016919, 0.3736020, 0.4430401, 0.5019911" );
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
            "0.1351025, 0.1427423, 0.1605861, 0.2017882, 0.2981626, 0.5272427, 0.8016678, 1.0759570", \
            "0.1387331, 0.1464999, 0.1645917, 0.2063540, 0.3034967, 0.5332523, 0.8079618, 1.0822630", \
            "0.1504544, 0.1581231, 0.1761045, 0.2179717, 0.3157483, 0.5464310, 0.8216713, 1.0963650", \
            "0.1800633, 0.1875893, 0.2052675, 0.2466617, 0.3442476, 0.5755764, 0.8514510, 1.1265720", \
            "0.2432248, 0.2510387, 0.2690103, 0.3102826, 0.4071507, 0.6380500, 0.9142069, 1.1896780", \
            "0.3517194, 0.3618148, 0.3845432, 0.4339678, 0.5393559, 0.7704054, 1.0461530, 1.3215760", \
            "0.4457931, 0.4585965, 0.4869784, 0.5467892, 0.6685303, 0.9168574, 1.1928100, 1.4681430", \
            "0.5216544, 0.5371245, 0.5712372, 0.6419841, 0.7808808, 1.0523140, 1.3378650, 1.6134040" );
        }
        rise_transition ("delay_a221oi_2") {
          index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.0753715, 1.5000000");
          index_2 ("0.0005000, 0.0012012, 0.0028859, 0.0069333, 0.0166569, 0.0400175, 0.0680789, 0.0961403");
          values ( \
            "0.0780064, 0.0873373, 0.1097979, 0.1638840, 0.2938357, 0.6053902, 0.9790809, 1.3525950", \
            "0.0782997, 0.0875689, 0.1099415, 0.1639317, 0.2938343, 0.6053855, 0.9790774, 1.3525870", \
            "0.0786398, 0.0878702, 0.1101557, 0.1640207, 0.2938484, 0.6053796, 0.9790767, 1.3525950", \
            "0.0789778, 0.0881780, 0.1103944, 0.1641458, 0.2938713, 0.6053842, 0.9790764, 1.3525940", \
            "0.0843635, 0.0929479, 0.1139368, 0.1657575, 0.2941431, 0.6053887, 0.9790777, 1.3525960", \
            "0.1135615, 0.1222804, 0.1431846, 0.1927024, 0.3099336, 0.6083978, 0.9791244, 1.3525960", \
            "0.1490166, 0.1581375, 0.1800620, 0.2316317, 0.3500893, 0.6310735, 0.9875908, 1.3539680", \
            "0.1853941, 0.1950638, 0.2181884, 0.2721134, 0.3937192, 0.6684150, 1.0109740, 1.3672590" );
        }
        cell_fall ("delay_a221oi_2") {
          index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.0753715, 1.5000000");
          index_2 ("0.0005000, 0.0012012, 0.0028859, 0.0069333, 0.0166569, 0.0400175, 0.0680789, 0.0961403");
          values ( \
            "0.0312325, 0.0340961, 0.0406677, 0.0552979, 0.0871263, 0.1568378, 0.2366241, 0.3149400", \
            "0.0360565, 0.0388450, 0.0452977, 0.0597889, 0.0915106, 0.1611793, 0.2409646, 0.3192925", \
            "0.0484569, 0.0509205, 0.0568413, 0.0707117, 0.1020020, 0.1715135, 0.2512823, 0.3296162", \
            "0.0734275, 0.0765321, 0.0834027, 0.0976486, 0.1271763, 0.1958731, 0.2755414, 0.3538617", \
            "0.1072888, 0.1117234, 0.1215848, 0.1421648, 0.1818291, 0.2535789, 0.3323404, 0.4104715", \
            "0.1450259, 0.1514896, 0.1659566, 0.1964381, 0.2557533, 0.3622708, 0.4606704, 0.5431201", \
            "0.1624308, 0.1705941, 0.1889347, 0.2277920, 0.3039525, 0.4412743, 0.5677928, 0.6731404", \
            "0.1667006, 0.1762514, 0.1977395, 0.2434614, 0.3334707, 0.4963973, 0.6464931, 0.7712000" );
        }
        fall_transition ("delay_a221oi_2") {
          index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.0753715, 1.5000000");
          index_2 ("0.0005000, 0.0012012, 0.0028859, 0.0069333, 0.0166569, 0.0400175, 0.0680789, 0.0961403");
          values ( \
            "0.0393531, 0.0425560, 0.0500458, 0.0671115, 0.1054660, 0.1934761, 0.2980530, 0.4026822", \
            "0.0382344, 0.0415696, 0.0492635, 0.0665586, 0.1051273, 0.1933270, 0.2979875, 0.4026503", \
            "0.0386738, 0.0415657, 0.0485170, 0.0651207, 0.1042691, 0.1930445, 0.2978856, 0.4026077", \
            "0.0500188, 0.0526615, 0.0581805, 0.0714322, 0.1053469, 0.1920957, 0.2976009, 0.4025080", \
            "0.0736477, 0.0771338, 0.0848018, 0.1007195, 0.1322774, 0.2040435, 0.3001312, 0.4020912", \
            "0.1168362, 0.1219312, 0.1330323, 0.1555974, 0.1984234, 0.2776413, 0.3584308, 0.4427499", \
            "0.1570470, 0.1636620, 0.1780828, 0.2071794, 0.2613674, 0.3577027, 0.4500628, 0.5315174", \
            "0.1919609, 0.1999009, 0.2171838, 0.2520160, 0.3163806, 0.4283702, 0.5328975, 0.6232150" );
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
            "0.1853298, 0.1940535, 0.2149392, 0.2641583, 0.3804007, 0.6571824, 0.9888493, 1.3204350", \
            "0.1891382, 0.1980398, 0.2191383, 0.2688197, 0.3857810, 0.6632417, 0.9950874, 1.3265000", \
            "0.2001110, 0.2090103, 0.2301588, 0.2801140, 0.3977953, 0.6762644, 1.0086900, 1.3404540", \
            "0.2278055, 0.2365913, 0.2575206, 0.3071956, 0.4249340, 0.7042401, 1.0374410, 1.3697600", \
            "0.2872863, 0.2960022, 0.3167368, 0.3659478, 0.4829600, 0.7619696, 1.0955430, 1.4282670", \
            "0.3976873, 0.4077964, 0.4313646, 0.4851781, 0.6050897, 0.8831807, 1.2163070, 1.5489950", \
            "0.4975416, 0.5093365, 0.5365827, 0.5976752, 0.7306627, 1.0172200, 1.3501200, 1.6826150", \
            "0.5816131, 0.5952535, 0.6264466, 0.6951771, 0.8410752, 1.1465040, 1.4825360, 1.8150400" );
        }
        rise_transition ("delay_a221oi_2") {
          index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.0753715, 1.5000000");
          index_2 ("0.0005000, 0.0012012, 0.0028859, 0.0069333, 0.0166569, 0.0400175, 0.0680789, 0.0961403");
          values ( \
            "0.1186223, 0.1300461, 0.1573748, 0.2227460, 0.3788924, 0.7524124, 1.2003420, 1.6479980", \
            "0.1186725, 0.1300693, 0.1573902, 0.2227374, 0.3788842, 0.7524172, 1.2003370, 1.6479980", \
            "0.1187368, 0.1301253, 0.1574208, 0.2227507, 0.3788834, 0.7524158, 1.2003340, 1.6480000", \
            "0.1188283, 0.1302006, 0.1574725, 0.2227680, 0.3788865, 0.7524130, 1.2003330, 1.6479990", \
            "0.1208052, 0.1318332, 0.1585452, 0.2231421, 0.3789122, 0.7524137, 1.2003340, 1.6479980", \
            "0.1441888, 0.1551554, 0.1811721, 0.2412400, 0.3884385, 0.7530985, 1.2003390, 1.6479980", \
            "0.1735946, 0.1850727, 0.2121636, 0.2751627, 0.4192121, 0.7685252, 1.2040350, 1.6480440", \
            "0.2052386, 0.2171763, 0.2452487, 0.3100086, 0.4571971, 0.7966174, 1.2202090, 1.6551940" );
        }
        cell_fall ("delay_a221oi_2") {
          index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.0753715, 1.5000000");
          index_2 ("0.0005000, 0.0012012, 0.0028859, 0.0069333, 0.0166569, 0.0400175, 0.0680789, 0.0961403");
          values ( \
            "0.0310861, 0.0338081, 0.0400884, 0.0541936, 0.0852385, 0.1540475, 0.2333948, 0.3115422", \
            "0.0358360, 0.0384932, 0.0446643, 0.0586300, 0.0895589, 0.1583196, 0.2376657, 0.3158235", \
            "0.0479160, 0.0502941, 0.0560091, 0.0694373, 0.0999761, 0.1685901, 0.2479198, 0.3260842", \
            "0.0716488, 0.0747375, 0.0815906, 0.0958383, 0.1250142, 0.1929215, 0.2721644, 0.3503131", \
            "0.1031452, 0.1076039, 0.1175463, 0.1383318, 0.1783832, 0.2505164, 0.3289749, 0.4069521", \
            "0.1368286, 0.1433860, 0.1580988, 0.1891419, 0.2494568, 0.3572920, 0.4565431, 0.5395364", \
            "0.1507115, 0.1590185, 0.1777332, 0.2174475, 0.2951411, 0.4344866, 0.5622737, 0.6684158", \
            "0.1521308, 0.1618784, 0.1838324, 0.2306154, 0.3225847, 0.4881102, 0.6398376, 0.7655451" );
        }
        fall_transition ("delay_a221oi_2") {
          index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.0753715, 1.5000000");
          index_2 ("0.0005000, 0.0012012, 0.0028859, 0.0069333, 0.0166569, 0.0400175, 0.0680789, 0.0961403");
          values ( \
            "0.0496918, 0.0524906, 0.0591564, 0.0749030, 0.1118050, 0.1989079, 0.3033441, 0.4080104", \
            "0.0485335, 0.0514537, 0.0583243, 0.0743030, 0.1114344, 0.1987544, 0.3032813, 0.4079824", \
            "0.0492305, 0.0517045, 0.0578175, 0.0730468, 0.1106510, 0.1984964, 0.3031906, 0.4079435", \
            "0.0613759, 0.0632250, 0.0679468, 0.0801180, 0.1124130, 0.1977138, 0.3029694, 0.4078685", \
            "0.0896879, 0.0922989, 0.0983466, 0.1118633, 0.1407048, 0.2109335, 0.3061990, 0.4077226", \
            "0.1411936, 0.1450067, 0.1537112, 0.1726533, 0.2113591, 0.2870181, 0.3663378, 0.4499952", \
            "0.1891772, 0.1941830, 0.2055406, 0.2299374, 0.2786226, 0.3700042, 0.4600095, 0.5402297", \
            "0.2308160, 0.2368593, 0.2505502, 0.2797910, 0.3374650, 0.4432759, 0.5448122, 0.6335335" );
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
            "0.1475366, 0.1565736, 0.1778093, 0.2273432, 0.3439060, 0.6214261, 0.9541697, 1.2868820", \
            "0.1506514, 0.1598180, 0.1813543, 0.2315690, 0.3490680, 0.6274200, 0.9604187, 1.2929990", \
            "0.1618502, 0.1708819, 0.1922586, 0.2425830, 0.3608547, 0.6403509, 0.9739550, 1.3069220", \
            "0.1903102, 0.1991552, 0.2201399, 0.2698655, 0.3879030, 0.6682031, 1.0026190, 1.3361520", \
            "0.2496087, 0.2586220, 0.2796580, 0.3289519, 0.4460555, 0.7258401, 1.0605900, 1.3945400", \
            "0.3518156, 0.3628810, 0.3882036, 0.4446360, 0.5680169, 0.8469498, 1.1811740, 1.5150490", \
            "0.4421121, 0.4555858, 0.4858746, 0.5513903, 0.6895019, 0.9807412, 1.3147520, 1.6484260", \
            "0.5158507, 0.5319007, 0.5675899, 0.6429153, 0.7960466, 1.1080520, 1.4468800, 1.7805780" );
        }
        rise_transition ("delay_a221oi_2") {
          index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.0753715, 1.5000000");
          index_2 ("0.0005000, 0.0012012, 0.0028859, 0.0069333, 0.0166569, 0.0400175, 0.0680789, 0.0961403");
          values ( \
            "0.0917352, 0.1030323, 0.1302044, 0.1954209, 0.3516721, 0.7260096, 1.1751920, 1.6242570", \
            "0.0918838, 0.1031480, 0.1302592, 0.1954306, 0.3516677, 0.7260141, 1.1751990, 1.6242500", \
            "0.0920645, 0.1032962, 0.1303537, 0.1954602, 0.3516684, 0.7260107, 1.1752010, 1.6242600", \
            "0.0922623, 0.1034654, 0.1304666, 0.1955024, 0.3516764, 0.7260129, 1.1752040, 1.6242560", \
            "0.0965470, 0.1071777, 0.1330366, 0.1964221, 0.3517498, 0.7260123, 1.1751930, 1.6242630", \
            "0.1215583, 0.1323981, 0.1582415, 0.2187439, 0.3637463, 0.7273158, 1.1752000, 1.6242700", \
            "0.1519542, 0.1631982, 0.1899794, 0.2528004, 0.3974996, 0.7444636, 1.1797920, 1.6243810", \
            "0.1844312, 0.1961335, 0.2239049, 0.2884622, 0.4356035, 0.7742195, 1.1971170, 1.6324780" );
        }
        cell_fall ("delay_a221oi_2") {
          index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.0753715, 1.5000000");
          index_2 ("0.0005000, 0.0012012, 0.0028859, 0.0069333, 0.0166569, 0.0400175, 0.0680789, 0.0961403");
          values ( \
            "0.0303866, 0.0331216, 0.0394168, 0.0535270, 0.0845321, 0.1531782, 0.2323019, 0.3102261", \
            "0.0351637, 0.0378276, 0.0440069, 0.0579709, 0.0888536, 0.1574466, 0.2365689, 0.3145058", \
            "0.0473259, 0.0496916, 0.0553928, 0.0687980, 0.0992769, 0.1677169, 0.2468233, 0.3247651", \
            "0.0707784, 0.0739144, 0.0808478, 0.0951943, 0.1243402, 0.1920521, 0.2710672, 0.3489952", \
            "0.1017498, 0.1062842, 0.1163565, 0.1373094, 0.1775096, 0.2496695, 0.3278834, 0.4056338", \
            "0.1344203, 0.1411023, 0.1560306, 0.1873645, 0.2479535, 0.3559574, 0.4552363, 0.5382096", \
            "0.1472116, 0.1556941, 0.1747075, 0.2148324, 0.2929354, 0.4325699, 0.5604426, 0.6665994", \
            "0.1475901, 0.1575238, 0.1798601, 0.2271744, 0.3196803, 0.4856144, 0.6374914, 0.7632560" );
        }
        fall_transition ("delay_a221oi_2") {
          index_1 ("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.0753715, 1.5000000");
          index_2 ("0.0005000, 0.0012012, 0.0028859, 0.0069333, 0.0166569, 0.0400175, 0.0680789, 0.0961403");
          values ( \
            "0.0360520, 0.0391841, 0.0464994, 0.0632187, 0.1010832, 0.1887580, 0.2933447, 0.3980617", \
            "0.0349388, 0.0381911, 0.0457005, 0.0626354, 0.1007177, 0.1886026, 0.2932814, 0.3980319", \
            "0.0358314, 0.0386040, 0.0452983, 0.0614206, 0.0999386, 0.1883447, 0.2931891, 0.3979935", \
            "0.0475470, 0.0501936, 0.0559339, 0.0686732, 0.1017318, 0.1875609, 0.2929706, 0.3979207", \
            "0.0709630, 0.0744731, 0.0821872, 0.0981833, 0.1299239, 0.2008006, 0.2961978, 0.3977752", \
            "0.1135316, 0.1187048, 0.1299758, 0.1527988, 0.1959978, 0.2755915, 0.3562813, 0.4400573", \
            "0.1532252, 0.1599848, 0.1746711, 0.2042015, 0.2589437, 0.3557908, 0.4483697, 0.5299392", \
            "0.1877825, 0.1959116, 0.2135536, 0.2489580, 0.3140141, 0.4265748, 0.5313543, 0.6217455" );
        }
      }
    }
  }
}
