/* Sample committed from build/lib/sifta_tt_025C_1v80.lib as written by 'make lib' (python -m sifta characterize configs/sky130_tt.toml) on 2026-12-20; signoff's rebuilt check compares it with each CI build. */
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
      capacitance : 0.002029566;
      rise_capacitance : 0.002022345;
      fall_capacitance : 0.002036786;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("A2") {
      direction : input;
      capacitance : 0.001981923;
      rise_capacitance : 0.00198774;
      fall_capacitance : 0.001976105;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("B1") {
      direction : input;
      capacitance : 0.002056387;
      rise_capacitance : 0.002056392;
      fall_capacitance : 0.002056382;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("B2") {
      direction : input;
      capacitance : 0.002008763;
      rise_capacitance : 0.002021654;
      fall_capacitance : 0.001995873;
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
            "0.07608307, 0.09758559, 0.1726867, 0.2652168, 0.4410875, 0.7764514, 1.416804", \
            "0.08508585, 0.1067225, 0.1827047, 0.2758849, 0.4523149, 0.7880739, 1.428664", \
            "0.09738351, 0.1187757, 0.194716, 0.2881909, 0.4650414, 0.8011665, 1.442016", \
            "0.1199025, 0.1410276, 0.2164702, 0.3099449, 0.4871023, 0.8236726, 1.464903", \
            "0.1569178, 0.1808946, 0.2569827, 0.3501744, 0.5273174, 0.8642259, 1.505928", \
            "0.2123015, 0.2424167, 0.3311267, 0.4258333, 0.6028416, 0.9398269, 1.581939", \
            "0.2920549, 0.3337687, 0.4481712, 0.5606802, 0.74468, 1.08194, 1.724337", \
            "0.3440822, 0.3937126, 0.5276163, 0.6544981, 0.8547322, 1.194417, 1.837094", \
            "0.4079326, 0.4665885, 0.6244183, 0.7704222, 0.9931627, 1.348084, 1.99147" \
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
            "0.03174976, 0.03990018, 0.06740037, 0.10065, 0.1633492, 0.282409, 0.5092848", \
            "0.03997965, 0.04820708, 0.0758531, 0.10917, 0.1719133, 0.2909963, 0.5178856", \
            "0.05070222, 0.05882029, 0.08643173, 0.1198015, 0.1825904, 0.3017061, 0.5286179", \
            "0.0655477, 0.07639997, 0.1066316, 0.1399172, 0.2027167, 0.3218506, 0.5487786", \
            "0.08261957, 0.09740886, 0.138584, 0.1777059, 0.2407127, 0.3597394, 0.5866164", \
            "0.09945063, 0.1197602, 0.1765286, 0.2302369, 0.3098425, 0.4311984, 0.657726", \
            "0.1097307, 0.1377402, 0.2164406, 0.2908898, 0.4005974, 0.5583044, 0.7917759", \
            "0.1086478, 0.141493, 0.2341734, 0.3219706, 0.4512068, 0.6362389, 0.8983659", \
            "0.09989757, 0.1384689, 0.2475197, 0.3510645, 0.5034758, 0.7211624, 1.027677" \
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
            "0.05210213, 0.07999236, 0.1810738, 0.3074067, 0.5484787, 1.008785, 1.888001", \
            "0.0521193, 0.07999969, 0.18107, 0.3074078, 0.5484801, 1.008786, 1.888001", \
            "0.05217265, 0.08001371, 0.1810726, 0.3074029, 0.5484809, 1.008787, 1.888001", \
            "0.05406194, 0.08059547, 0.1810793, 0.307405, 0.5484781, 1.008788, 1.888002", \
            "0.06495182, 0.08902469, 0.1831091, 0.3074242, 0.5484779, 1.008786, 1.888002", \
            "0.0859466, 0.1123116, 0.1995173, 0.3150169, 0.5487401, 1.008786, 1.888", \
            "0.1246162, 0.1547321, 0.2473357, 0.3526568, 0.5674154, 1.010192, 1.888001", \
            "0.1527096, 0.1860644, 0.2846799, 0.3926552, 0.5951747, 1.021159, 1.888003", \
            "0.1876171, 0.2252284, 0.3331769, 0.4461523, 0.6450981, 1.048887, 1.891298" \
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
            "0.02309969, 0.03286818, 0.06774487, 0.1112676, 0.1943693, 0.3530595, 0.6561144", \
            "0.0228789, 0.03276115, 0.06774284, 0.1112682, 0.194365, 0.3530547, 0.6561107", \
            "0.02599094, 0.03459957, 0.06774974, 0.1112666, 0.1943662, 0.3530548, 0.6561105", \
            "0.0346833, 0.04439764, 0.07333067, 0.1128204, 0.1943661, 0.3530559, 0.6561117", \
            "0.04864002, 0.06111871, 0.09442922, 0.1282923, 0.2000986, 0.3530578, 0.6561124", \
            "0.07054061, 0.08745404, 0.1307513, 0.1708372, 0.2342644, 0.3671636, 0.6561502", \
            "0.1037353, 0.1274565, 0.1866314, 0.2389761, 0.3162267, 0.4359414, 0.6856137", \
            "0.1261785, 0.1544526, 0.2244664, 0.2854282, 0.3735098, 0.5043458, 0.7334167", \
            "0.1537453, 0.1875428, 0.2707474, 0.3423977, 0.4441547, 0.591546, 0.8182478" \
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
            "0.09220998, 0.1130455, 0.1873698, 0.2796516, 0.4553853, 0.7906867, 1.431015", \
            "0.1025805, 0.1235722, 0.1983209, 0.2908673, 0.466824, 0.8022785, 1.442693", \
            "0.1154204, 0.1363898, 0.2112284, 0.3039287, 0.4800627, 0.8156671, 1.456188", \
            "0.1382501, 0.1591405, 0.2338898, 0.3266388, 0.5029321, 0.8387266, 1.479402", \
            "0.1782244, 0.2003388, 0.2750692, 0.3677869, 0.5441394, 0.8801138, 1.520998", \
            "0.2396358, 0.2666406, 0.3507337, 0.4441165, 0.6205955, 0.9567274, 1.597853", \
            "0.3305132, 0.3666252, 0.4725718, 0.5813884, 0.7631131, 1.099778, 1.741272", \
            "0.3900654, 0.4328102, 0.5556661, 0.6776141, 0.8741481, 1.212625, 1.854527", \
            "0.4625223, 0.5130624, 0.6572373, 0.7967085, 1.014583, 1.366604, 2.009345" \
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
            "0.03490884, 0.04304586, 0.07052743, 0.1037695, 0.1664636, 0.2855202, 0.5123942", \
            "0.04259859, 0.05079756, 0.07838784, 0.1116781, 0.1744021, 0.2934734, 0.5203616", \
            "0.05151472, 0.05982485, 0.08749759, 0.1208679, 0.1836536, 0.3027664, 0.5296786", \
            "0.06495817, 0.07467826, 0.1043637, 0.137895, 0.2008371, 0.3200584, 0.5470373", \
            "0.08245741, 0.09506105, 0.1313014, 0.1686918, 0.2327018, 0.3522315, 0.5794027", \
            "0.1012243, 0.118645, 0.1675506, 0.214679, 0.2888153, 0.4118595, 0.6396307", \
            "0.1151274, 0.1397317, 0.2085398, 0.2733996, 0.3696783, 0.5150438, 0.7512134", \
            "0.116558, 0.1458698, 0.2279168, 0.3049701, 0.418068, 0.5829445, 0.8371931", \
            "0.1109876, 0.1459504, 0.2438287, 0.3356381, 0.4696324, 0.6611802, 0.9427525" \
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
            "0.06548634, 0.09365636, 0.1951731, 0.3217571, 0.5630884, 1.023653, 1.903122", \
            "0.06549576, 0.09365123, 0.1951722, 0.3217585, 0.5630898, 1.023656, 1.903124", \
            "0.06551053, 0.09366247, 0.1951634, 0.3217577, 0.5630908, 1.023656, 1.903125", \
            "0.06616238, 0.09382343, 0.1951681, 0.321749, 0.5630896, 1.023657, 1.903125", \
            "0.07463062, 0.100049, 0.1963711, 0.3217587, 0.5630818, 1.023655, 1.903125", \
            "0.0956026, 0.1217907, 0.2106202, 0.3279833, 0.563175, 1.02365, 1.903123", \
            "0.13433, 0.1637359, 0.2562486, 0.3628862, 0.5802346, 1.024748, 1.903118", \
            "0.1628938, 0.1952278, 0.2932068, 0.4016491, 0.6066992, 1.035007, 1.903119", \
            "0.1984547, 0.2348863, 0.3415685, 0.4547217, 0.654845, 1.061735, 1.906066" \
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
            "0.02309594, 0.03286582, 0.06774435, 0.1112676, 0.1943694, 0.3530595, 0.6561145", \
            "0.02297026, 0.03280645, 0.06774379, 0.1112683, 0.1943649, 0.3530546, 0.6561111", \
            "0.02462457, 0.03384697, 0.06781383, 0.1112672, 0.1943661, 0.3530549, 0.6561113", \
            "0.03054831, 0.03963833, 0.07101056, 0.112386, 0.1943668, 0.3530557, 0.6561114", \
            "0.04204328, 0.05224806, 0.08404757, 0.1214314, 0.1981063, 0.3531418, 0.656112", \
            "0.06136776, 0.07422849, 0.1108957, 0.1495163, 0.2189003, 0.3620838, 0.6564829", \
            "0.09210941, 0.1094353, 0.1563015, 0.2013519, 0.2747931, 0.4050627, 0.6749601", \
            "0.1135114, 0.1339251, 0.188218, 0.2388334, 0.3178112, 0.4507126, 0.7042727", \
            "0.1401987, 0.1643956, 0.2280456, 0.2859727, 0.3732841, 0.5127192, 0.7589519" \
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
            "0.0584671, 0.06608509, 0.08025056, 0.1065477, 0.1556702, 0.2482997, 0.4242326, 0.7596316, 1.400003", \
            "0.06540033, 0.07300216, 0.08726852, 0.1139257, 0.1637003, 0.2570986, 0.4336863, 0.7695407, 1.410186", \
            "0.07691419, 0.08435473, 0.09841579, 0.1249062, 0.1747211, 0.2684442, 0.4455114, 0.7817881, 1.422728", \
            "0.1009663, 0.107984, 0.1216409, 0.1477068, 0.1971445, 0.2907909, 0.468167, 0.8049332, 1.4463", \
            "0.1388883, 0.1486093, 0.1653738, 0.1930043, 0.2416221, 0.3346221, 0.5117583, 0.8487772, 1.490611", \
            "0.1930207, 0.2063475, 0.2293009, 0.2669819, 0.3259892, 0.4194948, 0.5956019, 0.9321391, 1.574105", \
            "0.2418162, 0.2582039, 0.2865159, 0.3330634, 0.4057666, 0.5148493, 0.6906819, 1.026265, 1.6678", \
            "0.3052536, 0.3251839, 0.359809, 0.4170892, 0.5068747, 0.641184, 0.8367133, 1.170727, 1.811131", \
            "0.3897538, 0.4136357, 0.4553934, 0.5251181, 0.6354795, 0.8012991, 1.041552, 1.39217, 2.030462" \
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
            "0.01831575, 0.0210626, 0.02606809, 0.03527858, 0.05252466, 0.08518704, 0.1474001, 0.2661485, 0.4929368", \
            "0.02604269, 0.02916084, 0.03428047, 0.0437137, 0.06119008, 0.09403771, 0.1563772, 0.2751972, 0.5020207", \
            "0.03206566, 0.03636227, 0.04335608, 0.05417193, 0.07172997, 0.1046807, 0.1671104, 0.2859943, 0.5128584", \
            "0.03825381, 0.04420916, 0.05392192, 0.06891557, 0.09108402, 0.1247405, 0.1872126, 0.3061502, 0.5330562", \
            "0.04294994, 0.05121127, 0.06470874, 0.08558045, 0.1163598, 0.1604253, 0.2251393, 0.3439914, 0.5708775", \
            "0.04243104, 0.05387756, 0.07262412, 0.1016596, 0.1445259, 0.2056579, 0.2914129, 0.4153728, 0.6419253", \
            "0.03561974, 0.0498221, 0.07309207, 0.1092331, 0.1626775, 0.2389068, 0.3454015, 0.4935849, 0.7214996", \
            "0.019205, 0.03679688, 0.06561945, 0.1104908, 0.1770388, 0.2721164, 0.4047737, 0.5881705, 0.8431827", \
            "-0.01282475, 0.008776612, 0.04430702, 0.09983414, 0.1824787, 0.3009576, 0.4664203, 0.6944505, 1.008547" \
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
            "0.05204465, 0.06166885, 0.07997364, 0.1147872, 0.1810697, 0.3074039, 0.5484771, 1.008785, 1.888001", \
            "0.051909, 0.06158992, 0.07994821, 0.1147843, 0.181065, 0.3074057, 0.5484778, 1.008785, 1.887999", \
            "0.05150846, 0.06115042, 0.07977208, 0.1147577, 0.1810651, 0.3074005, 0.5484791, 1.008785, 1.888", \
            "0.05757211, 0.0657629, 0.08205562, 0.1148787, 0.1810224, 0.3074024, 0.5484764, 1.008786, 1.888", \
            "0.07539874, 0.08455878, 0.09858677, 0.1262986, 0.1848079, 0.3073164, 0.5484768, 1.008784, 1.888001", \
            "0.1016762, 0.1129442, 0.1320358, 0.16328, 0.2133585, 0.3196508, 0.5485501, 1.008785, 1.887999", \
            "0.1266347, 0.1402813, 0.1631434, 0.199731, 0.2569226, 0.3520262, 0.560829, 1.008787, 1.887998", \
            "0.1581118, 0.1750334, 0.2031898, 0.2477009, 0.3154108, 0.4178734, 0.603167, 1.017291, 1.888002", \
            "0.197819, 0.2185741, 0.253396, 0.3085737, 0.3914845, 0.5130299, 0.6960349, 1.067348, 1.889996" \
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
            "0.0192403, 0.02251781, 0.02876268, 0.04066156, 0.06337395, 0.1067743, 0.1897104, 0.3481761, 0.6509582", \
            "0.02156081, 0.02412924, 0.02951231, 0.04070414, 0.06337456, 0.1067753, 0.1897108, 0.3481778, 0.6509629", \
            "0.02868715, 0.03107662, 0.03513748, 0.04429409, 0.06438907, 0.1067761, 0.1897119, 0.348179, 0.6509634", \
            "0.03995875, 0.04273985, 0.04788124, 0.05710894, 0.07343566, 0.110187, 0.1897124, 0.3481789, 0.6509638", \
            "0.05837808, 0.0618328, 0.06813636, 0.07918046, 0.09790131, 0.1294333, 0.1978422, 0.3482331, 0.6509631", \
            "0.08667117, 0.09126771, 0.09960043, 0.1139415, 0.1374595, 0.1750492, 0.2359124, 0.3649666, 0.6511466", \
            "0.1133689, 0.1189606, 0.1291519, 0.1466924, 0.1750905, 0.2193387, 0.2880066, 0.4042152, 0.664882", \
            "0.1490104, 0.1557733, 0.1682305, 0.1898084, 0.2246741, 0.2781243, 0.3586571, 0.4822082, 0.7128411", \
            "0.1969205, 0.2051058, 0.2202789, 0.2468181, 0.2898537, 0.3555036, 0.4523963, 0.5961549, 0.8198541" \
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
            "0.07503366, 0.08228956, 0.09597606, 0.1217573, 0.1704452, 0.2627826, 0.4385552, 0.7738792, 1.41422", \
            "0.08322458, 0.09055479, 0.1043819, 0.1304076, 0.1794441, 0.2721496, 0.4482276, 0.7837626, 1.424224", \
            "0.09508531, 0.1023872, 0.1161882, 0.1422237, 0.191348, 0.2842556, 0.4605729, 0.7963083, 1.436911", \
            "0.1188286, 0.1260412, 0.1397158, 0.1656018, 0.2146174, 0.3075404, 0.484038, 0.8200117, 1.460813", \
            "0.1624792, 0.1707288, 0.185355, 0.2109678, 0.2596106, 0.3522195, 0.5285996, 0.8646886, 1.505698", \
            "0.2259713, 0.2372136, 0.2570861, 0.290809, 0.345469, 0.4375731, 0.6132934, 0.9490372, 1.590034", \
            "0.2828351, 0.2966946, 0.3212186, 0.3628043, 0.4299781, 0.5337818, 0.7087348, 1.043769, 1.684389", \
            "0.3558201, 0.3727957, 0.402923, 0.4541955, 0.5370921, 0.6646897, 0.8549546, 1.18869, 1.828376", \
            "0.4512417, 0.4717488, 0.508388, 0.5711305, 0.673192, 0.8306539, 1.063625, 1.410417, 2.048257" \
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
            "0.02179945, 0.02447646, 0.0293904, 0.03852391, 0.05571241, 0.08833829, 0.1505309, 0.2692681, 0.4960505", \
            "0.02901108, 0.03191568, 0.03704552, 0.04641526, 0.06381063, 0.09659517, 0.1588917, 0.2776877, 0.5045036", \
            "0.03517364, 0.03876256, 0.04488823, 0.05519391, 0.07283445, 0.1057852, 0.1681996, 0.2870699, 0.5139276", \
            "0.04268212, 0.0475061, 0.05551291, 0.06830401, 0.08872262, 0.122659, 0.1853326, 0.3043681, 0.5313238", \
            "0.04968916, 0.05650008, 0.06771641, 0.08525069, 0.1116441, 0.1518023, 0.216997, 0.3364592, 0.5636662", \
            "0.05233624, 0.06213569, 0.07821182, 0.1031313, 0.1399586, 0.1929696, 0.2710287, 0.3958605, 0.6237946", \
            "0.04790979, 0.06046844, 0.08101951, 0.1127487, 0.1593619, 0.2256035, 0.3191857, 0.4586874, 0.6902412", \
            "0.03398996, 0.05006918, 0.07634239, 0.1167975, 0.1760183, 0.2596355, 0.3756789, 0.5393967, 0.7898386", \
            "0.004675148, 0.02502079, 0.05837349, 0.1097933, 0.1850493, 0.2909937, 0.4369016, 0.637372, 0.9243472" \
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
            "0.065464, 0.07518813, 0.09364954, 0.1286664, 0.1951729, 0.321757, 0.5630884, 1.023653, 1.903122", \
            "0.0654301, 0.07516804, 0.09363368, 0.1286536, 0.195172, 0.3217585, 0.5630899, 1.023656, 1.903124", \
            "0.06523195, 0.07504145, 0.09358507, 0.1286445, 0.1951626, 0.3217575, 0.5630907, 1.023656, 1.903125", \
            "0.06773074, 0.07668957, 0.09411866, 0.1283575, 0.1951495, 0.3217488, 0.5630898, 1.023657, 1.903125", \
            "0.08415796, 0.09172883, 0.1065935, 0.1364107, 0.197282, 0.3217214, 0.5630822, 1.023655, 1.903125", \
            "0.1120282, 0.1224695, 0.14052, 0.1705147, 0.2219675, 0.3314988, 0.5630204, 1.02365, 1.903123", \
            "0.1389746, 0.1514725, 0.1728171, 0.2078792, 0.263884, 0.361251, 0.5735469, 1.023649, 1.903117", \
            "0.1734847, 0.1888381, 0.2149756, 0.257264, 0.3231064, 0.4242047, 0.6134647, 1.031024, 1.903119", \
            "0.2163603, 0.2354998, 0.2679816, 0.3203298, 0.4005802, 0.5202394, 0.7034633, 1.078946, 1.904733" \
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
            "0.01924424, 0.02251949, 0.02876267, 0.04066133, 0.06337398, 0.1067739, 0.18971, 0.348176, 0.6509581", \
            "0.02028781, 0.02325125, 0.02911118, 0.04069368, 0.06337491, 0.1067751, 0.1897112, 0.3481778, 0.6509627", \
            "0.0246228, 0.02714592, 0.03210934, 0.0426025, 0.06401213, 0.1067781, 0.1897121, 0.3481791, 0.6509622", \
            "0.03315649, 0.03575356, 0.0407434, 0.05034257, 0.0691112, 0.1088933, 0.1897547, 0.3481791, 0.6509632", \
            "0.04817453, 0.05107865, 0.05653521, 0.06660239, 0.08518391, 0.1203795, 0.1947824, 0.3484296, 0.6509647", \
            "0.07280745, 0.07631441, 0.08287535, 0.09468129, 0.1152933, 0.1515251, 0.2183602, 0.3587426, 0.6515413", \
            "0.09716915, 0.1011612, 0.1087467, 0.1224199, 0.1458411, 0.1851904, 0.2535593, 0.3828944, 0.6604399", \
            "0.1306829, 0.1351903, 0.143963, 0.1600218, 0.1874858, 0.2322557, 0.3057532, 0.4344062, 0.689508", \
            "0.1764641, 0.1815447, 0.1917319, 0.2108236, 0.2436295, 0.2963691, 0.3793589, 0.5152864, 0.7584388" \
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
      capacitance : 0.002056272;
      rise_capacitance : 0.002056304;
      fall_capacitance : 0.002056241;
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
            "0.0551891, 0.06222911, 0.07186215, 0.09189075, 0.136638, 0.2417317, 0.4929314, 1.096442", \
            "0.06445752, 0.07149707, 0.08111696, 0.1010928, 0.1458088, 0.2509424, 0.5021786, 1.105702", \
            "0.09585927, 0.103098, 0.1127394, 0.1325567, 0.1771098, 0.2823674, 0.5338558, 1.137529", \
            "0.1211743, 0.1295053, 0.1399239, 0.1603173, 0.204978, 0.3100966, 0.5616508, 1.165488", \
            "0.1352778, 0.1444915, 0.1555858, 0.1764796, 0.2212066, 0.3263578, 0.5778626, 1.18174", \
            "0.1498404, 0.1601354, 0.1722155, 0.1938919, 0.2387974, 0.3439146, 0.5953684, 1.199227", \
            "0.1771517, 0.1901199, 0.2051354, 0.2298863, 0.2759606, 0.3806608, 0.6320959, 1.235831", \
            "0.1919806, 0.2080603, 0.2271243, 0.2577008, 0.3077486, 0.4123336, 0.6630488, 1.266815" \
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
            "0.09104407, 0.09827595, 0.1070126, 0.121873, 0.1477276, 0.1977243, 0.308421, 0.5718719", \
            "0.1016513, 0.1088719, 0.1175909, 0.1324467, 0.1583055, 0.2083008, 0.3189995, 0.5824508", \
            "0.1416257, 0.148828, 0.1575118, 0.1723097, 0.19816, 0.2482039, 0.3589338, 0.622396", \
            "0.1907526, 0.1981205, 0.2068834, 0.2217389, 0.2476664, 0.2977999, 0.408586, 0.6720558", \
            "0.2249965, 0.233089, 0.2426458, 0.2583854, 0.2848819, 0.335222, 0.4460232, 0.7095069", \
            "0.2661403, 0.275056, 0.2856058, 0.3027575, 0.3306705, 0.381989, 0.4928466, 0.7562653", \
            "0.3746774, 0.3855437, 0.398551, 0.419647, 0.4521911, 0.5068994, 0.6191498, 0.8823863", \
            "0.5317145, 0.5447934, 0.5607877, 0.5870558, 0.6271077, 0.6888364, 0.803805, 1.067001" \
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
            "0.01290383, 0.01898984, 0.02890748, 0.05323578, 0.1140031, 0.262367, 0.6198059, 1.47973", \
            "0.01290415, 0.0189927, 0.02891307, 0.05324513, 0.1140068, 0.2623708, 0.6198056, 1.479731", \
            "0.0143837, 0.02014177, 0.02968384, 0.05357026, 0.1140618, 0.2623725, 0.6198156, 1.479735", \
            "0.01816441, 0.02368507, 0.03263746, 0.05545931, 0.1147371, 0.2624322, 0.6198161, 1.479741", \
            "0.02084469, 0.02641705, 0.03500301, 0.05698806, 0.1154625, 0.262702, 0.6198142, 1.479742", \
            "0.02403434, 0.02993116, 0.03825862, 0.05921814, 0.1163817, 0.2630586, 0.6199526, 1.479744", \
            "0.03232355, 0.03949384, 0.04822447, 0.06714581, 0.1200402, 0.2641118, 0.6205618, 1.479889", \
            "0.04402026, 0.05306113, 0.06363565, 0.08233827, 0.1290962, 0.2666372, 0.6214374, 1.480543" \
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
            "0.01697699, 0.02113832, 0.02636905, 0.03676537, 0.05974408, 0.1150808, 0.2549207, 0.600148", \
            "0.01697562, 0.02113903, 0.02637227, 0.03677156, 0.05975367, 0.1150932, 0.2549252, 0.6001491", \
            "0.01698021, 0.02115746, 0.02642034, 0.03685975, 0.05981363, 0.1151096, 0.2549388, 0.600177", \
            "0.01836779, 0.02230041, 0.02731117, 0.0374636, 0.06014947, 0.1152336, 0.2549675, 0.6002033", \
            "0.02125393, 0.02542307, 0.03045557, 0.0400441, 0.06166111, 0.1158044, 0.255078, 0.600196", \
            "0.02482926, 0.02932737, 0.0346903, 0.04429135, 0.06519362, 0.1177785, 0.2554977, 0.6002342", \
            "0.03458657, 0.03984951, 0.0462402, 0.05687564, 0.07665099, 0.1256149, 0.2589648, 0.6009159", \
            "0.04884205, 0.05476997, 0.06249871, 0.07534796, 0.09620661, 0.140886, 0.2660067, 0.6032629" \
          );
        }
      }
    }
  }
}
