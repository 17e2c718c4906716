/* tristate_lib: a test input of tests/test_tristate.py, not a characterised library.
   The header and inv_1 are those of liberty/sifta_tt_025C_1v80.lib. The tables of
   einvp_1 are from ngspice runs at sky130_tt of its template (sifta.cells) with a
   capacitor on Z, which is their load index. Its pin capacitances are charge over
   swing, Z's with TE low (the mean over A low and A high). */
library (tristate_lib) {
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
  lu_table_template (tristate_delay_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "1, 2, 3, 4, 5, 6, 7" \
    );
    index_2 ( \
      "1, 2, 3, 4, 5, 6, 7" \
    );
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
  cell ("sky130_fd_sc_hd__einvp_1") {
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
      capacitance : 0.001849987;
      rise_capacitance : 0.002056383;
      fall_capacitance : 0.001643591;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("TE") {
      direction : input;
      capacitance : 0.00189614;
      rise_capacitance : 0.001910504;
      fall_capacitance : 0.001881777;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Z") {
      direction : output;
      function : "(!A)";
      three_state : "(!TE)";
      capacitance : 0.001429069;
      rise_capacitance : 0.001435173;
      fall_capacitance : 0.001422966;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (tristate_delay_7x7) {
          index_1 ( \
            "0.01, 0.02, 0.05, 0.1, 0.2, 0.4, 0.6" \
          );
          index_2 ( \
            "0.0005, 0.001, 0.002, 0.003, 0.004, 0.006, 0.01" \
          );
          values ( \
            "0.02996255, 0.03933661, 0.05666334, 0.0729959, 0.08886068, 0.119956, 0.1812172", \
            "0.03266045, 0.0415718, 0.05870192, 0.07517225, 0.09123565, 0.1226832, 0.1843798", \
            "0.0445803, 0.05263427, 0.06891022, 0.08504905, 0.1010271, 0.1326009, 0.1947758", \
            "0.06186528, 0.07251298, 0.08942599, 0.1050112, 0.1206502, 0.15185, 0.2138641", \
            "0.08698819, 0.1021158, 0.1261713, 0.1458082, 0.1628997, 0.1935509, 0.2548365", \
            "0.1249129, 0.1462384, 0.1804253, 0.2082848, 0.2323729, 0.2735741, 0.3403832", \
            "0.1569055, 0.1824629, 0.2239986, 0.2581335, 0.2877169, 0.3382793, 0.4198506" \
          );
        }
        cell_fall (tristate_delay_7x7) {
          index_1 ( \
            "0.01, 0.02, 0.05, 0.1, 0.2, 0.4, 0.6" \
          );
          index_2 ( \
            "0.0005, 0.001, 0.002, 0.003, 0.004, 0.006, 0.01" \
          );
          values ( \
            "0.01488817, 0.01810267, 0.02399351, 0.02959717, 0.0350971, 0.04596303, 0.06750444", \
            "0.01793272, 0.02114219, 0.02714972, 0.03285574, 0.03842086, 0.04936801, 0.07099722", \
            "0.02396573, 0.02888328, 0.03665933, 0.04290626, 0.04853533, 0.05960007, 0.08136868", \
            "0.02836105, 0.03542743, 0.04662021, 0.05565609, 0.06342366, 0.07665147, 0.09883838", \
            "0.03055557, 0.04073663, 0.05687671, 0.06992555, 0.0811403, 0.1001686, 0.1306143", \
            "0.02581774, 0.04048875, 0.06375254, 0.08258172, 0.09877853, 0.1262673, 0.1701296", \
            "0.01604207, 0.03419051, 0.06296429, 0.08627426, 0.1063412, 0.1404219, 0.1948138" \
          );
        }
        rise_transition (tristate_delay_7x7) {
          index_1 ( \
            "0.01, 0.02, 0.05, 0.1, 0.2, 0.4, 0.6" \
          );
          index_2 ( \
            "0.0005, 0.001, 0.002, 0.003, 0.004, 0.006, 0.01" \
          );
          values ( \
            "0.0270547, 0.03761946, 0.05856592, 0.07942223, 0.1002428, 0.141837, 0.224954", \
            "0.02687822, 0.03752483, 0.05853935, 0.07941437, 0.1002403, 0.1418368, 0.2249544", \
            "0.02846445, 0.03774957, 0.05832403, 0.07934086, 0.1002158, 0.141834, 0.2249545", \
            "0.0391974, 0.04591904, 0.06242058, 0.08087624, 0.1004581, 0.1417691, 0.2249535", \
            "0.05087424, 0.06259095, 0.0821752, 0.09660903, 0.1126301, 0.1478352, 0.2254446", \
            "0.07264432, 0.08809239, 0.1127894, 0.1332691, 0.1514369, 0.1825253, 0.2467686", \
            "0.09016317, 0.1089812, 0.1389197, 0.16326, 0.1844457, 0.2213501, 0.2832678" \
          );
        }
        fall_transition (tristate_delay_7x7) {
          index_1 ( \
            "0.01, 0.02, 0.05, 0.1, 0.2, 0.4, 0.6" \
          );
          index_2 ( \
            "0.0005, 0.001, 0.002, 0.003, 0.004, 0.006, 0.01" \
          );
          values ( \
            "0.00856407, 0.01215985, 0.01933661, 0.02650267, 0.03366368, 0.04797875, 0.07659847", \
            "0.008999299, 0.01222651, 0.01933373, 0.02650227, 0.03366368, 0.04797885, 0.07659855", \
            "0.01368557, 0.01733748, 0.02297439, 0.02872861, 0.03497128, 0.04828441, 0.07659869", \
            "0.02036706, 0.02491835, 0.03242661, 0.03888452, 0.04467381, 0.0553322, 0.07962015", \
            "0.03186223, 0.03827296, 0.04831309, 0.05655673, 0.06384063, 0.07674748, 0.0988486", \
            "0.05049091, 0.05981882, 0.07422113, 0.08572904, 0.09563243, 0.1126459, 0.1408244", \
            "0.06656962, 0.07811719, 0.09597379, 0.1102102, 0.1223931, 0.1430885, 0.1766453" \
          );
        }
      }
      timing () {
        related_pin : "TE";
        timing_sense : positive_unate;
        timing_type : three_state_enable;
        cell_rise (tristate_delay_7x7) {
          index_1 ( \
            "0.01, 0.02, 0.05, 0.1, 0.2, 0.4, 0.6" \
          );
          index_2 ( \
            "0.0005, 0.001, 0.002, 0.003, 0.004, 0.006, 0.01" \
          );
          values ( \
            "0.04913519, 0.05687131, 0.07212134, 0.08729568, 0.1024478, 0.1327259, 0.1932461", \
            "0.05279215, 0.06052822, 0.07577847, 0.09095294, 0.1061051, 0.1363844, 0.1969065", \
            "0.06185183, 0.06959792, 0.08485159, 0.1000266, 0.1151787, 0.1454576, 0.2059785", \
            "0.07071477, 0.07852602, 0.09388539, 0.1090943, 0.1242492, 0.1545279, 0.2150492", \
            "0.08048633, 0.08838419, 0.103759, 0.1189882, 0.1341812, 0.1645298, 0.2251115", \
            "0.08764677, 0.09582976, 0.1114115, 0.1266781, 0.1418707, 0.1722057, 0.2328101", \
            "0.08737933, 0.095938, 0.1118658, 0.1272351, 0.1424555, 0.1727934, 0.2333917" \
          );
        }
        cell_fall (tristate_delay_7x7) {
          index_1 ( \
            "0.01, 0.02, 0.05, 0.1, 0.2, 0.4, 0.6" \
          );
          index_2 ( \
            "0.0005, 0.001, 0.002, 0.003, 0.004, 0.006, 0.01" \
          );
          values ( \
            "0.01480477, 0.01750877, 0.02287673, 0.02823332, 0.03358669, 0.04429008, 0.0656911", \
            "0.01817861, 0.02094339, 0.02631842, 0.03167406, 0.03702673, 0.04772925, 0.06913055", \
            "0.02466441, 0.02842132, 0.03493959, 0.04081865, 0.04631538, 0.0570427, 0.07846362", \
            "0.03067562, 0.03605254, 0.04491749, 0.0524072, 0.05914281, 0.07139549, 0.09356425", \
            "0.03533867, 0.04345118, 0.05656134, 0.06732654, 0.076694, 0.09288803, 0.1200374", \
            "0.0326729, 0.04534171, 0.06545868, 0.08169643, 0.09563311, 0.1192638, 0.1571179", \
            "0.02223242, 0.03894466, 0.06519365, 0.08616439, 0.1040325, 0.1340877, 0.1816251" \
          );
        }
        rise_transition (tristate_delay_7x7) {
          index_1 ( \
            "0.01, 0.02, 0.05, 0.1, 0.2, 0.4, 0.6" \
          );
          index_2 ( \
            "0.0005, 0.001, 0.002, 0.003, 0.004, 0.006, 0.01" \
          );
          values ( \
            "0.02775761, 0.03800861, 0.0587008, 0.07947227, 0.1002618, 0.1418399, 0.2249541", \
            "0.0277577, 0.03800868, 0.05870084, 0.0794723, 0.1002618, 0.1418399, 0.2249545", \
            "0.02784589, 0.03806071, 0.05871995, 0.07947959, 0.1002647, 0.1418404, 0.2249546", \
            "0.02817599, 0.03837671, 0.05894395, 0.07964484, 0.1003868, 0.1418791, 0.2249557", \
            "0.0286255, 0.03868644, 0.05915771, 0.07983038, 0.1005838, 0.142069, 0.2251043", \
            "0.03000052, 0.03975459, 0.05977309, 0.08016915, 0.1007529, 0.1421677, 0.2252613", \
            "0.03169616, 0.04118063, 0.06071757, 0.08077766, 0.101138, 0.1423106, 0.2252583" \
          );
        }
        fall_transition (tristate_delay_7x7) {
          index_1 ( \
            "0.01, 0.02, 0.05, 0.1, 0.2, 0.4, 0.6" \
          );
          index_2 ( \
            "0.0005, 0.001, 0.002, 0.003, 0.004, 0.006, 0.01" \
          );
          values ( \
            "0.008698551, 0.01222204, 0.01935024, 0.0265049, 0.03366321, 0.04797764, 0.0765978", \
            "0.009342831, 0.01261735, 0.01944838, 0.02652694, 0.03366848, 0.04797803, 0.07659788", \
            "0.01323362, 0.01637256, 0.02236803, 0.02857744, 0.0350928, 0.04860551, 0.0766162", \
            "0.01949305, 0.02307267, 0.0295785, 0.03569152, 0.04165416, 0.05347632, 0.07918789", \
            "0.03056053, 0.03512441, 0.04301267, 0.04997717, 0.05644466, 0.06864405, 0.09204501", \
            "0.0498664, 0.055973, 0.06631007, 0.07515379, 0.08310254, 0.09740847, 0.1228646", \
            "0.06754053, 0.07482421, 0.08711538, 0.09755133, 0.106841, 0.1232957, 0.1516587" \
          );
        }
      }
    }
  }
}
