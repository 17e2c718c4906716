/* Sample committed from build/lib/sifta_tt_025C_1v80.lib as written by 'make sample' (CI's build: the LVF library has sigma on the groups of configs/ci_sample.toml), copied by 'make samples'; signoff's rebuilt check compares it with each CI build. */
/* sifta_tt_025C_1v80: written by python -m sifta from configuration sky130_tt.toml; tables from SIFTA's own ngspice runs */
library (sifta_tt_025C_1v80) {
  technology (cmos);
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  default_max_transition : 1.5;
  default_operating_conditions : "tt_025C_1v80";
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_voltage : 1.8;
  nom_temperature : 25;
  capacitive_load_unit (1, pf);
  voltage_map (VSS, 0);
  voltage_map (KAPWR, 1.8);
  voltage_map (LOWLVPWR, 1.8);
  voltage_map (VGND, 0);
  voltage_map (VNB, 0);
  voltage_map (VPB, 1.8);
  voltage_map (VPWR, 1.8);
  voltage_map (VPWRIN, 1.8);
  operating_conditions ("tt_025C_1v80") {
    voltage : 1.8;
    process : 1;
    temperature : 25;
    tree_type : "balanced_tree";
  }
  lu_table_template (sifta_delay_8x8) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "1, 2, 3, 4, 5, 6, 7, 8" \
    );
    index_2 ( \
      "1, 2, 3, 4, 5, 6, 7, 8" \
    );
  }
  lu_table_template (sifta_delay_9x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "1, 2, 3, 4, 5, 6, 7, 8, 9" \
    );
    index_2 ( \
      "1, 2, 3, 4, 5, 6, 7" \
    );
  }
  lu_table_template (sifta_delay_9x9) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "1, 2, 3, 4, 5, 6, 7, 8, 9" \
    );
    index_2 ( \
      "1, 2, 3, 4, 5, 6, 7, 8, 9" \
    );
  }
  lu_table_template (sifta_delay_10x13) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "1, 2, 3, 4, 5, 6, 7, 8, 9, 10" \
    );
    index_2 ( \
      "1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13" \
    );
  }
  cell ("sky130_fd_sc_hd__a22oi_1") {
    area : 7.5072;
    pg_pin ("VGND") {
      pg_type : "primary_ground";
      voltage_name : "VGND";
      related_bias_pin : "VNB";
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
      related_bias_pin : "VPB";
    }
    pin ("A1") {
      direction : input;
      capacitance : 0.002029099;
      rise_capacitance : 0.002021366;
      fall_capacitance : 0.002036833;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("A2") {
      direction : input;
      capacitance : 0.001980753;
      rise_capacitance : 0.001986846;
      fall_capacitance : 0.00197466;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("B1") {
      direction : input;
      capacitance : 0.002056358;
      rise_capacitance : 0.002056327;
      fall_capacitance : 0.002056389;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("B2") {
      direction : input;
      capacitance : 0.002008075;
      rise_capacitance : 0.00202165;
      fall_capacitance : 0.0019945;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Y") {
      direction : output;
      function : "(!A1&!B1) | (!A1&!B2) | (!A2&!B1) | (!A2&!B2)";
      max_capacitance : 0.0888161;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "A1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (sifta_delay_9x7) {
          index_1 ( \
            "0.01, 0.0349964, 0.0654687, 0.122474, 0.229116, 0.428616, 0.801825, 1.09669, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00182537, 0.00666394, 0.0127327, 0.0243283, 0.0464838, 0.0888161" \
          );
          values ( \
            "0.07608221, 0.09758446, 0.1726783, 0.2652036, 0.4410709, 0.7764447, 1.416797", \
            "0.08508583, 0.1067223, 0.182704, 0.2758778, 0.4523036, 0.7880576, 1.428645", \
            "0.09738401, 0.1187758, 0.1947158, 0.2881907, 0.4650337, 0.8011552, 1.442005", \
            "0.1199037, 0.1410277, 0.2164702, 0.3099449, 0.4870998, 0.8236645, 1.464891", \
            "0.1569199, 0.1808956, 0.2569827, 0.3501742, 0.527317, 0.8642225, 1.505918", \
            "0.2123, 0.2424196, 0.3311273, 0.4258334, 0.6028412, 0.9398262, 1.581935", \
            "0.2920661, 0.3337691, 0.4481719, 0.5606815, 0.7446799, 1.081939, 1.724335", \
            "0.3440834, 0.3937224, 0.5276168, 0.6544986, 0.8547332, 1.194416, 1.837092", \
            "0.4079481, 0.4665996, 0.6244161, 0.7704224, 0.9931634, 1.348084, 1.991469" \
          );
        }
        cell_fall (sifta_delay_9x7) {
          index_1 ( \
            "0.01, 0.0349964, 0.0654687, 0.122474, 0.229116, 0.428616, 0.801825, 1.09669, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00182537, 0.00666394, 0.0127327, 0.0243283, 0.0464838, 0.0888161" \
          );
          values ( \
            "0.03174933, 0.03989955, 0.06739891, 0.1006471, 0.1633382, 0.2823976, 0.5092799", \
            "0.03997976, 0.048207, 0.07585249, 0.109169, 0.1719107, 0.29099, 0.5178668", \
            "0.050703, 0.0588202, 0.08643141, 0.1198008, 0.1825888, 0.3017022, 0.5286072", \
            "0.06554949, 0.07640086, 0.1066315, 0.1399167, 0.2027156, 0.3218481, 0.5487721", \
            "0.08262368, 0.09741035, 0.1385841, 0.1777057, 0.240712, 0.3597375, 0.586612", \
            "0.09945483, 0.1197611, 0.1765309, 0.2302383, 0.3098426, 0.4311969, 0.6577227", \
            "0.1097542, 0.1377551, 0.2164442, 0.290891, 0.4005991, 0.5583033, 0.7917732", \
            "0.1086494, 0.1415157, 0.2341815, 0.3219728, 0.4512067, 0.6362406, 0.8983663", \
            "0.09997602, 0.1385032, 0.247532, 0.3510623, 0.5034766, 0.7211608, 1.027674" \
          );
        }
        rise_transition (sifta_delay_9x7) {
          index_1 ( \
            "0.01, 0.0349964, 0.0654687, 0.122474, 0.229116, 0.428616, 0.801825, 1.09669, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00182537, 0.00666394, 0.0127327, 0.0243283, 0.0464838, 0.0888161" \
          );
          values ( \
            "0.05210273, 0.07999593, 0.1810734, 0.3074044, 0.5484769, 1.008786, 1.887999", \
            "0.05211898, 0.07999985, 0.1810744, 0.3074061, 0.548477, 1.008783, 1.887999", \
            "0.05217203, 0.08001362, 0.1810747, 0.3074079, 0.5484782, 1.008784, 1.887998", \
            "0.05406177, 0.08059494, 0.1810794, 0.3074081, 0.5484799, 1.008785, 1.887999", \
            "0.06495187, 0.08902501, 0.183109, 0.3074246, 0.5484802, 1.008786, 1.887999", \
            "0.08594715, 0.1123121, 0.1995169, 0.315018, 0.5487406, 1.008786, 1.888", \
            "0.1246224, 0.1547313, 0.2473364, 0.3526574, 0.5674173, 1.010191, 1.888001", \
            "0.1527126, 0.1860634, 0.2846808, 0.3926606, 0.595173, 1.02116, 1.888002", \
            "0.1876194, 0.2252395, 0.3331829, 0.4461666, 0.6451089, 1.048891, 1.891299" \
          );
        }
        fall_transition (sifta_delay_9x7) {
          index_1 ( \
            "0.01, 0.0349964, 0.0654687, 0.122474, 0.229116, 0.428616, 0.801825, 1.09669, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00182537, 0.00666394, 0.0127327, 0.0243283, 0.0464838, 0.0888161" \
          );
          values ( \
            "0.02309977, 0.03286913, 0.06774616, 0.1112687, 0.1943656, 0.353058, 0.6561142", \
            "0.02287866, 0.03276172, 0.06774381, 0.1112688, 0.1943658, 0.3530551, 0.656111", \
            "0.02598975, 0.03459916, 0.06774917, 0.111267, 0.1943661, 0.3530553, 0.6561111", \
            "0.03468585, 0.04439846, 0.07333133, 0.1128198, 0.194366, 0.3530557, 0.6561114", \
            "0.04864737, 0.06111912, 0.09443219, 0.1282922, 0.2000996, 0.3530581, 0.6561121", \
            "0.07054822, 0.08745552, 0.1307534, 0.1708408, 0.2342628, 0.3671624, 0.6561489", \
            "0.1037378, 0.1274651, 0.1866318, 0.2389839, 0.3162279, 0.4359477, 0.6856149", \
            "0.126185, 0.1544669, 0.224468, 0.2854362, 0.3735154, 0.5043525, 0.7334122", \
            "0.1537743, 0.1875441, 0.2707482, 0.3424104, 0.4441727, 0.5915535, 0.8182438" \
          );
        }
      }
      timing () {
        related_pin : "A2";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (sifta_delay_9x7) {
          index_1 ( \
            "0.01, 0.0349964, 0.0654687, 0.122474, 0.229116, 0.428616, 0.801825, 1.09669, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00182537, 0.00666394, 0.0127327, 0.0243283, 0.0464838, 0.0888161" \
          );
          values ( \
            "0.09220883, 0.1130352, 0.1873479, 0.2796257, 0.455366, 0.7906815, 1.431007", \
            "0.1025805, 0.1235718, 0.1983097, 0.2908495, 0.4668024, 0.802254, 1.442665", \
            "0.115421, 0.13639, 0.2112283, 0.3039179, 0.4800454, 0.8156471, 1.45617", \
            "0.1382502, 0.1591405, 0.2338898, 0.3266387, 0.5029218, 0.8387094, 1.479382", \
            "0.1782283, 0.2003398, 0.2750693, 0.3677868, 0.5441391, 0.880104, 1.52098", \
            "0.239643, 0.2666423, 0.3507349, 0.4441167, 0.6205952, 0.9567266, 1.597844", \
            "0.3305152, 0.3666314, 0.4725715, 0.581389, 0.7631131, 1.099778, 1.74127", \
            "0.3900803, 0.432826, 0.5556668, 0.6776165, 0.8741495, 1.212624, 1.854526", \
            "0.4625543, 0.5130765, 0.6572385, 0.7967118, 1.014585, 1.366603, 2.009343" \
          );
        }
        cell_fall (sifta_delay_9x7) {
          index_1 ( \
            "0.01, 0.0349964, 0.0654687, 0.122474, 0.229116, 0.428616, 0.801825, 1.09669, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00182537, 0.00666394, 0.0127327, 0.0243283, 0.0464838, 0.0888161" \
          );
          values ( \
            "0.03490859, 0.04304512, 0.0705266, 0.1037686, 0.1664533, 0.2855069, 0.5123902", \
            "0.0425989, 0.05079773, 0.07838774, 0.1116778, 0.1744021, 0.2934736, 0.5203598", \
            "0.05151528, 0.0598254, 0.08749766, 0.1208676, 0.1836531, 0.3027662, 0.529677", \
            "0.06495986, 0.07467951, 0.1043648, 0.137895, 0.2008368, 0.3200578, 0.5470363", \
            "0.0824594, 0.09506315, 0.1313022, 0.1686925, 0.232702, 0.352231, 0.5794015", \
            "0.1012256, 0.1186473, 0.1675521, 0.2146792, 0.2888156, 0.4118596, 0.6396298", \
            "0.1151279, 0.1397352, 0.2085398, 0.2734023, 0.36968, 0.5150448, 0.7512131", \
            "0.1165502, 0.1458762, 0.2279207, 0.3049661, 0.4180686, 0.5829455, 0.8371943", \
            "0.111027, 0.1459417, 0.2438382, 0.3356388, 0.4696294, 0.661181, 0.9427531" \
          );
        }
        rise_transition (sifta_delay_9x7) {
          index_1 ( \
            "0.01, 0.0349964, 0.0654687, 0.122474, 0.229116, 0.428616, 0.801825, 1.09669, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00182537, 0.00666394, 0.0127327, 0.0243283, 0.0464838, 0.0888161" \
          );
          values ( \
            "0.0654921, 0.09365731, 0.1951639, 0.3217482, 0.5630888, 1.023655, 1.903121", \
            "0.06549556, 0.09365841, 0.1951665, 0.3217496, 0.563081, 1.023648, 1.903119", \
            "0.06551019, 0.09366259, 0.195169, 0.3217514, 0.563082, 1.023647, 1.903118", \
            "0.0661621, 0.09382274, 0.1951708, 0.3217527, 0.5630838, 1.023648, 1.903116", \
            "0.07462971, 0.100049, 0.1963703, 0.3217587, 0.5630841, 1.023649, 1.903117", \
            "0.09560345, 0.1217911, 0.210619, 0.3279826, 0.5631746, 1.02365, 1.903117", \
            "0.1343377, 0.163741, 0.2562503, 0.3628895, 0.5802332, 1.024749, 1.903118", \
            "0.1629129, 0.1952263, 0.2932098, 0.4016512, 0.6067015, 1.035006, 1.903119", \
            "0.1984705, 0.2349122, 0.3415666, 0.4547234, 0.6548502, 1.061734, 1.906065" \
          );
        }
        fall_transition (sifta_delay_9x7) {
          index_1 ( \
            "0.01, 0.0349964, 0.0654687, 0.122474, 0.229116, 0.428616, 0.801825, 1.09669, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00182537, 0.00666394, 0.0127327, 0.0243283, 0.0464838, 0.0888161" \
          );
          values ( \
            "0.02309599, 0.03286746, 0.06774602, 0.1112687, 0.1943656, 0.3530553, 0.6561142", \
            "0.02296938, 0.03280649, 0.06774429, 0.1112688, 0.1943658, 0.3530551, 0.656111", \
            "0.02462478, 0.03384707, 0.06781382, 0.1112672, 0.1943661, 0.3530553, 0.6561111", \
            "0.03054904, 0.03963877, 0.07101158, 0.1123868, 0.1943666, 0.3530557, 0.6561114", \
            "0.04204429, 0.05225202, 0.08404987, 0.1214311, 0.1981062, 0.3531421, 0.6561121", \
            "0.06137144, 0.07423605, 0.110899, 0.1495193, 0.2189003, 0.3620854, 0.656483", \
            "0.0921108, 0.1094476, 0.1563051, 0.2013588, 0.2748005, 0.4050652, 0.6749633", \
            "0.1135218, 0.1339347, 0.1882379, 0.2388372, 0.3178138, 0.4507205, 0.7042783", \
            "0.1402322, 0.1644161, 0.2280586, 0.2859875, 0.3732899, 0.5127297, 0.7589583" \
          );
        }
      }
      timing () {
        related_pin : "B1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (sifta_delay_9x9) {
          index_1 ( \
            "0.01, 0.0349964, 0.0654687, 0.122474, 0.229116, 0.428616, 0.650743, 0.987985, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.000955345, 0.00182537, 0.00348772, 0.00666394, 0.0127327, 0.0243283, 0.0464838, 0.0888161" \
          );
          values ( \
            "0.05846682, 0.06608464, 0.08024984, 0.1065466, 0.1556625, 0.2482874, 0.4242179, 0.7596269, 1.399997", \
            "0.06540023, 0.07300178, 0.08726808, 0.1139252, 0.1636995, 0.2570912, 0.4336738, 0.7695237, 1.410158", \
            "0.07691426, 0.08435468, 0.09841542, 0.1249058, 0.1747205, 0.2684432, 0.4455023, 0.781774, 1.422706", \
            "0.1009666, 0.1079836, 0.1216407, 0.1477065, 0.1971439, 0.29079, 0.4681632, 0.8049224, 1.446283", \
            "0.13889, 0.148609, 0.1653748, 0.1930039, 0.2416217, 0.3346213, 0.5117569, 0.8487719, 1.490598", \
            "0.1930247, 0.2063519, 0.2293033, 0.2669814, 0.3259898, 0.419494, 0.5956005, 0.9321368, 1.574098", \
            "0.2418178, 0.2582102, 0.2865209, 0.3330665, 0.4057682, 0.5148503, 0.6906805, 1.026262, 1.667797", \
            "0.3052694, 0.3251975, 0.3598166, 0.4170943, 0.5068772, 0.6411852, 0.8367119, 1.170725, 1.811127", \
            "0.3897784, 0.413654, 0.4554024, 0.5251275, 0.6354789, 0.8013025, 1.041554, 1.392168, 2.030457" \
          );
        }
        cell_fall (sifta_delay_9x9) {
          index_1 ( \
            "0.01, 0.0349964, 0.0654687, 0.122474, 0.229116, 0.428616, 0.650743, 0.987985, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.000955345, 0.00182537, 0.00348772, 0.00666394, 0.0127327, 0.0243283, 0.0464838, 0.0888161" \
          );
          values ( \
            "0.01831513, 0.02106224, 0.02606724, 0.03527726, 0.05252272, 0.08518337, 0.1473928, 0.2661407, 0.4929293", \
            "0.02604265, 0.02916127, 0.03428067, 0.04371343, 0.0611894, 0.0940367, 0.1563748, 0.2751908, 0.502002", \
            "0.03206602, 0.03636243, 0.04335639, 0.05417374, 0.07172946, 0.1046802, 0.1671089, 0.2859906, 0.5128478", \
            "0.03825417, 0.04420961, 0.05392216, 0.06891585, 0.09108436, 0.12474, 0.1872114, 0.3061478, 0.5330497", \
            "0.04295133, 0.05121387, 0.0647106, 0.08558184, 0.1163602, 0.1604257, 0.2251389, 0.3439894, 0.5708732", \
            "0.04243318, 0.05388666, 0.072626, 0.1016611, 0.1445271, 0.2056584, 0.2914133, 0.4153712, 0.6419222", \
            "0.03562377, 0.0498254, 0.07309871, 0.1092357, 0.16268, 0.2389081, 0.3454019, 0.4935851, 0.7214964", \
            "0.01925587, 0.03680458, 0.06562649, 0.1104948, 0.1770419, 0.2721191, 0.4047753, 0.5881709, 0.8431796", \
            "-0.01275062, 0.008796301, 0.04431764, 0.09984312, 0.1824948, 0.3009639, 0.466422, 0.6944511, 1.008546" \
          );
        }
        rise_transition (sifta_delay_9x9) {
          index_1 ( \
            "0.01, 0.0349964, 0.0654687, 0.122474, 0.229116, 0.428616, 0.650743, 0.987985, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.000955345, 0.00182537, 0.00348772, 0.00666394, 0.0127327, 0.0243283, 0.0464838, 0.0888161" \
          );
          values ( \
            "0.05204499, 0.06167251, 0.07998188, 0.1147975, 0.1810671, 0.3074018, 0.5484753, 1.008784, 1.887999", \
            "0.05190912, 0.06158995, 0.07994974, 0.1147931, 0.1810711, 0.3074031, 0.5484754, 1.008782, 1.887998", \
            "0.05150787, 0.06115056, 0.0797726, 0.11476, 0.1810728, 0.3074051, 0.5484766, 1.008782, 1.887996", \
            "0.05757184, 0.06576241, 0.08205493, 0.1148781, 0.1810263, 0.307408, 0.5484787, 1.008783, 1.887997", \
            "0.07539806, 0.08455908, 0.09858649, 0.126299, 0.1848077, 0.3073184, 0.5484802, 1.008786, 1.887999", \
            "0.1016687, 0.1129412, 0.1320342, 0.1632835, 0.2133571, 0.3196498, 0.5485494, 1.008786, 1.888", \
            "0.126626, 0.1402892, 0.1631387, 0.1997332, 0.2569262, 0.3520241, 0.5608288, 1.008787, 1.888", \
            "0.1581277, 0.1750282, 0.2031866, 0.2477023, 0.3154087, 0.4178806, 0.6031641, 1.01729, 1.888001", \
            "0.1978455, 0.2185947, 0.2534015, 0.3085734, 0.3914972, 0.5130292, 0.6960422, 1.067349, 1.889994" \
          );
        }
        fall_transition (sifta_delay_9x9) {
          index_1 ( \
            "0.01, 0.0349964, 0.0654687, 0.122474, 0.229116, 0.428616, 0.650743, 0.987985, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.000955345, 0.00182537, 0.00348772, 0.00666394, 0.0127327, 0.0243283, 0.0464838, 0.0888161" \
          );
          values ( \
            "0.01924019, 0.02251801, 0.02876272, 0.04066142, 0.06337426, 0.1067762, 0.189712, 0.3481773, 0.6509598", \
            "0.02156093, 0.02412961, 0.02951205, 0.04070376, 0.06337431, 0.1067763, 0.1897122, 0.3481791, 0.650963", \
            "0.02868688, 0.03107644, 0.03513728, 0.04429408, 0.06438859, 0.1067763, 0.1897123, 0.3481792, 0.6509631", \
            "0.03995951, 0.04273944, 0.04788163, 0.05710876, 0.07343496, 0.110186, 0.1897121, 0.3481795, 0.6509633", \
            "0.05837614, 0.06183594, 0.06813673, 0.07918278, 0.09790156, 0.1294336, 0.1978416, 0.3482312, 0.6509638", \
            "0.08666939, 0.09126905, 0.09960352, 0.1139443, 0.1374594, 0.1750514, 0.2359129, 0.3649662, 0.6511438", \
            "0.1133667, 0.1189592, 0.129154, 0.1466965, 0.1750953, 0.2193421, 0.2880075, 0.4042137, 0.6648806", \
            "0.1490086, 0.1557746, 0.1682348, 0.189808, 0.2246761, 0.2781279, 0.3586587, 0.4822138, 0.7128448", \
            "0.1969318, 0.205101, 0.2202894, 0.246813, 0.2898619, 0.3555152, 0.4524062, 0.5961665, 0.8198555" \
          );
        }
      }
      timing () {
        related_pin : "B2";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (sifta_delay_9x9) {
          index_1 ( \
            "0.01, 0.0349964, 0.0654687, 0.122474, 0.229116, 0.428616, 0.650743, 0.987985, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.000955345, 0.00182537, 0.00348772, 0.00666394, 0.0127327, 0.0243283, 0.0464838, 0.0888161" \
          );
          values ( \
            "0.07503298, 0.08228669, 0.09596627, 0.121742, 0.1704248, 0.2627589, 0.4385384, 0.7738747, 1.414213", \
            "0.083224, 0.0905545, 0.1043814, 0.130407, 0.1794328, 0.2721315, 0.4482062, 0.7837381, 1.424188", \
            "0.09508527, 0.1023869, 0.1161877, 0.1422232, 0.1913473, 0.284244, 0.4605537, 0.7962857, 1.436882", \
            "0.1188297, 0.1260417, 0.1397156, 0.1656016, 0.2146168, 0.3075395, 0.4840263, 0.8199918, 1.460788", \
            "0.1624831, 0.1707319, 0.1853567, 0.2109676, 0.2596101, 0.3522187, 0.5285982, 0.8646772, 1.505677", \
            "0.225979, 0.2372177, 0.2570903, 0.2908084, 0.3454701, 0.4375726, 0.613292, 0.9490349, 1.590022", \
            "0.282848, 0.296701, 0.3212192, 0.3628086, 0.4299777, 0.5337831, 0.7087335, 1.043767, 1.684385", \
            "0.3558289, 0.3727976, 0.4029261, 0.4541958, 0.5370963, 0.6646922, 0.8549533, 1.188688, 1.828372", \
            "0.4512533, 0.4717824, 0.5084065, 0.5711337, 0.673194, 0.8306536, 1.063627, 1.410415, 2.048253" \
          );
        }
        cell_fall (sifta_delay_9x9) {
          index_1 ( \
            "0.01, 0.0349964, 0.0654687, 0.122474, 0.229116, 0.428616, 0.650743, 0.987985, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.000955345, 0.00182537, 0.00348772, 0.00666394, 0.0127327, 0.0243283, 0.0464838, 0.0888161" \
          );
          values ( \
            "0.02179899, 0.02447566, 0.02938951, 0.03852311, 0.05571084, 0.08833658, 0.1505244, 0.2692613, 0.4960442", \
            "0.02901153, 0.03191597, 0.03704569, 0.04641537, 0.06381045, 0.09659488, 0.1588918, 0.277688, 0.5045021", \
            "0.0351744, 0.03876311, 0.04488861, 0.05519433, 0.07283436, 0.1057849, 0.1681992, 0.28707, 0.5139262", \
            "0.04268214, 0.04750702, 0.05551362, 0.06830441, 0.08872297, 0.1226589, 0.1853322, 0.3043678, 0.5313227", \
            "0.04968855, 0.05650043, 0.06771771, 0.08525106, 0.1116443, 0.1518028, 0.2169967, 0.3364587, 0.5636647", \
            "0.05233466, 0.06214451, 0.07821732, 0.1031311, 0.1399587, 0.1929698, 0.2710289, 0.3958601, 0.6237938", \
            "0.04790901, 0.06047822, 0.0810271, 0.1127537, 0.1593642, 0.2256041, 0.3191862, 0.4586886, 0.6902407", \
            "0.03400629, 0.05008676, 0.07634296, 0.1167971, 0.1760247, 0.2596355, 0.3756793, 0.539397, 0.7898389", \
            "0.00465912, 0.02505533, 0.05837863, 0.1097944, 0.1850485, 0.2910004, 0.4369024, 0.6373718, 0.9243478" \
          );
        }
        rise_transition (sifta_delay_9x9) {
          index_1 ( \
            "0.01, 0.0349964, 0.0654687, 0.122474, 0.229116, 0.428616, 0.650743, 0.987985, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.000955345, 0.00182537, 0.00348772, 0.00666394, 0.0127327, 0.0243283, 0.0464838, 0.0888161" \
          );
          values ( \
            "0.06546951, 0.07519477, 0.09365095, 0.1286576, 0.195164, 0.3217482, 0.5630889, 1.023655, 1.903121", \
            "0.06542999, 0.0751698, 0.09364066, 0.128661, 0.195166, 0.3217496, 0.5630809, 1.023648, 1.903121", \
            "0.06523216, 0.07504149, 0.09358513, 0.12865, 0.1951682, 0.3217515, 0.563082, 1.023647, 1.903118", \
            "0.06773042, 0.07668939, 0.09411842, 0.128357, 0.1951524, 0.3217526, 0.5630838, 1.023649, 1.903116", \
            "0.08415938, 0.09172847, 0.1065927, 0.1364101, 0.197281, 0.3217216, 0.5630841, 1.023649, 1.903117", \
            "0.1120285, 0.1224658, 0.1405185, 0.1705159, 0.2219671, 0.3314986, 0.5630193, 1.02365, 1.903117", \
            "0.1389898, 0.1514698, 0.1728191, 0.2078808, 0.2638895, 0.3612492, 0.5735445, 1.023651, 1.903118", \
            "0.173484, 0.1888585, 0.214971, 0.257264, 0.3231078, 0.4242129, 0.6134663, 1.03102, 1.903119", \
            "0.2163854, 0.2354955, 0.2679755, 0.3203345, 0.4005779, 0.5202407, 0.7034648, 1.078946, 1.904732" \
          );
        }
        fall_transition (sifta_delay_9x9) {
          index_1 ( \
            "0.01, 0.0349964, 0.0654687, 0.122474, 0.229116, 0.428616, 0.650743, 0.987985, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.000955345, 0.00182537, 0.00348772, 0.00666394, 0.0127327, 0.0243283, 0.0464838, 0.0888161" \
          );
          values ( \
            "0.01924435, 0.02251948, 0.02876288, 0.0406613, 0.06337422, 0.1067762, 0.189712, 0.3481773, 0.6509598", \
            "0.02028827, 0.02325101, 0.02911094, 0.04069326, 0.06337459, 0.1067763, 0.1897122, 0.3481791, 0.650963", \
            "0.02462331, 0.02714597, 0.03210969, 0.04260235, 0.06401206, 0.1067776, 0.1897123, 0.3481792, 0.6509631", \
            "0.0331573, 0.03575511, 0.04074506, 0.05034303, 0.06911077, 0.1088928, 0.1897535, 0.3481795, 0.6509633", \
            "0.04817583, 0.05108143, 0.05653729, 0.06660433, 0.08518593, 0.1203803, 0.1947822, 0.3484289, 0.650964", \
            "0.07280808, 0.0763178, 0.08287536, 0.0946824, 0.1152972, 0.1515289, 0.2183639, 0.3587422, 0.6515401", \
            "0.09716535, 0.1011658, 0.1087469, 0.122421, 0.1458512, 0.1851938, 0.2535668, 0.3828989, 0.6604421", \
            "0.1306775, 0.1351889, 0.1439578, 0.1600349, 0.1874952, 0.2322725, 0.3057563, 0.4344161, 0.6895089", \
            "0.1764576, 0.1815345, 0.1917325, 0.2108191, 0.2436387, 0.2963768, 0.3793806, 0.5152999, 0.7584511" \
          );
        }
      }
    }
  }
  cell ("sky130_fd_sc_hd__buf_4") {
    area : 7.5072;
    pg_pin ("VGND") {
      pg_type : "primary_ground";
      voltage_name : "VGND";
      related_bias_pin : "VNB";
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
      related_bias_pin : "VPB";
    }
    pin ("A") {
      direction : input;
      capacitance : 0.002056291;
      rise_capacitance : 0.002056339;
      fall_capacitance : 0.002056244;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("X") {
      direction : output;
      function : "(A)";
      max_capacitance : 0.561228;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (sifta_delay_8x8) {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.229116, 0.313373, 0.428616, 0.801825, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00289409, 0.00696278, 0.0167515, 0.0403019, 0.096961, 0.233275, 0.561228" \
          );
          values ( \
            "0.05518889, 0.06222965, 0.0718612, 0.09188683, 0.1366324, 0.2417255, 0.4929252, 1.096436", \
            "0.06446063, 0.07149745, 0.08111712, 0.1010925, 0.1458052, 0.2509283, 0.5021618, 1.105686", \
            "0.09586172, 0.1030998, 0.1127417, 0.1325589, 0.1771119, 0.2823705, 0.5338476, 1.137536", \
            "0.1211767, 0.1295083, 0.1399277, 0.160322, 0.2049823, 0.3101058, 0.561678, 1.165695", \
            "0.1352829, 0.1444942, 0.1555909, 0.1764851, 0.2212121, 0.3263691, 0.5778888, 1.181799", \
            "0.1498455, 0.1601394, 0.1722215, 0.1939001, 0.2388046, 0.3439279, 0.5953958, 1.199316", \
            "0.1771702, 0.1901317, 0.2051448, 0.2298999, 0.2759776, 0.3806763, 0.632132, 1.235899", \
            "0.1920043, 0.2080853, 0.2271329, 0.2577079, 0.3077833, 0.4123629, 0.6630918, 1.266838" \
          );
        }
        cell_fall (sifta_delay_8x8) {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.229116, 0.313373, 0.428616, 0.801825, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00289409, 0.00696278, 0.0167515, 0.0403019, 0.096961, 0.233275, 0.561228" \
          );
          values ( \
            "0.09103535, 0.09826749, 0.1070055, 0.1218682, 0.1477203, 0.1977173, 0.3084139, 0.5718648", \
            "0.1016447, 0.108866, 0.1175902, 0.1324453, 0.1583008, 0.2082783, 0.3189725, 0.5824231", \
            "0.141625, 0.1488276, 0.1575128, 0.1723104, 0.1981608, 0.2482034, 0.358926, 0.6223913", \
            "0.1907528, 0.1981216, 0.2068825, 0.2217405, 0.2476695, 0.2978028, 0.4085786, 0.6719371", \
            "0.2250003, 0.2330906, 0.2426483, 0.2583881, 0.2848861, 0.3352296, 0.4460268, 0.7094986", \
            "0.266147, 0.275063, 0.2856119, 0.3027603, 0.3306729, 0.3820007, 0.4928698, 0.7563147", \
            "0.3746949, 0.3855474, 0.3985557, 0.4196504, 0.4521944, 0.5069189, 0.6191805, 0.8824299", \
            "0.5317698, 0.5448217, 0.5608117, 0.5870721, 0.6271026, 0.688857, 0.8038525, 1.067025" \
          );
        }
        rise_transition (sifta_delay_8x8) {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.229116, 0.313373, 0.428616, 0.801825, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00289409, 0.00696278, 0.0167515, 0.0403019, 0.096961, 0.233275, 0.561228" \
          );
          values ( \
            "0.01290285, 0.01899035, 0.02890752, 0.05323488, 0.1140027, 0.2623667, 0.6198058, 1.47973", \
            "0.01290412, 0.01899161, 0.02891229, 0.05324384, 0.1140052, 0.2623692, 0.6198038, 1.479729", \
            "0.0143819, 0.02013909, 0.02968411, 0.05356825, 0.1140619, 0.2623711, 0.6198126, 1.479731", \
            "0.01817287, 0.02367988, 0.03263981, 0.05545957, 0.1147349, 0.2624308, 0.6198136, 1.479744", \
            "0.02083019, 0.02640991, 0.0350097, 0.05698911, 0.1154661, 0.2626985, 0.619815, 1.479744", \
            "0.02404003, 0.02992721, 0.03827295, 0.05922601, 0.1163861, 0.2630551, 0.6199536, 1.479746", \
            "0.03233184, 0.03947946, 0.04824892, 0.0671695, 0.1200505, 0.2641046, 0.6205674, 1.479891", \
            "0.04394168, 0.05298422, 0.06362199, 0.08240909, 0.1291546, 0.2666335, 0.6214421, 1.480525" \
          );
        }
        fall_transition (sifta_delay_8x8) {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.229116, 0.313373, 0.428616, 0.801825, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00289409, 0.00696278, 0.0167515, 0.0403019, 0.096961, 0.233275, 0.561228" \
          );
          values ( \
            "0.01697504, 0.02113853, 0.02636962, 0.03676641, 0.05974601, 0.1150818, 0.2549207, 0.6001481", \
            "0.01697561, 0.02113921, 0.02637232, 0.03677219, 0.05975357, 0.1150937, 0.254924, 0.6001491", \
            "0.01697897, 0.02115549, 0.02642206, 0.03686041, 0.05981776, 0.1151134, 0.254938, 0.6001725", \
            "0.01836278, 0.02229471, 0.02731277, 0.03746644, 0.06015677, 0.115241, 0.2549618, 0.600202", \
            "0.02125104, 0.02541858, 0.03045225, 0.04004652, 0.06166521, 0.1158066, 0.2550677, 0.6002049", \
            "0.02481769, 0.02932408, 0.03468549, 0.04430149, 0.06519944, 0.1177844, 0.2554931, 0.600217", \
            "0.03457525, 0.03983102, 0.04624486, 0.0568716, 0.07665967, 0.1256215, 0.2590014, 0.6008823", \
            "0.04868899, 0.05468739, 0.06250674, 0.0753422, 0.09631517, 0.1409148, 0.2660077, 0.6032488" \
          );
        }
      }
    }
  }
  cell ("sky130_fd_sc_hd__inv_1") {
    area : 3.7536;
    pg_pin ("VGND") {
      pg_type : "primary_ground";
      voltage_name : "VGND";
      related_bias_pin : "VNB";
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
      related_bias_pin : "VPB";
    }
    pin ("A") {
      direction : input;
      capacitance : 0.002056367;
      rise_capacitance : 0.002056391;
      fall_capacitance : 0.002056343;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Y") {
      direction : output;
      function : "(!A)";
      max_capacitance : 0.181284;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (sifta_delay_10x13) {
          index_1 ( \
            "0.01, 0.0349964, 0.0654687, 0.122474, 0.229116, 0.428616, 0.650743, 0.987985, 1.21736, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.000817057, 0.00133516, 0.00218181, 0.00278906, 0.00356533, 0.00582616, 0.00952061, 0.0137603, 0.0198879, 0.0415444, 0.0867833, 0.181284" \
          );
          values ( \
            "0.01722608, 0.01995711, 0.02427122, 0.03106335, 0.03581236, 0.0417915, 0.05889238, 0.08642965, 0.1178198, 0.1630502, 0.3225903, 0.655577, 1.351018", \
            "0.02840621, 0.0310184, 0.03504316, 0.04159437, 0.04626701, 0.052211, 0.06937388, 0.09711009, 0.1286882, 0.174104, 0.3339265, 0.6670592, 1.36258", \
            "0.03890927, 0.04284619, 0.04831505, 0.05565972, 0.06022462, 0.066067, 0.08306456, 0.1107278, 0.142325, 0.187809, 0.3478237, 0.6811271, 1.376698", \
            "0.05410239, 0.05972802, 0.06749467, 0.07791942, 0.08431969, 0.09163836, 0.1095239, 0.1369581, 0.1684417, 0.2138818, 0.3739896, 0.7074785, 1.403219", \
            "0.07601932, 0.08406691, 0.09520268, 0.1101244, 0.1192452, 0.1296219, 0.1547032, 0.1868053, 0.2182076, 0.2634425, 0.4233607, 0.7569303, 1.452843", \
            "0.1086854, 0.1198593, 0.1355228, 0.1567429, 0.1697779, 0.1846233, 0.220419, 0.2657732, 0.3074515, 0.3572572, 0.5165711, 0.8498737, 1.545826", \
            "0.1401422, 0.1537474, 0.1730119, 0.1994242, 0.2157879, 0.2345141, 0.2798741, 0.3373892, 0.3900166, 0.452426, 0.6210378, 0.9538212, 1.649573", \
            "0.1836191, 0.1999642, 0.2232979, 0.2556486, 0.2758879, 0.29921, 0.3562289, 0.4290719, 0.4958014, 0.5746815, 0.7785713, 1.112253, 1.807444", \
            "0.2115478, 0.2293947, 0.2549594, 0.2905694, 0.3129466, 0.3388235, 0.4024449, 0.4842176, 0.5593381, 0.6481525, 0.8768571, 1.220308, 1.915023", \
            "0.2448144, 0.2642574, 0.2921983, 0.331279, 0.3559332, 0.3845365, 0.4552613, 0.5468126, 0.6312775, 0.731285, 0.9883, 1.353692, 2.047773" \
          );
        }
        cell_fall (sifta_delay_10x13) {
          index_1 ( \
            "0.01, 0.0349964, 0.0654687, 0.122474, 0.229116, 0.428616, 0.650743, 0.987985, 1.21736, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.000817057, 0.00133516, 0.00218181, 0.00278906, 0.00356533, 0.00582616, 0.00952061, 0.0137603, 0.0198879, 0.0415444, 0.0867833, 0.181284" \
          );
          values ( \
            "0.01026638, 0.01146593, 0.01333724, 0.01625822, 0.01829744, 0.02086836, 0.02824998, 0.04019438, 0.05384858, 0.07355125, 0.1431268, 0.2884112, 0.5918713", \
            "0.01591437, 0.01801632, 0.02094123, 0.02488493, 0.02731021, 0.03005643, 0.03750485, 0.04952509, 0.06322907, 0.08297283, 0.1525949, 0.2978842, 0.601348", \
            "0.01906396, 0.02202266, 0.02614593, 0.03171815, 0.03514569, 0.0390616, 0.04858691, 0.06106616, 0.07476941, 0.09452219, 0.1641687, 0.3094832, 0.6129188", \
            "0.02149484, 0.02568533, 0.03151686, 0.03939319, 0.04423851, 0.04977306, 0.06320851, 0.08042098, 0.09639862, 0.1163187, 0.1859019, 0.3312039, 0.6346554", \
            "0.02115422, 0.02711017, 0.03539249, 0.04656705, 0.05343435, 0.06127278, 0.08027558, 0.1045421, 0.1269484, 0.1537275, 0.2268448, 0.3719639, 0.6753461", \
            "0.01378918, 0.0222307, 0.03397511, 0.0498321, 0.0595802, 0.07070576, 0.09765536, 0.1319961, 0.1636076, 0.2012348, 0.2993929, 0.4486674, 0.7516684", \
            "0.001120221, 0.01171389, 0.02647596, 0.04644046, 0.05872868, 0.07276368, 0.1067858, 0.1501337, 0.1899896, 0.2373461, 0.3603492, 0.5346476, 0.8369707", \
            "-0.02232893, -0.009133528, 0.009313547, 0.03433887, 0.0497746, 0.06742827, 0.1102992, 0.1650036, 0.2153058, 0.2750171, 0.4296238, 0.6472705, 0.9671171", \
            "-0.03994853, -0.0252719, -0.004707628, 0.02324998, 0.04051941, 0.06028815, 0.1083554, 0.1697711, 0.2262798, 0.2933563, 0.4668482, 0.710419, 1.056054", \
            "-0.06284917, -0.04656676, -0.02369045, 0.007490936, 0.026785, 0.04889519, 0.1027353, 0.1716393, 0.2351006, 0.3104542, 0.5052296, 0.7780503, 1.162935" \
          );
        }
        rise_transition (sifta_delay_10x13) {
          index_1 ( \
            "0.01, 0.0349964, 0.0654687, 0.122474, 0.229116, 0.428616, 0.650743, 0.987985, 1.21736, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.000817057, 0.00133516, 0.00218181, 0.00278906, 0.00356533, 0.00582616, 0.00952061, 0.0137603, 0.0198879, 0.0415444, 0.0867833, 0.181284" \
          );
          values ( \
            "0.01128818, 0.01462031, 0.02006249, 0.02895087, 0.03532382, 0.04346917, 0.06718739, 0.1059402, 0.1504095, 0.2146792, 0.4418202, 0.9162976, 1.907444", \
            "0.01367048, 0.01619046, 0.02077343, 0.02896194, 0.035324, 0.04346935, 0.06718752, 0.1059403, 0.1504096, 0.2146792, 0.4418205, 0.9162991, 1.907446", \
            "0.01993716, 0.02276687, 0.02613612, 0.03268243, 0.03790702, 0.0449971, 0.06724002, 0.1059404, 0.1504097, 0.2146793, 0.4418206, 0.9162991, 1.907448", \
            "0.02871623, 0.03235611, 0.03746939, 0.04458813, 0.04877073, 0.05427937, 0.07281407, 0.1073991, 0.15041, 0.2146796, 0.4418207, 0.9162993, 1.907448", \
            "0.04219748, 0.04735592, 0.05440028, 0.06383128, 0.06966724, 0.07642417, 0.09324838, 0.1212175, 0.1582726, 0.2169168, 0.4418211, 0.9162996, 1.907448", \
            "0.06154656, 0.06909082, 0.07940127, 0.09297477, 0.1011713, 0.1104516, 0.1329547, 0.162547, 0.1923829, 0.2409483, 0.444459, 0.9163003, 1.907449", \
            "0.07904409, 0.08851618, 0.1016954, 0.119243, 0.129838, 0.1417615, 0.1701459, 0.2061886, 0.2402173, 0.2833863, 0.4640085, 0.9163012, 1.90745", \
            "0.1022346, 0.1137408, 0.1301059, 0.1524108, 0.1660615, 0.1814962, 0.218117, 0.2636213, 0.3052665, 0.3557112, 0.5153329, 0.9282243, 1.907451", \
            "0.1168293, 0.1293628, 0.1473805, 0.1722547, 0.1876273, 0.2051071, 0.2467741, 0.2983845, 0.3450859, 0.400843, 0.5593617, 0.9483912, 1.907452", \
            "0.1340668, 0.1476194, 0.1673079, 0.1948283, 0.2120121, 0.2316886, 0.2789714, 0.3376833, 0.3904321, 0.4526376, 0.6197559, 0.9826235, 1.908207" \
          );
        }
        fall_transition (sifta_delay_10x13) {
          index_1 ( \
            "0.01, 0.0349964, 0.0654687, 0.122474, 0.229116, 0.428616, 0.650743, 0.987985, 1.21736, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.000817057, 0.00133516, 0.00218181, 0.00278906, 0.00356533, 0.00582616, 0.00952061, 0.0137603, 0.0198879, 0.0415444, 0.0867833, 0.181284" \
          );
          values ( \
            "0.004487956, 0.005807661, 0.007995575, 0.01157185, 0.01413706, 0.0174163, 0.02696668, 0.04257282, 0.06048204, 0.08636598, 0.1778452, 0.368939, 0.7681203", \
            "0.008820213, 0.01017086, 0.01209509, 0.01468468, 0.0165717, 0.0191878, 0.02757369, 0.04257334, 0.06048241, 0.08636629, 0.1778464, 0.3689417, 0.7681221", \
            "0.01321004, 0.01503452, 0.01758666, 0.02110119, 0.02331506, 0.02589833, 0.03263827, 0.0452718, 0.06140615, 0.08637252, 0.1778468, 0.368942, 0.7681257", \
            "0.02009366, 0.02265621, 0.02618143, 0.0309376, 0.03388637, 0.03729083, 0.04575876, 0.0570374, 0.07003231, 0.0913938, 0.1778474, 0.3689426, 0.7681263", \
            "0.03078056, 0.03443373, 0.03941872, 0.04605648, 0.050121, 0.05476819, 0.06614706, 0.08104458, 0.0952428, 0.1129688, 0.1860474, 0.3689438, 0.7681273", \
            "0.0475931, 0.05276994, 0.05983687, 0.06921755, 0.07493022, 0.08142588, 0.09715375, 0.1173894, 0.1363584, 0.159467, 0.2243436, 0.3810473, 0.7681295", \
            "0.06408462, 0.07057006, 0.0794586, 0.09127869, 0.09847448, 0.1066455, 0.1263522, 0.1515044, 0.1748693, 0.2030807, 0.2791908, 0.4160422, 0.7724416", \
            "0.08684378, 0.09491961, 0.1060563, 0.1209296, 0.1299964, 0.1402932, 0.1650893, 0.1965794, 0.2256329, 0.2604521, 0.3531106, 0.4916726, 0.8065576", \
            "0.1013802, 0.1103539, 0.122793, 0.1394603, 0.1496362, 0.1611975, 0.1890347, 0.224337, 0.2568248, 0.295639, 0.3983073, 0.5496982, 0.8426061", \
            "0.1186124, 0.1285473, 0.1424081, 0.1610622, 0.1724757, 0.1854531, 0.2167148, 0.2563269, 0.2927087, 0.3360592, 0.4500997, 0.6167491, 0.8968672" \
          );
        }
      }
    }
  }
}
