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
        cell_rise (sifta_delay_8x7) {
          index_1 ( \
            "0.01, 0.0349964, 0.0787352, 0.122474, 0.275545, 0.428616, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00182537, 0.00666394, 0.0154961, 0.0243283, 0.0565722, 0.0888161" \
          );
          values ( \
            "0.1108387, 0.1417633, 0.2503856, 0.445629, 0.6401824, 1.349438, 2.05835", \
            "0.1204284, 0.1518509, 0.2617021, 0.4577468, 0.6526257, 1.362272, 2.071297", \
            "0.1394923, 0.1708067, 0.2811989, 0.4780878, 0.6733816, 1.383598, 2.092822", \
            "0.1584389, 0.1895058, 0.2997649, 0.4970186, 0.6925969, 1.40327, 2.112665", \
            "0.2205651, 0.2524298, 0.3618646, 0.5590694, 0.755009, 1.466681, 2.176543", \
            "0.2723375, 0.3093868, 0.4231753, 0.6200809, 0.8160122, 1.528102, 2.238288", \
            "0.4148758, 0.4681952, 0.6187329, 0.8337249, 1.029764, 1.742237, 2.452964", \
            "0.5238853, 0.5936114, 0.7805793, 1.032132, 1.243186, 1.956754, 2.667776" \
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
            "0.05141444, 0.06470487, 0.1100004, 0.1898275, 0.2688199, 0.5556704, 0.8418724", \
            "0.06033047, 0.07373129, 0.1192166, 0.1991397, 0.2781673, 0.565055, 0.8512649", \
            "0.07679519, 0.09026084, 0.13596, 0.2160592, 0.295156, 0.5821284, 0.868368", \
            "0.09382351, 0.1073056, 0.15292, 0.2331041, 0.3122595, 0.599303, 0.8855654", \
            "0.136755, 0.1568554, 0.2127168, 0.2933131, 0.3724817, 0.6595986, 0.9459099", \
            "0.1663549, 0.1916362, 0.2618373, 0.3541568, 0.4331287, 0.7201085, 1.006381", \
            "0.2298948, 0.2690526, 0.3777131, 0.5189849, 0.6285631, 0.9331395, 1.218898", \
            "0.2652047, 0.315235, 0.4541399, 0.6339773, 0.772662, 1.143121, 1.432588" \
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
            "0.07332858, 0.1132052, 0.2574966, 0.5197495, 0.7816535, 1.737073, 2.692151", \
            "0.07334323, 0.1132012, 0.2574998, 0.5197498, 0.7816541, 1.737073, 2.692151", \
            "0.07336201, 0.1132088, 0.2574981, 0.5197528, 0.781655, 1.737074, 2.692151", \
            "0.07345411, 0.1132303, 0.2574967, 0.5197551, 0.7816568, 1.737074, 2.692152", \
            "0.08225669, 0.1185828, 0.257644, 0.5197499, 0.7816506, 1.737077, 2.692153", \
            "0.09788618, 0.1337602, 0.2641994, 0.5197743, 0.7816532, 1.737079, 2.692154", \
            "0.1510431, 0.1929871, 0.3231834, 0.5490079, 0.7928672, 1.73707, 2.692147", \
            "0.2044567, 0.2518196, 0.3915983, 0.6107703, 0.8357114, 1.740178, 2.692148" \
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
            "0.03766945, 0.0539761, 0.1121095, 0.2174255, 0.3225567, 0.7058844, 1.088912", \
            "0.03765744, 0.05396546, 0.1121064, 0.2174248, 0.3225558, 0.705882, 1.08891", \
            "0.03804555, 0.05387148, 0.1120945, 0.2174225, 0.3225543, 0.7058816, 1.088909", \
            "0.04312816, 0.05731557, 0.1122011, 0.217417, 0.3225534, 0.7058814, 1.088909", \
            "0.06451302, 0.08194028, 0.1301994, 0.2221614, 0.3228492, 0.7058764, 1.088909", \
            "0.0833705, 0.1044164, 0.1601025, 0.2424108, 0.3336114, 0.7058764, 1.088905", \
            "0.1390654, 0.1708163, 0.2502674, 0.3502047, 0.4307081, 0.7393247, 1.094359", \
            "0.1860227, 0.2267888, 0.3265124, 0.4472226, 0.5414251, 0.827764, 1.145225" \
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
            "0.1334319, 0.1637999, 0.2719876, 0.4672149, 0.6618174, 1.371189, 2.080159", \
            "0.1443195, 0.1749628, 0.2836368, 0.479168, 0.6738917, 1.383411, 2.092417", \
            "0.1645766, 0.195294, 0.3043556, 0.5002452, 0.6951384, 1.404889, 2.113978", \
            "0.1839852, 0.2146697, 0.323768, 0.5198762, 0.7148897, 1.424827, 2.133986", \
            "0.247789, 0.2783877, 0.3873351, 0.5835431, 0.7787708, 1.489151, 2.198505", \
            "0.3044849, 0.3387212, 0.4492129, 0.6454276, 0.840695, 1.551333, 2.260832", \
            "0.4626063, 0.5096759, 0.6508316, 0.8602874, 1.055946, 1.767164, 2.477023", \
            "0.5871921, 0.6471892, 0.8194189, 1.062707, 1.270176, 1.982576, 2.692796" \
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
            "0.0562655, 0.06954382, 0.1148213, 0.1946405, 0.2736304, 0.5604773, 0.8466783", \
            "0.06568928, 0.07903729, 0.1244401, 0.2043187, 0.2833297, 0.5702007, 0.856413", \
            "0.08041444, 0.0938353, 0.1394215, 0.2194415, 0.298509, 0.5854449, 0.8716735", \
            "0.09476017, 0.1084797, 0.1541291, 0.2342727, 0.3134018, 0.6004166, 0.8866722", \
            "0.1346123, 0.1519709, 0.2043619, 0.2858898, 0.365259, 0.6525978, 0.9389699", \
            "0.1650437, 0.1860685, 0.2471681, 0.3367302, 0.4168579, 0.7046407, 0.9911536", \
            "0.2350861, 0.2679246, 0.3593217, 0.4809905, 0.5807088, 0.8857328, 1.173118", \
            "0.2771808, 0.3200474, 0.4384571, 0.5916587, 0.7118166, 1.05863, 1.35398" \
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
            "0.0910063, 0.1313293, 0.2763742, 0.5392168, 0.801452, 1.757498, 2.712907", \
            "0.09101553, 0.1313325, 0.2763778, 0.5392177, 0.8014532, 1.757501, 2.712912", \
            "0.0910044, 0.1313171, 0.2763811, 0.5392207, 0.8014547, 1.757502, 2.712913", \
            "0.09102694, 0.1313287, 0.2763636, 0.5392238, 0.8014569, 1.757503, 2.712913", \
            "0.09643133, 0.1343991, 0.2764101, 0.5392087, 0.801459, 1.757506, 2.712915", \
            "0.1109719, 0.1466664, 0.2810965, 0.5392166, 0.801444, 1.757508, 2.712916", \
            "0.1633919, 0.2046866, 0.3348794, 0.5650305, 0.8110192, 1.757492, 2.712903", \
            "0.2164215, 0.2624993, 0.4022021, 0.6232946, 0.8514541, 1.760045, 2.712903" \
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
            "0.03766762, 0.05397504, 0.1121091, 0.2174257, 0.3225566, 0.7058845, 1.088912", \
            "0.03765719, 0.05396522, 0.1121065, 0.2174245, 0.3225555, 0.7058814, 1.088908", \
            "0.03794128, 0.0539555, 0.1120951, 0.2174223, 0.3225545, 0.705881, 1.088907", \
            "0.04074979, 0.05599599, 0.1123075, 0.2174172, 0.3225522, 0.7058787, 1.088908", \
            "0.05515464, 0.07119017, 0.1231544, 0.2210016, 0.323171, 0.7058764, 1.088907", \
            "0.06970113, 0.08736543, 0.141883, 0.2334345, 0.3305044, 0.7058776, 1.088905", \
            "0.1167689, 0.1406154, 0.2070032, 0.3037958, 0.3924762, 0.7295223, 1.094856", \
            "0.1590157, 0.1886242, 0.2674468, 0.3742678, 0.46733, 0.7858086, 1.128618" \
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
            "0.08510639, 0.1009138, 0.1163418, 0.171243, 0.2252615, 0.4206167, 0.6152049, 1.324496, 2.033418", \
            "0.0919243, 0.1080034, 0.1237288, 0.1795478, 0.2341515, 0.4304674, 0.6254366, 1.335186, 2.044243", \
            "0.10829, 0.1242098, 0.1398864, 0.1959151, 0.2508899, 0.4481969, 0.6436585, 1.35407, 2.063354", \
            "0.1266559, 0.1423498, 0.157872, 0.213661, 0.2686394, 0.4663475, 0.6621358, 1.373079, 2.082559", \
            "0.191036, 0.2091094, 0.2253893, 0.2799198, 0.3343844, 0.5318015, 0.7279326, 1.439954, 2.149957", \
            "0.2423133, 0.26521, 0.2857476, 0.3485191, 0.402469, 0.5990244, 0.7949576, 1.50725, 2.217564", \
            "0.3763457, 0.4121738, 0.4442777, 0.5417062, 0.6206567, 0.8396376, 1.034199, 1.745151, 2.45554", \
            "0.4796314, 0.5251605, 0.5660623, 0.6904452, 0.7911422, 1.067396, 1.27671, 1.985452, 2.695163" \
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
            "0.02878216, 0.03520681, 0.041382, 0.06329794, 0.08492827, 0.16345, 0.2418275, 0.5277983, 0.8137155", \
            "0.03719235, 0.04388998, 0.0503196, 0.07275716, 0.09461506, 0.1734474, 0.2519278, 0.5380057, 0.8239484", \
            "0.05141596, 0.05960274, 0.06656511, 0.08925319, 0.111329, 0.1904973, 0.2691085, 0.5553425, 0.841335", \
            "0.06136866, 0.07171514, 0.08055519, 0.1060253, 0.1281565, 0.207519, 0.2862172, 0.5725697, 0.858602", \
            "0.0831995, 0.0992493, 0.112958, 0.1523532, 0.1829376, 0.2675075, 0.3462974, 0.632843, 0.9189571", \
            "0.09606202, 0.1165896, 0.1340914, 0.1842842, 0.2231281, 0.3266414, 0.4068052, 0.6932676, 0.9793861", \
            "0.1144773, 0.147026, 0.1747254, 0.2538112, 0.3146623, 0.475061, 0.5929949, 0.9060517, 1.191702", \
            "0.1147248, 0.1565185, 0.1921189, 0.2937888, 0.371893, 0.5769048, 0.7267099, 1.112854, 1.405244" \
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
            "0.07328664, 0.0932836, 0.1131883, 0.1854722, 0.2574912, 0.5197467, 0.7816513, 1.737074, 2.692152", \
            "0.0732405, 0.09325988, 0.1131709, 0.1854754, 0.2574952, 0.5197474, 0.7816518, 1.737071, 2.692149", \
            "0.0729075, 0.09310699, 0.1131065, 0.1854631, 0.2574931, 0.5197482, 0.7816525, 1.737072, 2.692149", \
            "0.07343698, 0.09271555, 0.1126754, 0.1854356, 0.2574884, 0.5197522, 0.7816531, 1.737072, 2.69215", \
            "0.09638897, 0.1111646, 0.1269268, 0.18979, 0.2579028, 0.5197474, 0.7816486, 1.737073, 2.69215", \
            "0.1190143, 0.1382177, 0.1554408, 0.2097828, 0.270349, 0.5196105, 0.7816524, 1.737076, 2.692151", \
            "0.187899, 0.2149977, 0.2385943, 0.3090067, 0.3667349, 0.5655019, 0.7965878, 1.737072, 2.692147", \
            "0.2438812, 0.2784075, 0.3081791, 0.3948695, 0.4638211, 0.6607565, 0.8616131, 1.738639, 2.692148" \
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
            "0.03258548, 0.04056335, 0.04849525, 0.07725692, 0.1059337, 0.2106488, 0.3154117, 0.6979621, 1.08055", \
            "0.03265836, 0.04054575, 0.04848983, 0.07725797, 0.1059348, 0.2106493, 0.3154133, 0.6979666, 1.080554", \
            "0.03981518, 0.0455383, 0.05185119, 0.07777067, 0.1059338, 0.2106505, 0.3154141, 0.6979678, 1.080554", \
            "0.04977656, 0.055271, 0.06037873, 0.08261658, 0.1080184, 0.2106526, 0.3154154, 0.6979684, 1.080555", \
            "0.07888057, 0.08570818, 0.09232708, 0.1146764, 0.1346921, 0.2192899, 0.3167531, 0.6979695, 1.080557", \
            "0.1045548, 0.1125063, 0.1201609, 0.1456627, 0.1684676, 0.2442656, 0.3310672, 0.6979707, 1.080558", \
            "0.179065, 0.1905498, 0.2015166, 0.2371226, 0.2678555, 0.3600762, 0.4374897, 0.7365937, 1.087674", \
            "0.2412025, 0.2557501, 0.2695657, 0.3140063, 0.3517412, 0.4619233, 0.5516668, 0.8300028, 1.142229" \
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
            "0.1082005, 0.1235319, 0.1386637, 0.1930977, 0.2469668, 0.4422461, 0.6368669, 1.346259, 2.055234", \
            "0.1163801, 0.1319156, 0.1472226, 0.2021009, 0.2562343, 0.4519488, 0.6467413, 1.356341, 2.065373", \
            "0.1337572, 0.1493336, 0.1646984, 0.2198456, 0.2742176, 0.4704287, 0.6654595, 1.37538, 2.084522", \
            "0.1523887, 0.1679163, 0.1832538, 0.2383801, 0.2927985, 0.4892848, 0.6844787, 1.394657, 2.103894", \
            "0.2204533, 0.2358287, 0.2509146, 0.3056419, 0.3598852, 0.5563342, 0.7517462, 1.462453, 2.171938", \
            "0.2802862, 0.2996786, 0.3175352, 0.374398, 0.4283648, 0.6243693, 0.8196657, 1.53051, 2.240132", \
            "0.4373336, 0.4674497, 0.4951533, 0.5822993, 0.6553329, 0.8658457, 1.060218, 1.770066, 2.47961", \
            "0.5580494, 0.5964371, 0.6317256, 0.7428635, 0.8358352, 1.098738, 1.303076, 2.011187, 2.720161" \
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
            "0.03412358, 0.0403717, 0.04645375, 0.06824446, 0.08982723, 0.1682962, 0.2466587, 0.5326139, 0.8185266", \
            "0.04311125, 0.0496816, 0.05599632, 0.07819905, 0.09996423, 0.1786807, 0.2571246, 0.543166, 0.8291033", \
            "0.0562793, 0.06367539, 0.07035651, 0.09294676, 0.1149241, 0.1939449, 0.2725033, 0.5586773, 0.8446535", \
            "0.06665765, 0.07513403, 0.08281676, 0.1072868, 0.1294363, 0.2087374, 0.2874013, 0.5737059, 0.859723", \
            "0.09245319, 0.1049421, 0.1158346, 0.1485479, 0.1758895, 0.2599602, 0.3390369, 0.6258482, 0.9120285", \
            "0.1092034, 0.1254316, 0.1394361, 0.1803983, 0.2131949, 0.3088499, 0.3903329, 0.6777747, 0.9641552", \
            "0.1379468, 0.1653232, 0.1886269, 0.2551099, 0.3062392, 0.4426117, 0.5476986, 0.8583726, 1.145819", \
            "0.1450418, 0.1818379, 0.2130033, 0.3011569, 0.3681707, 0.542855, 0.6716311, 1.028434, 1.326346" \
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
            "0.09099222, 0.1112321, 0.1313257, 0.2040676, 0.2763742, 0.5392168, 0.801452, 1.757498, 2.712907", \
            "0.09098432, 0.111227, 0.1313244, 0.2040705, 0.2763777, 0.5392177, 0.8014533, 1.757501, 2.712912", \
            "0.09088376, 0.1111745, 0.1312878, 0.2040684, 0.2763806, 0.5392209, 0.8014548, 1.757502, 2.712913", \
            "0.09041518, 0.110951, 0.1311795, 0.2040462, 0.2763626, 0.5392238, 0.801457, 1.757503, 2.712914", \
            "0.1048083, 0.1217672, 0.1391798, 0.205908, 0.2761663, 0.5392087, 0.8014594, 1.757506, 2.712915", \
            "0.1293466, 0.1475517, 0.1628336, 0.2216079, 0.2851556, 0.5391664, 0.801444, 1.757508, 2.712916", \
            "0.2007427, 0.2259131, 0.2483137, 0.3167469, 0.3736203, 0.5789404, 0.813752, 1.75749, 2.712901", \
            "0.260436, 0.2920718, 0.3199359, 0.4034879, 0.4712747, 0.669173, 0.8747047, 1.758543, 2.712902" \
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
            "0.03258311, 0.04056097, 0.04849353, 0.07725629, 0.1059332, 0.2106487, 0.3154113, 0.6979619, 1.08055", \
            "0.03261825, 0.04057031, 0.04849599, 0.07725735, 0.1059346, 0.2106492, 0.3154129, 0.6979669, 1.080553", \
            "0.03593412, 0.04290733, 0.05014218, 0.07756173, 0.1059437, 0.2106507, 0.3154141, 0.6979676, 1.080554", \
            "0.04202204, 0.04833788, 0.05473052, 0.0802847, 0.1073048, 0.2106522, 0.3154151, 0.6979677, 1.080554", \
            "0.06251989, 0.06930909, 0.07599549, 0.09984082, 0.123167, 0.2164649, 0.3168398, 0.6979698, 1.080556", \
            "0.08210225, 0.08940993, 0.09654783, 0.1214111, 0.1453212, 0.2316921, 0.3260478, 0.6979715, 1.080556", \
            "0.1447993, 0.1536728, 0.1623761, 0.1919513, 0.2190496, 0.309056, 0.394447, 0.7247224, 1.087678", \
            "0.2015768, 0.21163, 0.2216171, 0.2556978, 0.2864297, 0.3843033, 0.473112, 0.7843429, 1.123518" \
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
        cell_rise (sifta_delay_7x8) {
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.275545, 0.428616, 0.964308, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00289409, 0.00982279, 0.0167515, 0.0568563, 0.096961, 0.329094, 0.561228" \
          );
          values ( \
            "0.08317806, 0.09358523, 0.1163363, 0.1359935, 0.2408203, 0.3434928, 0.9350572, 1.526112", \
            "0.09357892, 0.1039843, 0.1267191, 0.1463616, 0.2512202, 0.3539046, 0.9454688, 1.536518", \
            "0.1306826, 0.1409906, 0.1635004, 0.1830048, 0.2878361, 0.3906755, 0.982502, 1.573604", \
            "0.1860028, 0.1972885, 0.2207786, 0.240556, 0.3453386, 0.4482367, 1.040405, 1.631628", \
            "0.2263395, 0.2389758, 0.263981, 0.2843254, 0.389728, 0.4925114, 1.084689, 1.675964", \
            "0.3198153, 0.3369596, 0.3675821, 0.3901132, 0.4973829, 0.6002173, 1.192292, 1.783493", \
            "0.3793642, 0.4000952, 0.4363542, 0.4614205, 0.5714345, 0.6741033, 1.266158, 1.857122" \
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
            "0.1314273, 0.1415544, 0.1609373, 0.1752974, 0.2362414, 0.2880595, 0.573139, 0.8566599", \
            "0.142921, 0.1530415, 0.1724182, 0.1867895, 0.2477522, 0.2995642, 0.5846417, 0.8681616", \
            "0.1853706, 0.1954779, 0.2147902, 0.2291216, 0.2900939, 0.3419373, 0.6270121, 0.9105232", \
            "0.2617006, 0.2717501, 0.2909604, 0.3052566, 0.3662986, 0.4182097, 0.7034325, 0.9869948", \
            "0.3342695, 0.3451265, 0.3651928, 0.3797579, 0.44119, 0.4931937, 0.7784861, 1.062054", \
            "0.5302392, 0.5449689, 0.5712847, 0.5893488, 0.6580668, 0.7121701, 0.998351, 1.281667", \
            "0.6826033, 0.7002227, 0.7315905, 0.7528395, 0.8291238, 0.8855766, 1.17372, 1.456985" \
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
            "0.01917804, 0.02784803, 0.05127026, 0.07487025, 0.2164619, 0.3599151, 1.191235, 2.02255", \
            "0.01917779, 0.02785104, 0.05127765, 0.0748766, 0.2164637, 0.3599165, 1.191235, 2.02255", \
            "0.01925323, 0.02795561, 0.05139632, 0.07496927, 0.2164723, 0.359917, 1.191242, 2.022551", \
            "0.02326448, 0.03150042, 0.0538682, 0.07661193, 0.2166236, 0.3599324, 1.191245, 2.02256", \
            "0.02784815, 0.03584875, 0.05740898, 0.0795335, 0.2175536, 0.3602507, 1.191246, 2.022558", \
            "0.04151897, 0.05028312, 0.06995307, 0.08980595, 0.2213698, 0.36245, 1.19169, 2.022569", \
            "0.05268527, 0.06279257, 0.08256274, 0.1009221, 0.2256881, 0.3645413, 1.192595, 2.023155" \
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
            "0.02332244, 0.02906792, 0.04170579, 0.05287317, 0.1135214, 0.1749393, 0.5472228, 0.9247862", \
            "0.0233208, 0.02907046, 0.04170719, 0.05287408, 0.1135259, 0.1749438, 0.5472238, 0.9247869", \
            "0.02332109, 0.02907731, 0.04174885, 0.05293115, 0.1135535, 0.1749563, 0.547245, 0.9248026", \
            "0.02343736, 0.02924701, 0.04199432, 0.05317192, 0.1136585, 0.1750009, 0.5472483, 0.9248226", \
            "0.02732732, 0.03276652, 0.04450501, 0.05508214, 0.1143494, 0.1753564, 0.5472636, 0.9248188", \
            "0.04274657, 0.04931688, 0.06182745, 0.0717807, 0.1262113, 0.1838385, 0.548559, 0.9249507", \
            "0.05553966, 0.06309049, 0.07700704, 0.08736252, 0.1388148, 0.1934853, 0.551713, 0.9265261" \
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
      capacitance : 0.002005046;
      rise_capacitance : 0.002005067;
      fall_capacitance : 0.002005025;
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
            "0.02341041, 0.03327216, 0.04250248, 0.08087998, 0.1185457, 0.2819211, 0.4450482, 1.156599, 1.86809", \
            "0.03488609, 0.0442725, 0.05343953, 0.09222411, 0.1302059, 0.2940834, 0.4573562, 1.169053, 1.880585", \
            "0.05425251, 0.0657514, 0.07465884, 0.1131463, 0.1512068, 0.3154914, 0.4789534, 1.190899, 1.902476", \
            "0.06925199, 0.08435795, 0.09582359, 0.1346635, 0.1726386, 0.3370305, 0.5006095, 1.21275, 1.924391", \
            "0.1088815, 0.1342206, 0.1532652, 0.2094626, 0.2489935, 0.4130825, 0.576769, 1.289296, 2.001101", \
            "0.1393931, 0.1729853, 0.1982393, 0.2723194, 0.3229963, 0.4897302, 0.6533215, 1.365955, 2.077858", \
            "0.2207276, 0.2756007, 0.3174937, 0.4411312, 0.5251323, 0.7572138, 0.9227354, 1.634882, 2.34684", \
            "0.2863571, 0.3563644, 0.4106228, 0.5729855, 0.6839522, 0.988988, 1.190607, 1.904502, 2.616258" \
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
            "0.01430241, 0.01898397, 0.02335244, 0.04161669, 0.05962514, 0.1379021, 0.216109, 0.5572959, 0.8984671", \
            "0.02321608, 0.02897832, 0.03344654, 0.05199989, 0.0701285, 0.1485523, 0.2267939, 0.5680062, 0.9091863", \
            "0.03270397, 0.04189464, 0.04896549, 0.07047583, 0.08866786, 0.1672289, 0.2455163, 0.586784, 0.9279635", \
            "0.03908985, 0.05097029, 0.0601057, 0.08776156, 0.1073807, 0.1859595, 0.2642679, 0.605568, 0.94676", \
            "0.05200029, 0.0713227, 0.08607137, 0.1303938, 0.16143, 0.2518917, 0.3301195, 0.6713782, 1.012572", \
            "0.05809236, 0.08348549, 0.1027822, 0.1604067, 0.2005163, 0.3152024, 0.3962955, 0.7373068, 1.078452", \
            "0.05897974, 0.1009838, 0.1328474, 0.2272306, 0.2921782, 0.475164, 0.5993233, 0.9689213, 1.309559", \
            "0.04622522, 0.1010005, 0.1427429, 0.266596, 0.3515729, 0.589204, 0.7491442, 1.200517, 1.541484" \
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
            "0.01579625, 0.02785492, 0.03990819, 0.09248388, 0.1450504, 0.3744178, 0.6037824, 1.604634, 2.605493", \
            "0.01605722, 0.02785521, 0.03990826, 0.09248393, 0.1450507, 0.3744181, 0.6037827, 1.604636, 2.605494", \
            "0.02432535, 0.03217769, 0.04198561, 0.09248447, 0.145051, 0.3744188, 0.603783, 1.604636, 2.605494", \
            "0.03189593, 0.04127088, 0.04896758, 0.09354483, 0.1450505, 0.3744188, 0.6037836, 1.604636, 2.605494", \
            "0.05461854, 0.06890037, 0.07984763, 0.1156218, 0.1562429, 0.3744193, 0.6037837, 1.604637, 2.605494", \
            "0.07364951, 0.09231555, 0.1062177, 0.1486541, 0.1823553, 0.3775667, 0.6037856, 1.604637, 2.605495", \
            "0.1255102, 0.1577198, 0.1811163, 0.2478891, 0.2939752, 0.4481546, 0.6335479, 1.604638, 2.605498", \
            "0.1662138, 0.2093367, 0.2410746, 0.3302823, 0.3896033, 0.5611755, 0.7144065, 1.606665, 2.605501" \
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
            "0.007002782, 0.01247554, 0.01795021, 0.04184402, 0.06573792, 0.1700015, 0.2742649, 0.7292291, 1.184196", \
            "0.01015493, 0.0140794, 0.01869409, 0.04184453, 0.06573827, 0.1700014, 0.2742654, 0.7292307, 1.184198", \
            "0.01691466, 0.02251187, 0.0270081, 0.04504276, 0.06652135, 0.1700023, 0.2742657, 0.7292321, 1.184199", \
            "0.0228517, 0.02980642, 0.03528271, 0.05312081, 0.07159141, 0.1700028, 0.2742659, 0.7292314, 1.184198", \
            "0.04058382, 0.05134797, 0.05954411, 0.08506091, 0.1040458, 0.1819469, 0.2764142, 0.7292323, 1.184202", \
            "0.0559545, 0.06986285, 0.08025863, 0.1119716, 0.1351232, 0.2097216, 0.2923758, 0.7292332, 1.184203", \
            "0.1014324, 0.1244622, 0.1412269, 0.1901685, 0.2246062, 0.3279332, 0.4035859, 0.7574599, 1.185441", \
            "0.1400687, 0.1708072, 0.1930791, 0.2566557, 0.3002497, 0.4282458, 0.5204166, 0.8408523, 1.223454" \
          );
        }
      }
    }
  }
}
