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
  lu_table_template (sifta_delay_7x8) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "1, 2, 3, 4, 5, 6, 7" \
    );
    index_2 ( \
      "1, 2, 3, 4, 5, 6, 7, 8" \
    );
  }
  lu_table_template (sifta_delay_8x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "1, 2, 3, 4, 5, 6, 7, 8" \
    );
    index_2 ( \
      "1, 2, 3, 4, 5, 6, 7" \
    );
  }
  lu_table_template (sifta_delay_8x9) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "1, 2, 3, 4, 5, 6, 7, 8" \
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
        cell_rise (sifta_delay_8x7) {
          index_1 ( \
            "0.01, 0.0349964, 0.0787352, 0.122474, 0.275545, 0.428616, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00182537, 0.00666394, 0.0154961, 0.0243283, 0.0565722, 0.0888161" \
          );
          values ( \
            "0.07608307, 0.09758559, 0.1726867, 0.3071877, 0.4410875, 0.9290804, 1.416804", \
            "0.08508585, 0.1067225, 0.1827047, 0.3180406, 0.4523149, 0.9407895, 1.428664", \
            "0.1026921, 0.123992, 0.1998196, 0.3356418, 0.4702981, 0.9593907, 1.447499", \
            "0.1199025, 0.1410276, 0.2164702, 0.3522888, 0.4871023, 0.9766056, 1.464903", \
            "0.1710163, 0.1963712, 0.2746288, 0.410031, 0.5448409, 1.034908, 1.523635", \
            "0.2123015, 0.2424167, 0.3311267, 0.4680942, 0.6028416, 1.092998, 1.581939", \
            "0.3215043, 0.3677321, 0.4930514, 0.6624727, 0.8062463, 1.297203, 1.786452", \
            "0.4079326, 0.4665885, 0.6244183, 0.8280628, 0.9931627, 1.501723, 1.99147" \
          );
        }
        cell_fall (sifta_delay_8x7) {
          index_1 ( \
            "0.01, 0.0349964, 0.0787352, 0.122474, 0.275545, 0.428616, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00182537, 0.00666394, 0.0154961, 0.0243283, 0.0565722, 0.0888161" \
          );
          values ( \
            "0.03174976, 0.03990018, 0.06740037, 0.1156484, 0.1633492, 0.3365148, 0.5092848", \
            "0.03997965, 0.04820708, 0.0758531, 0.1241853, 0.1719133, 0.3451081, 0.5178856", \
            "0.05478303, 0.06357838, 0.09108293, 0.1394941, 0.1872603, 0.3605069, 0.5333037", \
            "0.0655477, 0.07639997, 0.1066316, 0.1549489, 0.2027167, 0.3759752, 0.5487786", \
            "0.08778975, 0.1040151, 0.1492396, 0.2089737, 0.2573782, 0.4303903, 0.6031294", \
            "0.09945063, 0.1197602, 0.1765286, 0.2512543, 0.3098425, 0.4851752, 0.657726", \
            "0.1098165, 0.1406116, 0.2272695, 0.3413211, 0.4301083, 0.6690641, 0.8505128", \
            "0.09989757, 0.1384689, 0.2475197, 0.3914685, 0.5034758, 0.8033966, 1.027677" \
          );
        }
        rise_transition (sifta_delay_8x7) {
          index_1 ( \
            "0.01, 0.0349964, 0.0787352, 0.122474, 0.275545, 0.428616, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00182537, 0.00666394, 0.0154961, 0.0243283, 0.0565722, 0.0888161" \
          );
          values ( \
            "0.05210213, 0.07999236, 0.1810738, 0.3648802, 0.5484787, 1.218335, 1.888001", \
            "0.0521193, 0.07999969, 0.18107, 0.3648814, 0.5484801, 1.218336, 1.888001", \
            "0.05225177, 0.08003411, 0.1810737, 0.3648773, 0.5484811, 1.218336, 1.888001", \
            "0.05406194, 0.08059547, 0.1810793, 0.3648777, 0.5484781, 1.218337, 1.888002", \
            "0.06971419, 0.09444718, 0.1858178, 0.3649102, 0.5484797, 1.218335, 1.888002", \
            "0.0859466, 0.1123116, 0.1995173, 0.3696196, 0.5487401, 1.218334, 1.888", \
            "0.1403912, 0.1722716, 0.2680724, 0.4217797, 0.5816109, 1.220113, 1.888002", \
            "0.1876171, 0.2252284, 0.3331769, 0.4947015, 0.6450981, 1.24415, 1.891298" \
          );
        }
        fall_transition (sifta_delay_8x7) {
          index_1 ( \
            "0.01, 0.0349964, 0.0787352, 0.122474, 0.275545, 0.428616, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00182537, 0.00666394, 0.0154961, 0.0243283, 0.0565722, 0.0888161" \
          );
          values ( \
            "0.02309969, 0.03286818, 0.06774487, 0.1310751, 0.1943693, 0.4252949, 0.6561144", \
            "0.0228789, 0.03276115, 0.06774284, 0.1310753, 0.194365, 0.4252908, 0.6561107", \
            "0.02840337, 0.03649606, 0.06835794, 0.131075, 0.1943657, 0.425291, 0.6561113", \
            "0.0346833, 0.04439764, 0.07333067, 0.1317223, 0.1943661, 0.4252916, 0.6561117", \
            "0.05415648, 0.06772432, 0.1034917, 0.1532256, 0.2060532, 0.4252954, 0.6561114", \
            "0.07054061, 0.08745404, 0.1307513, 0.1868294, 0.2342644, 0.4330896, 0.6561502", \
            "0.1163845, 0.1427055, 0.207992, 0.2871752, 0.3484964, 0.5261633, 0.7100448", \
            "0.1537453, 0.1875428, 0.2707474, 0.3695787, 0.4441547, 0.6493097, 0.8182478" \
          );
        }
      }
      timing () {
        related_pin : "A2";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (sifta_delay_8x7) {
          index_1 ( \
            "0.01, 0.0349964, 0.0787352, 0.122474, 0.275545, 0.428616, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00182537, 0.00666394, 0.0154961, 0.0243283, 0.0565722, 0.0888161" \
          );
          values ( \
            "0.09220998, 0.1130455, 0.1873698, 0.3215702, 0.4553853, 0.9433054, 1.431015", \
            "0.1025805, 0.1235722, 0.1983209, 0.3328605, 0.466824, 0.95493, 1.442693", \
            "0.1208353, 0.1417835, 0.2166132, 0.3514029, 0.4855283, 0.9738874, 1.461747", \
            "0.1382501, 0.1591405, 0.2338898, 0.3687225, 0.5029321, 0.9914665, 1.479402", \
            "0.1936988, 0.2170416, 0.2928654, 0.427685, 0.5619577, 1.050799, 1.538927", \
            "0.2396358, 0.2666406, 0.3507337, 0.4862499, 0.6205955, 1.109598, 1.597853", \
            "0.3642316, 0.4041101, 0.519469, 0.683401, 0.8249047, 1.31505, 1.803686", \
            "0.4625223, 0.5130624, 0.6572373, 0.8526932, 1.014583, 1.520073, 2.009345" \
          );
        }
        cell_fall (sifta_delay_8x7) {
          index_1 ( \
            "0.01, 0.0349964, 0.0787352, 0.122474, 0.275545, 0.428616, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00182537, 0.00666394, 0.0154961, 0.0243283, 0.0565722, 0.0888161" \
          );
          values ( \
            "0.03490884, 0.04304586, 0.07052743, 0.1187659, 0.1664636, 0.3396254, 0.5123942", \
            "0.04259859, 0.05079756, 0.07838784, 0.1266866, 0.1744021, 0.347584, 0.5203616", \
            "0.05498413, 0.06364932, 0.09143707, 0.1398859, 0.1876633, 0.3609217, 0.5337237", \
            "0.06495817, 0.07467826, 0.1043637, 0.1529767, 0.2008371, 0.3742014, 0.5470373", \
            "0.08804374, 0.1018563, 0.1411231, 0.19713, 0.2464628, 0.4204254, 0.5934558", \
            "0.1012243, 0.118645, 0.1675506, 0.2336185, 0.2888153, 0.4662883, 0.6396307", \
            "0.1166365, 0.1439288, 0.2202342, 0.3199381, 0.3976942, 0.6160538, 0.7993101", \
            "0.1109876, 0.1459504, 0.2438287, 0.3712572, 0.4696324, 0.7346342, 0.9427525" \
          );
        }
        rise_transition (sifta_delay_8x7) {
          index_1 ( \
            "0.01, 0.0349964, 0.0787352, 0.122474, 0.275545, 0.428616, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00182537, 0.00666394, 0.0154961, 0.0243283, 0.0565722, 0.0888161" \
          );
          values ( \
            "0.06548634, 0.09365636, 0.1951731, 0.3793086, 0.5630884, 1.23328, 1.903122", \
            "0.06549576, 0.09365123, 0.1951722, 0.37931, 0.5630898, 1.233283, 1.903124", \
            "0.06553268, 0.09366844, 0.1951638, 0.3793095, 0.5630909, 1.233283, 1.903124", \
            "0.06616238, 0.09382343, 0.1951681, 0.3793, 0.5630896, 1.233284, 1.903125", \
            "0.07970541, 0.1044577, 0.1985927, 0.3793141, 0.5630835, 1.233283, 1.903125", \
            "0.0956026, 0.1217907, 0.2106202, 0.3830725, 0.563175, 1.233276, 1.903123", \
            "0.1503575, 0.1813331, 0.2767456, 0.431851, 0.5937099, 1.234742, 1.90312", \
            "0.1984547, 0.2348863, 0.3415685, 0.5034561, 0.654845, 1.25768, 1.906066" \
          );
        }
        fall_transition (sifta_delay_8x7) {
          index_1 ( \
            "0.01, 0.0349964, 0.0787352, 0.122474, 0.275545, 0.428616, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00182537, 0.00666394, 0.0154961, 0.0243283, 0.0565722, 0.0888161" \
          );
          values ( \
            "0.02309594, 0.03286582, 0.06774435, 0.131075, 0.1943694, 0.4252951, 0.6561145", \
            "0.02297026, 0.03280645, 0.06774379, 0.1310753, 0.1943649, 0.4252901, 0.6561111", \
            "0.02598693, 0.03485343, 0.06822196, 0.1310749, 0.1943663, 0.4252906, 0.6561109", \
            "0.03054831, 0.03963833, 0.07101056, 0.1316708, 0.1943668, 0.4252916, 0.6561114", \
            "0.04680196, 0.05762129, 0.09036167, 0.1444218, 0.2015887, 0.425429, 0.6561121", \
            "0.06136776, 0.07422849, 0.1108957, 0.1662557, 0.2189003, 0.4307241, 0.6564829", \
            "0.1041399, 0.1232069, 0.1742423, 0.2417483, 0.2987417, 0.4888026, 0.6897941", \
            "0.1401987, 0.1643956, 0.2280456, 0.3086768, 0.3732841, 0.5722671, 0.7589519" \
          );
        }
      }
      timing () {
        related_pin : "B1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (sifta_delay_8x9) {
          index_1 ( \
            "0.01, 0.0349964, 0.0787352, 0.122474, 0.275545, 0.428616, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00116269, 0.00182537, 0.00424465, 0.00666394, 0.0154961, 0.0243283, 0.0565722, 0.0888161" \
          );
          values ( \
            "0.0584671, 0.06950019, 0.08025056, 0.1183417, 0.1556702, 0.2902933, 0.4242326, 0.9122675, 1.400003", \
            "0.06540033, 0.07642903, 0.08726852, 0.1258918, 0.1637003, 0.2993091, 0.4336863, 0.922277, 1.410186", \
            "0.08229977, 0.09301857, 0.1036475, 0.141956, 0.1797821, 0.3159196, 0.4507303, 0.9400295, 1.428204", \
            "0.1009663, 0.1112243, 0.1216409, 0.1595257, 0.1971445, 0.3331996, 0.468167, 0.9579146, 1.4463", \
            "0.1528856, 0.1681371, 0.181913, 0.2245047, 0.2614359, 0.3963493, 0.5310673, 1.02118, 1.509977", \
            "0.1930207, 0.2120892, 0.2293009, 0.2822742, 0.3259892, 0.4614306, 0.5956019, 1.085242, 1.574105", \
            "0.3010773, 0.3293205, 0.3550163, 0.4346458, 0.5003224, 0.6842474, 0.8264164, 1.313071, 1.801034", \
            "0.3897538, 0.4240247, 0.4553934, 0.5536695, 0.6354795, 0.865259, 1.041552, 1.543975, 2.030462" \
          );
        }
        cell_fall (sifta_delay_8x9) {
          index_1 ( \
            "0.01, 0.0349964, 0.0787352, 0.122474, 0.275545, 0.428616, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00116269, 0.00182537, 0.00424465, 0.00666394, 0.0154961, 0.0243283, 0.0565722, 0.0888161" \
          );
          values ( \
            "0.01831575, 0.02227805, 0.02606809, 0.03941237, 0.05252466, 0.1000245, 0.1474001, 0.3202032, 0.4929368", \
            "0.02604269, 0.03039678, 0.03428047, 0.04792055, 0.06119008, 0.1089199, 0.1563772, 0.329266, 0.5020207", \
            "0.03392074, 0.04062091, 0.04635159, 0.06291247, 0.07636064, 0.1242464, 0.1717804, 0.3447717, 0.5175614", \
            "0.03825381, 0.04669271, 0.05392192, 0.07477828, 0.09108402, 0.1396617, 0.1872126, 0.3602474, 0.5330562", \
            "0.0435879, 0.05648429, 0.06755579, 0.09955662, 0.1244939, 0.1913347, 0.241784, 0.4146047, 0.5873762", \
            "0.04243104, 0.05866883, 0.07262412, 0.1130202, 0.1445259, 0.2286985, 0.2914129, 0.4693326, 0.6419253", \
            "0.0205405, 0.04515317, 0.0663635, 0.1280652, 0.1763851, 0.3055678, 0.4012219, 0.6500226, 0.8346077", \
            "-0.01282475, 0.01781002, 0.04430702, 0.1216575, 0.1824787, 0.3455804, 0.4664203, 0.7792653, 1.008547" \
          );
        }
        rise_transition (sifta_delay_8x9) {
          index_1 ( \
            "0.01, 0.0349964, 0.0787352, 0.122474, 0.275545, 0.428616, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00116269, 0.00182537, 0.00424465, 0.00666394, 0.0154961, 0.0243283, 0.0565722, 0.0888161" \
          );
          values ( \
            "0.05204465, 0.06603977, 0.07997364, 0.1306023, 0.1810697, 0.3648775, 0.5484771, 1.218335, 1.888001", \
            "0.051909, 0.06597881, 0.07994821, 0.1306005, 0.181065, 0.3648791, 0.5484778, 1.218334, 1.887999", \
            "0.05228658, 0.06569258, 0.07952862, 0.1305709, 0.1810636, 0.3648754, 0.5484795, 1.218335, 1.888", \
            "0.05757211, 0.06957453, 0.08205562, 0.1303492, 0.1810224, 0.3648759, 0.5484764, 1.218335, 1.888", \
            "0.08179412, 0.09555367, 0.1079921, 0.1466871, 0.1896639, 0.3647656, 0.5484773, 1.218334, 1.888001", \
            "0.1016762, 0.1177441, 0.1320358, 0.1758962, 0.2133585, 0.3719594, 0.5485501, 1.218333, 1.887999", \
            "0.1560976, 0.1798304, 0.2005881, 0.2620723, 0.3115468, 0.45452, 0.5995514, 1.21934, 1.888001", \
            "0.197819, 0.2273939, 0.253396, 0.3304064, 0.3914845, 0.5603657, 0.6960349, 1.253848, 1.889996" \
          );
        }
        fall_transition (sifta_delay_8x9) {
          index_1 ( \
            "0.01, 0.0349964, 0.0787352, 0.122474, 0.275545, 0.428616, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00116269, 0.00182537, 0.00424465, 0.00666394, 0.0154961, 0.0243283, 0.0565722, 0.0888161" \
          );
          values ( \
            "0.0192403, 0.02400785, 0.02876268, 0.04607477, 0.06337395, 0.1265389, 0.1897104, 0.4203332, 0.6509582", \
            "0.02156081, 0.02536543, 0.02951231, 0.0460713, 0.06337456, 0.1265396, 0.1897108, 0.4203361, 0.6509629", \
            "0.0313754, 0.03505859, 0.0383761, 0.05111015, 0.0658555, 0.1265413, 0.1897123, 0.4203369, 0.6509635", \
            "0.03995875, 0.04398643, 0.04788124, 0.06085623, 0.07343566, 0.1283687, 0.1897124, 0.4203372, 0.6509638", \
            "0.06551549, 0.07092755, 0.07606531, 0.09291286, 0.1077707, 0.1545351, 0.2048012, 0.4204079, 0.6509631", \
            "0.08667117, 0.09331353, 0.09960043, 0.1199256, 0.1374595, 0.1903881, 0.2359124, 0.4299365, 0.6511466", \
            "0.146643, 0.1563326, 0.1656486, 0.1958181, 0.2214091, 0.2950464, 0.3539683, 0.5278634, 0.7087225", \
            "0.1969205, 0.208793, 0.2202789, 0.2578734, 0.2898537, 0.3810713, 0.4523963, 0.6530628, 0.8198541" \
          );
        }
      }
      timing () {
        related_pin : "B2";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (sifta_delay_8x9) {
          index_1 ( \
            "0.01, 0.0349964, 0.0787352, 0.122474, 0.275545, 0.428616, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00116269, 0.00182537, 0.00424465, 0.00666394, 0.0154961, 0.0243283, 0.0565722, 0.0888161" \
          );
          values ( \
            "0.07503366, 0.08557048, 0.09597606, 0.1334067, 0.1704452, 0.3047147, 0.4385552, 0.9265026, 1.41422", \
            "0.08322458, 0.09386872, 0.1043819, 0.1421522, 0.1794441, 0.3141843, 0.4482276, 0.9364314, 1.424224", \
            "0.1004953, 0.1110749, 0.1215512, 0.159318, 0.1966782, 0.3317425, 0.4660019, 0.9545433, 1.442463", \
            "0.1188286, 0.1293111, 0.1397158, 0.1773231, 0.2146174, 0.3496856, 0.484038, 0.972796, 1.460813", \
            "0.1789084, 0.1918738, 0.2039011, 0.2425877, 0.2794969, 0.4139726, 0.5481876, 1.037091, 1.525286", \
            "0.2259713, 0.2421244, 0.2570861, 0.3047931, 0.345469, 0.4794358, 0.6132934, 1.101848, 1.590034", \
            "0.3510292, 0.3751575, 0.3975906, 0.4692594, 0.5301488, 0.7056193, 0.8446523, 1.330835, 1.818243", \
            "0.4512417, 0.4807862, 0.508388, 0.5972546, 0.673192, 0.8922493, 1.063625, 1.562133, 2.048257" \
          );
        }
        cell_fall (sifta_delay_8x9) {
          index_1 ( \
            "0.01, 0.0349964, 0.0787352, 0.122474, 0.275545, 0.428616, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00116269, 0.00182537, 0.00424465, 0.00666394, 0.0154961, 0.0243283, 0.0565722, 0.0888161" \
          );
          values ( \
            "0.02179945, 0.02566431, 0.0293904, 0.04263812, 0.05571241, 0.1031678, 0.1505309, 0.3233206, 0.4960505", \
            "0.02901108, 0.03316596, 0.03704552, 0.05059678, 0.06381063, 0.1114619, 0.1588917, 0.3317531, 0.5045036", \
            "0.03730852, 0.04283212, 0.04773469, 0.06313737, 0.07670776, 0.1246631, 0.1722061, 0.3451995, 0.5179896", \
            "0.04268212, 0.04953821, 0.05551291, 0.07350177, 0.08872262, 0.1376566, 0.1853326, 0.3584841, 0.5313238", \
            "0.05118268, 0.06192617, 0.07120507, 0.09824478, 0.1195997, 0.1799568, 0.230649, 0.4046115, 0.5776993", \
            "0.05233624, 0.0662448, 0.07821182, 0.1128824, 0.1399586, 0.213335, 0.2710287, 0.4503334, 0.6237946", \
            "0.0351702, 0.05760885, 0.07690839, 0.1323231, 0.1752062, 0.2885622, 0.3722252, 0.5977264, 0.7830198", \
            "0.004675148, 0.0335483, 0.05837349, 0.1298176, 0.1850493, 0.3305156, 0.4369016, 0.7128394, 0.9243472" \
          );
        }
        rise_transition (sifta_delay_8x9) {
          index_1 ( \
            "0.01, 0.0349964, 0.0787352, 0.122474, 0.275545, 0.428616, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00116269, 0.00182537, 0.00424465, 0.00666394, 0.0154961, 0.0243283, 0.0565722, 0.0888161" \
          );
          values ( \
            "0.065464, 0.0796003, 0.09364954, 0.1445478, 0.1951729, 0.3793086, 0.5630884, 1.23328, 1.903122", \
            "0.0654301, 0.07958262, 0.09363368, 0.1445357, 0.195172, 0.3793101, 0.5630899, 1.233283, 1.903124", \
            "0.0649914, 0.07934692, 0.09351292, 0.1445258, 0.1951628, 0.3793093, 0.5630911, 1.233284, 1.903125", \
            "0.06773074, 0.08080799, 0.09411866, 0.1443804, 0.1951495, 0.3793003, 0.5630898, 1.233284, 1.903125", \
            "0.0911384, 0.1038061, 0.11461, 0.1563153, 0.2011478, 0.3792647, 0.5630833, 1.233282, 1.903125", \
            "0.1120282, 0.1269628, 0.14052, 0.1823885, 0.2219675, 0.3846928, 0.5630204, 1.233276, 1.903123", \
            "0.1712723, 0.1929358, 0.2122396, 0.2709133, 0.3191933, 0.4621782, 0.6100096, 1.233954, 1.903119", \
            "0.2163603, 0.2436559, 0.2679816, 0.3412923, 0.4005802, 0.5672046, 0.7034633, 1.266546, 1.904733" \
          );
        }
        fall_transition (sifta_delay_8x9) {
          index_1 ( \
            "0.01, 0.0349964, 0.0787352, 0.122474, 0.275545, 0.428616, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00116269, 0.00182537, 0.00424465, 0.00666394, 0.0154961, 0.0243283, 0.0565722, 0.0888161" \
          );
          values ( \
            "0.01924424, 0.02400898, 0.02876267, 0.04607467, 0.06337398, 0.1265389, 0.18971, 0.4203334, 0.6509581", \
            "0.02028781, 0.02462921, 0.02911118, 0.04608491, 0.06337491, 0.1265396, 0.1897112, 0.4203354, 0.6509627", \
            "0.02659823, 0.03034732, 0.03408008, 0.04881979, 0.06482063, 0.1265435, 0.1897123, 0.4203362, 0.6509635", \
            "0.03315649, 0.03694065, 0.0407434, 0.05470034, 0.0691112, 0.1278033, 0.1897547, 0.4203372, 0.6509632", \
            "0.05424067, 0.05868193, 0.06301848, 0.07805717, 0.09238097, 0.1435367, 0.1988861, 0.420646, 0.6509644", \
            "0.07280745, 0.07789915, 0.08287535, 0.09978236, 0.1152933, 0.1675353, 0.2183602, 0.4267902, 0.6515413", \
            "0.1284342, 0.1349761, 0.1416019, 0.1643602, 0.1847051, 0.2474456, 0.3021785, 0.4883691, 0.6869619", \
            "0.1764641, 0.1839466, 0.1917319, 0.2190743, 0.2436295, 0.3176623, 0.3793589, 0.5738757, 0.7584388" \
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
        cell_rise (sifta_delay_7x8) {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.275545, 0.428616, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00289409, 0.00982279, 0.0167515, 0.0568563, 0.096961, 0.329094, 0.561228" \
          );
          values ( \
            "0.0551891, 0.06222911, 0.0779705, 0.09189075, 0.1674918, 0.2417317, 0.669299, 1.096442", \
            "0.06445752, 0.07149707, 0.0872096, 0.1010928, 0.1766743, 0.2509424, 0.6785536, 1.105702", \
            "0.09585927, 0.103098, 0.1187887, 0.1325567, 0.2079871, 0.2823674, 0.710303, 1.137529", \
            "0.1293994, 0.1382239, 0.1554601, 0.1696688, 0.2452265, 0.3194969, 0.7475441, 1.174898", \
            "0.1498404, 0.1601354, 0.1791343, 0.1938919, 0.26958, 0.3439146, 0.7718696, 1.199227", \
            "0.1835656, 0.1974237, 0.2223149, 0.2396962, 0.3172091, 0.3911073, 0.8189286, 1.246138", \
            "0.1919806, 0.2080603, 0.2375132, 0.2577008, 0.3386973, 0.4123336, 0.8394468, 1.266815" \
          );
        }
        cell_fall (sifta_delay_7x8) {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.275545, 0.428616, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00289409, 0.00982279, 0.0167515, 0.0568563, 0.096961, 0.329094, 0.561228" \
          );
          values ( \
            "0.09104407, 0.09827595, 0.1119345, 0.121873, 0.1632006, 0.1977243, 0.3854423, 0.5718719", \
            "0.1016513, 0.1088719, 0.1225089, 0.1324467, 0.1737802, 0.2083008, 0.3960209, 0.5824508", \
            "0.1416257, 0.148828, 0.162407, 0.1723097, 0.21365, 0.2482039, 0.4359586, 0.622396", \
            "0.2101605, 0.217946, 0.2322512, 0.2424014, 0.2840946, 0.3187401, 0.5065798, 0.6930024", \
            "0.2661403, 0.275056, 0.2914074, 0.3027575, 0.3467878, 0.381989, 0.5698451, 0.7562653", \
            "0.4149835, 0.4264772, 0.4479767, 0.4628298, 0.5156681, 0.5535915, 0.7434612, 0.9297395", \
            "0.5317145, 0.5447934, 0.569692, 0.5870558, 0.647868, 0.6888364, 0.8808302, 1.067001" \
          );
        }
        rise_transition (sifta_delay_7x8) {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.275545, 0.428616, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00289409, 0.00982279, 0.0167515, 0.0568563, 0.096961, 0.329094, 0.561228" \
          );
          values ( \
            "0.01290383, 0.01898984, 0.03591671, 0.05323578, 0.1572647, 0.262367, 0.8710546, 1.47973", \
            "0.01290415, 0.0189927, 0.03592345, 0.05324513, 0.1572652, 0.2623708, 0.871055, 1.479731", \
            "0.0143837, 0.02014177, 0.03651885, 0.05357026, 0.1572837, 0.2623725, 0.8710649, 1.479735", \
            "0.01966822, 0.02520144, 0.04024714, 0.05628607, 0.157895, 0.2625836, 0.8710686, 1.479749", \
            "0.02403434, 0.02993116, 0.04414935, 0.05921814, 0.1587607, 0.2630586, 0.871068, 1.479744", \
            "0.03539987, 0.0430273, 0.05761887, 0.0707038, 0.1622224, 0.2646007, 0.8717654, 1.480068", \
            "0.04402026, 0.05306113, 0.06946389, 0.08233827, 0.1670363, 0.2666372, 0.8724018, 1.480543" \
          );
        }
        fall_transition (sifta_delay_7x8) {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.275545, 0.428616, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00289409, 0.00982279, 0.0167515, 0.0568563, 0.096961, 0.329094, 0.561228" \
          );
          values ( \
            "0.01697699, 0.02113832, 0.0295673, 0.03676537, 0.07571039, 0.1150808, 0.3553721, 0.600148", \
            "0.01697562, 0.02113903, 0.02957124, 0.03677156, 0.07571535, 0.1150932, 0.3553735, 0.6001491", \
            "0.01698021, 0.02115746, 0.02964051, 0.03685975, 0.07576268, 0.1151096, 0.3554034, 0.600177", \
            "0.02000307, 0.02404649, 0.0319417, 0.03866636, 0.07645014, 0.1154639, 0.3554121, 0.6001686", \
            "0.02482926, 0.02932737, 0.03773623, 0.04429135, 0.08011206, 0.1177785, 0.3556058, 0.6002342", \
            "0.03828719, 0.04372977, 0.0542664, 0.06166715, 0.09481259, 0.1290941, 0.3587627, 0.6013863", \
            "0.04884205, 0.05476997, 0.06685351, 0.07534796, 0.1090868, 0.140886, 0.3622538, 0.6032629" \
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
      capacitance : 0.002056368;
      rise_capacitance : 0.002056397;
      fall_capacitance : 0.002056339;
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
        cell_rise (sifta_delay_8x9) {
          index_1 ( \
            "0.01, 0.0349964, 0.0787352, 0.122474, 0.275545, 0.428616, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00134091, 0.00218181, 0.00585121, 0.00952061, 0.0255325, 0.0415444, 0.111414, 0.181284" \
          );
          values ( \
            "0.01722693, 0.02431932, 0.03106462, 0.05908233, 0.08643286, 0.2046688, 0.3225993, 0.8368534, 1.351027", \
            "0.02840603, 0.0350883, 0.0415948, 0.06956378, 0.09711123, 0.2158285, 0.333934, 0.8483859, 1.362613", \
            "0.0428278, 0.05330387, 0.06141646, 0.08934771, 0.1167709, 0.235631, 0.3538993, 0.8686233, 1.382918", \
            "0.05410234, 0.06757325, 0.07791918, 0.10971, 0.1369589, 0.255676, 0.3739927, 0.8888854, 1.40325", \
            "0.08426125, 0.1056428, 0.122102, 0.1718761, 0.2070634, 0.3268293, 0.4449789, 0.9599815, 1.474482", \
            "0.1086837, 0.1356818, 0.1567423, 0.2207711, 0.265775, 0.3987267, 0.5165743, 1.03132, 1.54584", \
            "0.1806711, 0.2201723, 0.2519162, 0.3517949, 0.4231008, 0.6274088, 0.7679362, 1.282234, 1.796358", \
            "0.2447993, 0.2924768, 0.3312761, 0.4559629, 0.5468137, 0.8091511, 0.9883021, 1.534377, 2.047781" \
          );
        }
        cell_fall (sifta_delay_8x9) {
          index_1 ( \
            "0.01, 0.0349964, 0.0787352, 0.122474, 0.275545, 0.428616, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00134091, 0.00218181, 0.00585121, 0.00952061, 0.0255325, 0.0415444, 0.111414, 0.181284" \
          );
          values ( \
            "0.01026685, 0.01335819, 0.01625906, 0.02833305, 0.0401971, 0.09169762, 0.1431342, 0.3675139, 0.5918786", \
            "0.01591386, 0.02097072, 0.02488471, 0.03758744, 0.04952615, 0.101136, 0.1526009, 0.3770018, 0.6013741", \
            "0.01991714, 0.02780373, 0.03392612, 0.05269848, 0.06614217, 0.1177408, 0.1692202, 0.3936469, 0.6180143", \
            "0.02149411, 0.03157644, 0.03939281, 0.06334108, 0.08042142, 0.1344574, 0.1859045, 0.4103115, 0.6346796", \
            "0.01998639, 0.03586962, 0.04816777, 0.08573759, 0.1124004, 0.1900376, 0.2447821, 0.4688062, 0.693097", \
            "0.01378897, 0.03409413, 0.04983194, 0.09792216, 0.1319966, 0.2307504, 0.2993928, 0.5275732, 0.7516785", \
            "-0.02057641, 0.0108538, 0.03537275, 0.1107477, 0.1643071, 0.3188958, 0.4254005, 0.7318685, 0.9579632", \
            "-0.06286153, -0.02346344, 0.007482546, 0.1032703, 0.1716373, 0.3693308, 0.5052328, 0.8938604, 1.162939" \
          );
        }
        rise_transition (sifta_delay_8x9) {
          index_1 ( \
            "0.01, 0.0349964, 0.0787352, 0.122474, 0.275545, 0.428616, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00134091, 0.00218181, 0.00585121, 0.00952061, 0.0255325, 0.0415444, 0.111414, 0.181284" \
          );
          values ( \
            "0.01128904, 0.02012301, 0.02895111, 0.06745023, 0.1059403, 0.2738819, 0.4418194, 1.174629, 1.907445", \
            "0.01367109, 0.02082715, 0.02896182, 0.06745004, 0.1059403, 0.2738819, 0.4418204, 1.174632, 1.907446", \
            "0.0220904, 0.02922608, 0.03510639, 0.0682031, 0.1059405, 0.273882, 0.4418202, 1.174632, 1.907448", \
            "0.02871758, 0.03751962, 0.04458814, 0.07303441, 0.1074003, 0.2738822, 0.441821, 1.174633, 1.907448", \
            "0.04721293, 0.06092047, 0.07127576, 0.1035314, 0.1297746, 0.275875, 0.4418215, 1.174634, 1.907449", \
            "0.0615464, 0.07950798, 0.09297505, 0.1331778, 0.1625451, 0.2904038, 0.4444617, 1.174633, 1.907449", \
            "0.1006884, 0.1284165, 0.1502573, 0.2153538, 0.2598587, 0.3913598, 0.5111318, 1.175772, 1.90745", \
            "0.1340685, 0.1675111, 0.1948345, 0.2794247, 0.3376792, 0.5017408, 0.6197422, 1.209852, 1.908217" \
          );
        }
        fall_transition (sifta_delay_8x9) {
          index_1 ( \
            "0.01, 0.0349964, 0.0787352, 0.122474, 0.275545, 0.428616, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00134091, 0.00218181, 0.00585121, 0.00952061, 0.0255325, 0.0415444, 0.111414, 0.181284" \
          );
          values ( \
            "0.004490202, 0.008020233, 0.0115719, 0.02707197, 0.04257295, 0.110209, 0.177845, 0.4729817, 0.7681199", \
            "0.008819321, 0.01211389, 0.01468578, 0.02767141, 0.04257332, 0.1102097, 0.1778459, 0.4729842, 0.768122", \
            "0.01493408, 0.01976915, 0.02356535, 0.0357911, 0.04744806, 0.1102107, 0.1778455, 0.4729848, 0.768124", \
            "0.02009397, 0.02621656, 0.03093676, 0.04584387, 0.05703749, 0.1126959, 0.1778473, 0.4729846, 0.7681237", \
            "0.03495868, 0.04459281, 0.05188049, 0.07409929, 0.09023283, 0.1406354, 0.1930219, 0.472988, 0.7681279", \
            "0.04759396, 0.05990937, 0.06921792, 0.09730822, 0.1173868, 0.1780321, 0.2243437, 0.4772429, 0.7681296", \
            "0.0853051, 0.1043779, 0.1189533, 0.1627598, 0.1935988, 0.2838954, 0.3482439, 0.560172, 0.8033405", \
            "0.1186155, 0.1425437, 0.1610491, 0.2170195, 0.2563146, 0.3701604, 0.4500909, 0.6903067, 0.8968654" \
          );
        }
      }
    }
  }
}
