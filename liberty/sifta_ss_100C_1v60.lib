/* Sample committed from build/lib/sifta_ss_100C_1v60.lib as written by 'make lib' (python -m sifta characterize configs/sky130_ss.toml) on 2026-12-20; signoff's rebuilt check compares it with each CI build. */
/* sifta_ss_100C_1v60: written by python -m sifta from configuration sky130_ss.toml; tables from SIFTA's own ngspice runs */
library (sifta_ss_100C_1v60) {
  technology (cmos);
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  default_max_transition : 1.5;
  default_operating_conditions : "ss_100C_1v60";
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
  nom_voltage : 1.6;
  nom_temperature : 100;
  capacitive_load_unit (1, pf);
  voltage_map (VPWR, 1.6);
  voltage_map (VSS, 0);
  voltage_map (KAPWR, 1.6);
  voltage_map (LOWLVPWR, 1.6);
  voltage_map (VGND, 0);
  voltage_map (VNB, 0);
  voltage_map (VPB, 1.6);
  voltage_map (VPWRIN, 1.6);
  operating_conditions ("ss_100C_1v60") {
    voltage : 1.6;
    process : 1;
    temperature : 100;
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
      capacitance : 0.001979778;
      rise_capacitance : 0.001970507;
      fall_capacitance : 0.001989049;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("A2") {
      direction : input;
      capacitance : 0.001932653;
      rise_capacitance : 0.001940279;
      fall_capacitance : 0.001925028;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("B1") {
      direction : input;
      capacitance : 0.002005064;
      rise_capacitance : 0.002005073;
      fall_capacitance : 0.002005054;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("B2") {
      direction : input;
      capacitance : 0.001957918;
      rise_capacitance : 0.001974536;
      fall_capacitance : 0.0019413;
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
            "0.1108387, 0.1417633, 0.2503856, 0.3846693, 0.6401824, 1.127594, 2.05835", \
            "0.1204284, 0.1518509, 0.2617021, 0.3966201, 0.6526257, 1.14036, 2.071297", \
            "0.1336438, 0.165029, 0.2753759, 0.4107948, 0.6672516, 1.15532, 2.086476", \
            "0.1584389, 0.1895058, 0.2997649, 0.4355774, 0.6925969, 1.18116, 2.112665", \
            "0.2027703, 0.2335871, 0.3431993, 0.4789803, 0.7364059, 1.225567, 2.157588", \
            "0.2723375, 0.3093868, 0.4231753, 0.5586178, 0.8160122, 1.305626, 2.238288", \
            "0.3762709, 0.4245475, 0.5640385, 0.7074925, 0.9648716, 1.454632, 2.387867", \
            "0.4441317, 0.5015671, 0.6611003, 0.8200698, 1.082623, 1.572563, 2.506027", \
            "0.5238853, 0.5936114, 0.7805793, 0.9596651, 1.243186, 1.73399, 2.667776" \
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
            "0.05141444, 0.06470487, 0.1100004, 0.1649971, 0.2688199, 0.4660385, 0.8418724", \
            "0.06033047, 0.07373129, 0.1192166, 0.1742903, 0.2781673, 0.4754175, 0.8512649", \
            "0.07171771, 0.08519962, 0.1308491, 0.1860321, 0.2899834, 0.4872828, 0.8631627", \
            "0.09382351, 0.1073056, 0.15292, 0.2081969, 0.3122595, 0.5096371, 0.8855654", \
            "0.1257022, 0.1440039, 0.194912, 0.2500617, 0.3541635, 0.551602, 0.9275905", \
            "0.1663549, 0.1916362, 0.2618373, 0.3281401, 0.4331287, 0.6304441, 1.006381", \
            "0.2147937, 0.2501823, 0.3483878, 0.4404758, 0.5758782, 0.7788421, 1.154306", \
            "0.2404367, 0.2824711, 0.3991221, 0.5082142, 0.6678631, 0.8965804, 1.271603", \
            "0.2652047, 0.315235, 0.4541399, 0.5837348, 0.772662, 1.041441, 1.432588" \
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
            "0.07332858, 0.1132052, 0.2574966, 0.4377553, 0.7816535, 1.438204, 2.692151", \
            "0.07334323, 0.1132012, 0.2574998, 0.4377567, 0.7816541, 1.438203, 2.692151", \
            "0.07335411, 0.113207, 0.2575021, 0.4377589, 0.7816543, 1.438204, 2.692151", \
            "0.07345411, 0.1132303, 0.2574967, 0.4377614, 0.7816568, 1.438204, 2.692152", \
            "0.0781531, 0.1155018, 0.257515, 0.4377556, 0.7816595, 1.438206, 2.692153", \
            "0.09788618, 0.1337602, 0.2641994, 0.4381833, 0.7816532, 1.438208, 2.692154", \
            "0.1346921, 0.1750518, 0.3017, 0.4599926, 0.7854337, 1.438201, 2.692156", \
            "0.1643786, 0.207598, 0.3402084, 0.4906089, 0.8011185, 1.438317, 2.692148", \
            "0.2044567, 0.2518196, 0.3915983, 0.5444433, 0.8357114, 1.448904, 2.692148" \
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
            "0.03766945, 0.0539761, 0.1121095, 0.1845056, 0.3225567, 0.5859972, 1.088912", \
            "0.03765744, 0.05396546, 0.1121064, 0.1845045, 0.3225558, 0.5859953, 1.08891", \
            "0.03743563, 0.05383152, 0.1120984, 0.1845024, 0.3225548, 0.5859951, 1.088909", \
            "0.04312816, 0.05731557, 0.1122011, 0.1844956, 0.3225534, 0.5859942, 1.088909", \
            "0.05839899, 0.07463545, 0.1225268, 0.1875913, 0.3225477, 0.585991, 1.088909", \
            "0.0833705, 0.1044164, 0.1601025, 0.2158787, 0.3336114, 0.5859935, 1.088905", \
            "0.1234018, 0.1521342, 0.2248594, 0.2914986, 0.3957681, 0.6129762, 1.089177", \
            "0.1512795, 0.1853646, 0.2700743, 0.3457638, 0.4594481, 0.6578752, 1.102701", \
            "0.1860227, 0.2267888, 0.3265124, 0.4136015, 0.5414251, 0.7378537, 1.145225" \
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
            "0.1334319, 0.1637999, 0.2719876, 0.4062429, 0.6618174, 1.149319, 2.080159", \
            "0.1443195, 0.1749628, 0.2836368, 0.4181335, 0.6738917, 1.161515, 2.092417", \
            "0.1584808, 0.1891945, 0.2981984, 0.4329015, 0.6888439, 1.176602, 2.107594", \
            "0.1839852, 0.2146697, 0.323768, 0.4587073, 0.7148897, 1.20285, 2.133986", \
            "0.2287962, 0.2593915, 0.3683806, 0.5033661, 0.7597881, 1.248009, 2.179359", \
            "0.3044849, 0.3387212, 0.4492129, 0.5841909, 0.840695, 1.329191, 2.260832", \
            "0.4191997, 0.4623826, 0.5939807, 0.733944, 0.9907592, 1.479524, 2.411546", \
            "0.4957845, 0.5460254, 0.6949071, 0.8488603, 1.108993, 1.598101, 2.530363", \
            "0.5871921, 0.6471892, 0.8194189, 0.9919744, 1.270176, 1.760099, 2.692796" \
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
            "0.0562655, 0.06954382, 0.1148213, 0.1698117, 0.2736304, 0.4708461, 0.8466783", \
            "0.06568928, 0.07903729, 0.1244401, 0.1794785, 0.2833297, 0.4805625, 0.856413", \
            "0.07598276, 0.08940247, 0.1349334, 0.1900564, 0.2939651, 0.4912368, 0.8671013", \
            "0.09476017, 0.1084797, 0.1541291, 0.2093757, 0.3134018, 0.5107555, 0.8866722", \
            "0.1237613, 0.1400421, 0.18977, 0.2452947, 0.3495576, 0.547087, 0.9231217", \
            "0.1650437, 0.1860685, 0.2471681, 0.310317, 0.4168579, 0.6148368, 0.9911536", \
            "0.2178796, 0.2473556, 0.3298667, 0.4095886, 0.5353139, 0.7408693, 1.118039", \
            "0.2473344, 0.2827732, 0.3811603, 0.4740767, 0.6155141, 0.8382234, 1.21792", \
            "0.2771808, 0.3200474, 0.4384571, 0.5487214, 0.7118166, 0.9586985, 1.35398" \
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
            "0.0910063, 0.1313293, 0.2763742, 0.457081, 0.801452, 1.458483, 2.712907", \
            "0.09101553, 0.1313325, 0.2763778, 0.4570824, 0.8014532, 1.458485, 2.712912", \
            "0.09100244, 0.1313154, 0.2763804, 0.4570853, 0.8014544, 1.458486, 2.712913", \
            "0.09102694, 0.1313287, 0.2763636, 0.4570887, 0.8014569, 1.458487, 2.712913", \
            "0.0933771, 0.1321387, 0.2763728, 0.4570723, 0.8014602, 1.45849, 2.712915", \
            "0.1109719, 0.1466664, 0.2810965, 0.4571981, 0.801444, 1.458491, 2.712916", \
            "0.1473009, 0.1871391, 0.3144335, 0.4761464, 0.8043316, 1.458475, 2.712917", \
            "0.176555, 0.2190106, 0.3516518, 0.504619, 0.8186677, 1.458511, 2.7129", \
            "0.2164215, 0.2624993, 0.4022021, 0.5558067, 0.8514541, 1.467991, 2.712903" \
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
            "0.03766762, 0.05397504, 0.1121091, 0.1845057, 0.3225566, 0.5859974, 1.088912", \
            "0.03765719, 0.05396522, 0.1121065, 0.1845046, 0.3225555, 0.5859928, 1.088908", \
            "0.03753175, 0.05389474, 0.1120987, 0.1845022, 0.322555, 0.5859949, 1.088907", \
            "0.04074979, 0.05599599, 0.1123075, 0.1844947, 0.3225522, 0.5859922, 1.088908", \
            "0.05073644, 0.06632293, 0.1186105, 0.18692, 0.3225522, 0.5859913, 1.088908", \
            "0.06970113, 0.08736543, 0.141883, 0.204215, 0.3305044, 0.5863395, 1.088905", \
            "0.1031237, 0.125126, 0.1877044, 0.2535115, 0.3696162, 0.6050541, 1.090142", \
            "0.1275749, 0.152895, 0.2223947, 0.2921395, 0.4111687, 0.6334036, 1.100856", \
            "0.1590157, 0.1886242, 0.2674468, 0.3431801, 0.46733, 0.6853552, 1.128618" \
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
            "0.08510639, 0.09601814, 0.1163418, 0.1542111, 0.2252615, 0.359637, 0.6152049, 1.102646, 2.033418", \
            "0.0919243, 0.1030177, 0.1237288, 0.1622695, 0.2341515, 0.3692911, 0.6254366, 1.113257, 2.044243", \
            "0.1030076, 0.1140269, 0.1347108, 0.1733861, 0.2456816, 0.3814113, 0.6380952, 1.126303, 2.057539", \
            "0.1266559, 0.1374609, 0.157872, 0.1963178, 0.2686394, 0.4048038, 0.6621358, 1.15092, 2.082559", \
            "0.1731237, 0.1846168, 0.2044331, 0.2422701, 0.3140722, 0.4500898, 0.7078253, 1.197269, 2.129491", \
            "0.2423133, 0.2583411, 0.2857476, 0.3304381, 0.402469, 0.5375997, 0.7949576, 1.284717, 2.217564", \
            "0.3038237, 0.3239982, 0.3584572, 0.4144069, 0.500839, 0.6369928, 0.8935249, 1.382954, 2.316006", \
            "0.3813505, 0.4067706, 0.4502056, 0.5206489, 0.6289592, 0.7886969, 1.04487, 1.53334, 2.466101", \
            "0.4796314, 0.5115045, 0.5660623, 0.6547928, 0.7911422, 0.9911083, 1.27671, 1.763478, 2.695163" \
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
            "0.02878216, 0.03323332, 0.041382, 0.05649223, 0.08492827, 0.138911, 0.2418275, 0.4383346, 0.8137155", \
            "0.03719235, 0.04182913, 0.0503196, 0.06583841, 0.09461506, 0.1488504, 0.2519278, 0.4485247, 0.8239484", \
            "0.04770213, 0.05295226, 0.06155005, 0.07723326, 0.1062551, 0.1606905, 0.2639148, 0.460605, 0.8360849", \
            "0.06136866, 0.0686729, 0.08055519, 0.09888315, 0.1281565, 0.1828102, 0.2862172, 0.4830394, 0.858602", \
            "0.07790568, 0.08814594, 0.1048064, 0.1304468, 0.1681668, 0.2244931, 0.3280296, 0.5249834, 0.9006465", \
            "0.09606202, 0.1105594, 0.1340914, 0.1702226, 0.2231281, 0.2982756, 0.4068052, 0.6036997, 0.9793861", \
            "0.1071776, 0.1255504, 0.1553291, 0.2009423, 0.2675277, 0.3616215, 0.4927931, 0.6917662, 1.067266", \
            "0.1147571, 0.1380739, 0.1758491, 0.2336187, 0.317713, 0.4360421, 0.5997447, 0.8262241, 1.201116", \
            "0.1147248, 0.1442452, 0.1921189, 0.265382, 0.371893, 0.5212524, 0.7267099, 1.008104, 1.405244" \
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
            "0.07328664, 0.08703813, 0.1131883, 0.1628988, 0.2574912, 0.4377526, 0.7816513, 1.438204, 2.692152", \
            "0.0732405, 0.08701079, 0.1131709, 0.1628988, 0.2574952, 0.4377531, 0.7816518, 1.438201, 2.692149", \
            "0.07306743, 0.08691138, 0.1131412, 0.162886, 0.2574978, 0.4377536, 0.7816524, 1.438202, 2.692149", \
            "0.07343698, 0.0866244, 0.1126754, 0.1628182, 0.2574884, 0.4377589, 0.7816531, 1.438202, 2.69215", \
            "0.0874376, 0.09833788, 0.1202797, 0.1651078, 0.2572552, 0.4377523, 0.7816573, 1.438203, 2.69215", \
            "0.1190143, 0.1324668, 0.1554408, 0.1920792, 0.270349, 0.4384548, 0.7816524, 1.438207, 2.692151", \
            "0.149475, 0.16528, 0.1918464, 0.2349201, 0.304416, 0.4546917, 0.7815912, 1.438201, 2.692154", \
            "0.1906008, 0.2099089, 0.241929, 0.2927138, 0.3712921, 0.503065, 0.7985815, 1.438201, 2.692148", \
            "0.2438812, 0.2682388, 0.3081791, 0.3703505, 0.4638211, 0.6039964, 0.8616131, 1.449324, 2.692148" \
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
            "0.03258548, 0.03807298, 0.04849525, 0.06827634, 0.1059337, 0.1778777, 0.3154117, 0.5782639, 1.08055", \
            "0.03265836, 0.03804549, 0.04848983, 0.06827612, 0.1059348, 0.1778785, 0.3154133, 0.5782677, 1.080554", \
            "0.03702302, 0.04121804, 0.05003521, 0.06845294, 0.1059372, 0.1778796, 0.3154138, 0.5782687, 1.080554", \
            "0.04977656, 0.05377297, 0.06037873, 0.07521759, 0.1080184, 0.1778808, 0.3154154, 0.5782696, 1.080555", \
            "0.07044451, 0.074927, 0.08324207, 0.0981807, 0.1247389, 0.184552, 0.3154286, 0.5782706, 1.080555", \
            "0.1045548, 0.1100492, 0.1201609, 0.1380375, 0.1684676, 0.2197625, 0.3310672, 0.578539, 1.080558", \
            "0.1376487, 0.1442148, 0.1562382, 0.1772437, 0.2123487, 0.2695133, 0.3684632, 0.5923743, 1.080558", \
            "0.1820128, 0.1900551, 0.2047394, 0.2301328, 0.2718166, 0.3380382, 0.4428529, 0.6392106, 1.08909", \
            "0.2412025, 0.2512688, 0.2695657, 0.3009851, 0.3517412, 0.4305436, 0.5516668, 0.7424962, 1.142229" \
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
            "0.1082005, 0.1187608, 0.1386637, 0.1761555, 0.2469668, 0.3812643, 0.6368669, 1.124384, 2.055234", \
            "0.1163801, 0.1270844, 0.1472226, 0.1850461, 0.2562343, 0.3908778, 0.6467413, 1.134431, 2.065373", \
            "0.1282886, 0.1390216, 0.1592303, 0.1972243, 0.2686713, 0.4036064, 0.6597298, 1.147607, 2.07867", \
            "0.1523887, 0.1630824, 0.1832538, 0.2212361, 0.2927985, 0.4280302, 0.6844787, 1.172636, 2.103894", \
            "0.1996076, 0.2101435, 0.2301427, 0.2679225, 0.339328, 0.474552, 0.7312628, 1.219743, 2.151279", \
            "0.2802862, 0.2937928, 0.3175352, 0.3575734, 0.4283648, 0.5631497, 0.8196657, 1.308313, 2.240132", \
            "0.3523094, 0.3692333, 0.3989221, 0.4487941, 0.5286129, 0.6629965, 0.9190048, 1.407407, 2.339295", \
            "0.4432205, 0.4644797, 0.5018115, 0.564415, 0.6641181, 0.8157791, 1.070915, 1.558635, 2.49022", \
            "0.5580494, 0.5847958, 0.6317256, 0.7105068, 0.8358352, 1.025321, 1.303076, 1.789454, 2.720161" \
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
            "0.03412358, 0.0384427, 0.04645375, 0.06146377, 0.08982723, 0.1437662, 0.2466587, 0.4431527, 0.8185266", \
            "0.04311125, 0.0476611, 0.05599632, 0.07133017, 0.09996423, 0.1541048, 0.2571246, 0.4536906, 0.8291033", \
            "0.05271531, 0.05757317, 0.06606628, 0.08161643, 0.1104771, 0.1647918, 0.2679365, 0.4645797, 0.8400353", \
            "0.06665765, 0.07258538, 0.08281676, 0.1000917, 0.1294363, 0.1840456, 0.2874013, 0.484184, 0.859723", \
            "0.08590454, 0.09383312, 0.1070864, 0.1285249, 0.1630013, 0.219639, 0.3234182, 0.5204806, 0.8961914", \
            "0.1092034, 0.1206409, 0.1394361, 0.1687925, 0.2131949, 0.2812387, 0.3903329, 0.5880482, 0.9641552", \
            "0.1251588, 0.1400752, 0.1643987, 0.2019156, 0.2572884, 0.3381283, 0.4611658, 0.6629327, 1.039619", \
            "0.1385755, 0.1582295, 0.1900918, 0.2387456, 0.3094705, 0.4095953, 0.553741, 0.7751622, 1.153822", \
            "0.1450418, 0.1710432, 0.2130033, 0.276653, 0.3681707, 0.4954482, 0.6716311, 0.9267386, 1.326346" \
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
            "0.09099222, 0.1049188, 0.1313257, 0.1813767, 0.2763742, 0.4570811, 0.801452, 1.458483, 2.712907", \
            "0.09098432, 0.1049114, 0.1313244, 0.1813788, 0.2763777, 0.4570826, 0.8014533, 1.458485, 2.712912", \
            "0.09092501, 0.104873, 0.1312967, 0.1813778, 0.2763803, 0.4570852, 0.8014543, 1.458486, 2.712913", \
            "0.09041518, 0.1045716, 0.1311795, 0.1813419, 0.2763626, 0.4570888, 0.801457, 1.458487, 2.712914", \
            "0.09823411, 0.1104917, 0.1344399, 0.1818165, 0.2762959, 0.4570724, 0.8014601, 1.45849, 2.712915", \
            "0.1293466, 0.1420574, 0.1628336, 0.2026321, 0.2851556, 0.4571509, 0.801444, 1.458491, 2.712916", \
            "0.1605661, 0.175358, 0.2007377, 0.2425294, 0.3147802, 0.4702726, 0.8013606, 1.458475, 2.712918", \
            "0.2035907, 0.2214429, 0.2517084, 0.3008743, 0.3783978, 0.5143982, 0.8155539, 1.458476, 2.7129", \
            "0.260436, 0.2826474, 0.3199359, 0.3796147, 0.4712747, 0.6104318, 0.8747047, 1.467948, 2.712902" \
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
            "0.03258311, 0.03807026, 0.04849353, 0.06827546, 0.1059332, 0.1778775, 0.3154113, 0.5782637, 1.08055", \
            "0.03261825, 0.03808324, 0.04849599, 0.06827562, 0.1059346, 0.1778783, 0.3154129, 0.5782675, 1.080553", \
            "0.03450746, 0.03946853, 0.04921344, 0.06835475, 0.1059373, 0.1778794, 0.3154138, 0.5782684, 1.080554", \
            "0.04202204, 0.04643985, 0.05473052, 0.07206764, 0.1073048, 0.1778863, 0.3154151, 0.5782692, 1.080554", \
            "0.0563797, 0.06095876, 0.06960158, 0.08590158, 0.1170031, 0.1823391, 0.3156214, 0.5782713, 1.080556", \
            "0.08210225, 0.08713978, 0.09654783, 0.1137815, 0.1453212, 0.2039245, 0.3260478, 0.5790608, 1.080556", \
            "0.1090401, 0.1145722, 0.1248689, 0.1435135, 0.1767087, 0.2365549, 0.3493347, 0.5889438, 1.080559", \
            "0.1474179, 0.1535737, 0.1650908, 0.18589, 0.2221502, 0.2850646, 0.3979772, 0.6185564, 1.08871", \
            "0.2015768, 0.2084828, 0.2216171, 0.2454417, 0.2864297, 0.3551916, 0.473112, 0.6859379, 1.123518" \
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
      capacitance : 0.002005024;
      rise_capacitance : 0.002005111;
      fall_capacitance : 0.002004938;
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
            "0.08317806, 0.09358523, 0.1075901, 0.1359935, 0.1981473, 0.3434928, 0.6910212, 1.526112", \
            "0.09357892, 0.1039843, 0.1179815, 0.1463616, 0.2085316, 0.3539046, 0.7014358, 1.536518", \
            "0.1306826, 0.1409906, 0.1548452, 0.1830048, 0.2450905, 0.3906755, 0.7384236, 1.573604", \
            "0.1713412, 0.1822299, 0.1964832, 0.2247873, 0.2868132, 0.4324682, 0.780419, 1.615768", \
            "0.1969738, 0.2085871, 0.223436, 0.2523705, 0.314573, 0.4601547, 0.8081563, 1.643592", \
            "0.2263395, 0.2389758, 0.2546407, 0.2843254, 0.3469525, 0.4925114, 0.8404833, 1.675964", \
            "0.2964628, 0.3123349, 0.3307729, 0.3630405, 0.4268351, 0.5725592, 0.9204618, 1.755859", \
            "0.3793642, 0.4000952, 0.4236326, 0.4614205, 0.52837, 0.6741033, 1.021883, 1.857122" \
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
            "0.1314273, 0.1415544, 0.1538991, 0.1752974, 0.2132466, 0.2880595, 0.4560051, 0.8566599", \
            "0.142921, 0.1530415, 0.1653826, 0.1867895, 0.2247555, 0.2995642, 0.4675084, 0.8681616", \
            "0.1853706, 0.1954779, 0.2077783, 0.2291216, 0.2670814, 0.3419373, 0.5098924, 0.9105232", \
            "0.2384889, 0.2485616, 0.2608078, 0.2820935, 0.320065, 0.3949906, 0.5630242, 0.9637153", \
            "0.2804791, 0.2905344, 0.3027652, 0.3240543, 0.3620687, 0.4370655, 0.6051445, 1.005863", \
            "0.3342695, 0.3451265, 0.3579873, 0.3797579, 0.4180514, 0.4931937, 0.661312, 1.062054", \
            "0.4771787, 0.490875, 0.5067366, 0.5324245, 0.5745097, 0.6522971, 0.8208199, 1.221312", \
            "0.6826033, 0.7002227, 0.7205638, 0.7528395, 0.8022665, 0.8855766, 1.056411, 1.456985" \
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
            "0.01917804, 0.02784803, 0.04164875, 0.07487025, 0.1575028, 0.3599151, 0.8480849, 2.02255", \
            "0.01917779, 0.02785104, 0.04165303, 0.0748766, 0.1575046, 0.3599165, 0.8480849, 2.02255", \
            "0.01925323, 0.02795561, 0.04177441, 0.07496927, 0.1575274, 0.359917, 0.8480872, 2.022551", \
            "0.02186235, 0.0301782, 0.04340435, 0.07575502, 0.1576878, 0.3599257, 0.8480933, 2.022558", \
            "0.02441051, 0.03258922, 0.04561909, 0.07736996, 0.1582763, 0.3599517, 0.8480937, 2.022556", \
            "0.02784815, 0.03584875, 0.0485163, 0.0795335, 0.1594316, 0.3602507, 0.848095, 2.022558", \
            "0.03772549, 0.0461178, 0.05793614, 0.08661466, 0.163144, 0.3617763, 0.8485978, 2.022559", \
            "0.05268527, 0.06279257, 0.07506265, 0.1009221, 0.1711088, 0.3645413, 0.8500319, 2.023155" \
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
            "0.02332244, 0.02906792, 0.03680359, 0.05287317, 0.08863034, 0.1749393, 0.3919965, 0.9247862", \
            "0.0233208, 0.02907046, 0.03680551, 0.05287408, 0.08863055, 0.1749438, 0.3919985, 0.9247869", \
            "0.02332109, 0.02907731, 0.03683304, 0.05293115, 0.08867364, 0.1749563, 0.3920086, 0.9248026", \
            "0.02334729, 0.02914118, 0.0369462, 0.05307567, 0.08876796, 0.1749867, 0.3920082, 0.9248123", \
            "0.02378412, 0.02952248, 0.03727772, 0.05333608, 0.08891257, 0.175039, 0.392026, 0.9248227", \
            "0.02732732, 0.03276652, 0.03994088, 0.05508214, 0.08979705, 0.1753564, 0.3920768, 0.9248188", \
            "0.03842816, 0.04467721, 0.05226982, 0.06676889, 0.09920606, 0.1808191, 0.3934713, 0.9248498", \
            "0.05553966, 0.06309049, 0.0719751, 0.08736252, 0.117545, 0.1934853, 0.3996791, 0.9265261" \
          );
        }
      }
    }
  }
}
