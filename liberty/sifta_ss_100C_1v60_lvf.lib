/* Sample committed from build/lib/sifta_ss_100C_1v60_lvf.lib as written by 'make sample' (CI's build: the LVF library has sigma on the groups of configs/ci_sample.toml), copied by 'make samples'; signoff's rebuilt check compares it with each CI build. */
/* sifta_ss_100C_1v60_lvf: written by python -m sifta from configuration sky130_ss.toml; tables from SIFTA's own ngspice runs; LVF sigma = sqrt(s' Sigma s) from the store of its sensitivities */
library (sifta_ss_100C_1v60_lvf) {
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
  lu_table_template (sifta_sigma_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ( \
      "1, 2, 3, 4, 5" \
    );
    index_2 ( \
      "1, 2, 3, 4, 5" \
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
      capacitance : 0.001979034;
      rise_capacitance : 0.001969115;
      fall_capacitance : 0.001988953;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("A2") {
      direction : input;
      capacitance : 0.001930862;
      rise_capacitance : 0.001939028;
      fall_capacitance : 0.001922697;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("B1") {
      direction : input;
      capacitance : 0.002005093;
      rise_capacitance : 0.002005105;
      fall_capacitance : 0.002005082;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("B2") {
      direction : input;
      capacitance : 0.001956953;
      rise_capacitance : 0.001974542;
      fall_capacitance : 0.001939365;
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
            "0.1108377, 0.141748, 0.2503675, 0.3846637, 0.6401756, 1.127587, 2.058341", \
            "0.1204278, 0.1518503, 0.2616842, 0.3966062, 0.6526229, 1.140354, 2.071281", \
            "0.1336437, 0.1650289, 0.275365, 0.4107779, 0.6672443, 1.155319, 2.086466", \
            "0.1584395, 0.1895059, 0.2997649, 0.4355661, 0.6925807, 1.181155, 2.112664", \
            "0.2027728, 0.2335875, 0.3431993, 0.4789803, 0.7363945, 1.22555, 2.157583", \
            "0.2723421, 0.3093885, 0.4231754, 0.5586176, 0.8160117, 1.305614, 2.23827", \
            "0.376276, 0.4245485, 0.5640403, 0.7074926, 0.9648709, 1.454631, 2.387855", \
            "0.4441358, 0.5015697, 0.6611026, 0.8200711, 1.082622, 1.572561, 2.506025", \
            "0.5238751, 0.5936235, 0.7805815, 0.959667, 1.243187, 1.733988, 2.667774" \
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
            "0.0513991, 0.06468686, 0.1099798, 0.1649758, 0.2688069, 0.4660324, 0.8418685", \
            "0.0603302, 0.07373098, 0.1191991, 0.1742713, 0.2781474, 0.4753943, 0.8512291", \
            "0.07171785, 0.08519932, 0.1308485, 0.1860152, 0.289965, 0.4872626, 0.8631357", \
            "0.09382445, 0.1073057, 0.1529192, 0.2081962, 0.3122466, 0.5096189, 0.8855431", \
            "0.1257044, 0.1440053, 0.1949116, 0.250061, 0.3541621, 0.5515965, 0.9275717", \
            "0.1663532, 0.1916359, 0.2618378, 0.3281409, 0.4331277, 0.630442, 1.006377", \
            "0.2148039, 0.2501862, 0.3483909, 0.440474, 0.5758782, 0.77884, 1.154303", \
            "0.2404431, 0.2824752, 0.3991272, 0.5082177, 0.6678636, 0.89658, 1.2716", \
            "0.2652469, 0.3152593, 0.454137, 0.5837391, 0.7726624, 1.041442, 1.432584" \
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
            "0.07333367, 0.1132024, 0.2574933, 0.437761, 0.781657, 1.438203, 2.69215", \
            "0.07334313, 0.1132043, 0.2574964, 0.4377547, 0.7816591, 1.438207, 2.692154", \
            "0.07335399, 0.1132069, 0.2574976, 0.4377537, 0.7816582, 1.438208, 2.692155", \
            "0.0734531, 0.1132302, 0.2574979, 0.4377561, 0.7816516, 1.438208, 2.692155", \
            "0.07815135, 0.115501, 0.2575149, 0.4377565, 0.7816526, 1.4382, 2.692156", \
            "0.09788689, 0.1337609, 0.2641999, 0.4381829, 0.7816533, 1.438201, 2.692147", \
            "0.1347004, 0.1750546, 0.3016994, 0.4599915, 0.7854358, 1.438202, 2.692148", \
            "0.1643768, 0.2076054, 0.3402085, 0.4906088, 0.8011204, 1.438317, 2.692149", \
            "0.2044658, 0.2518151, 0.3916083, 0.5444456, 0.8357131, 1.448905, 2.69215" \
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
            "0.0376678, 0.05397063, 0.1121006, 0.184497, 0.3225524, 0.5859952, 1.088911", \
            "0.0376574, 0.05396769, 0.1121007, 0.1844971, 0.3225484, 0.5859884, 1.088903", \
            "0.03743607, 0.05383181, 0.1120989, 0.1844973, 0.3225485, 0.5859885, 1.088903", \
            "0.04312745, 0.05731518, 0.1122002, 0.1844954, 0.3225488, 0.5859887, 1.088904", \
            "0.05840306, 0.07463674, 0.122528, 0.1875916, 0.3225488, 0.5859892, 1.088904", \
            "0.08337203, 0.1044235, 0.1601076, 0.2158807, 0.3336096, 0.5859928, 1.088905", \
            "0.1233995, 0.1521357, 0.2248632, 0.2914995, 0.3957672, 0.6129776, 1.089175", \
            "0.151279, 0.1853718, 0.2700771, 0.3457649, 0.4594519, 0.6578743, 1.1027", \
            "0.1860303, 0.2267926, 0.3265292, 0.4136205, 0.5414389, 0.7378572, 1.145224" \
          );
        }
        ocv_sigma_cell_rise (sifta_sigma_5x5) {
          sigma_type : "early_and_late";
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.428616, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00182537, 0.00666394, 0.0243283, 0.0888161" \
          );
          values ( \
            "0.006441242, 0.008354359, 0.01516875, 0.03975585, 0.1293754", \
            "0.006459566, 0.008410538, 0.0153032, 0.03997272, 0.1296188", \
            "0.007465864, 0.009400145, 0.01633532, 0.04113424, 0.1308787", \
            "0.0142298, 0.01531525, 0.02025384, 0.04498705, 0.1348503", \
            "0.04240665, 0.04280817, 0.04525902, 0.05902535, 0.1474629" \
          );
        }
        ocv_sigma_cell_fall (sifta_sigma_5x5) {
          sigma_type : "early_and_late";
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.428616, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00182537, 0.00666394, 0.0243283, 0.0888161" \
          );
          values ( \
            "0.002399835, 0.002885738, 0.004680617, 0.01126761, 0.03530472", \
            "0.002519932, 0.003017717, 0.004828189, 0.01142058, 0.03546157", \
            "0.003260668, 0.003499824, 0.005423351, 0.01204229, 0.03609171", \
            "0.009364745, 0.009521507, 0.01010807, 0.0142709, 0.03833265", \
            "0.02914066, 0.02948761, 0.03063735, 0.03351697, 0.04626803" \
          );
        }
        ocv_sigma_rise_transition (sifta_sigma_5x5) {
          sigma_type : "early_and_late";
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.428616, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00182537, 0.00666394, 0.0243283, 0.0888161" \
          );
          values ( \
            "0.003665205, 0.005931366, 0.01414761, 0.04396951, 0.1526854", \
            "0.003664551, 0.005931149, 0.01414191, 0.04397017, 0.1526861", \
            "0.003616791, 0.00591901, 0.01414127, 0.04396954, 0.1526859", \
            "0.001346044, 0.002500254, 0.01201356, 0.04396877, 0.152685", \
            "0.003012214, 0.001786545, 0.004866609, 0.03355847, 0.1526849" \
          );
        }
        ocv_sigma_fall_transition (sifta_sigma_5x5) {
          sigma_type : "early_and_late";
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.428616, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00182537, 0.00666394, 0.0243283, 0.0888161" \
          );
          values ( \
            "0.001616267, 0.002223212, 0.00448577, 0.01284428, 0.04338692", \
            "0.001622352, 0.002224989, 0.004485814, 0.01284348, 0.04338646", \
            "0.0009678198, 0.001594649, 0.004304514, 0.01284347, 0.04338645", \
            "0.001685054, 0.001658703, 0.002205506, 0.01060972, 0.04338641", \
            "0.002929342, 0.002838713, 0.00343381, 0.006414522, 0.03439848" \
          );
        }
      }
      timing () {
        /* no LVF: this timing group is not in CI's sample (configs/ci_sample.toml); make lib writes it */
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
            "0.1333917, 0.1637645, 0.2719836, 0.4062433, 0.6618117, 1.149314, 2.080151", \
            "0.1442946, 0.1749241, 0.2836036, 0.4181266, 0.6738915, 1.161509, 2.092398", \
            "0.1584807, 0.1891943, 0.2981628, 0.4328686, 0.688839, 1.176602, 2.107583", \
            "0.183985, 0.2146698, 0.323768, 0.4586745, 0.7148574, 1.202846, 2.133985", \
            "0.2287994, 0.2593917, 0.3683807, 0.5033659, 0.7597594, 1.247979, 2.179352", \
            "0.3044915, 0.3387253, 0.4492133, 0.5841906, 0.8406945, 1.329165, 2.260801", \
            "0.419215, 0.4623847, 0.5939836, 0.7339444, 0.9907585, 1.479523, 2.411523", \
            "0.495793, 0.546039, 0.6949092, 0.8488624, 1.108992, 1.598099, 2.530361", \
            "0.5871999, 0.647201, 0.819426, 0.9919779, 1.270178, 1.760098, 2.692794" \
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
            "0.05624843, 0.06952457, 0.1148014, 0.1697919, 0.2736233, 0.4708434, 0.8466797", \
            "0.06568968, 0.07903756, 0.1244236, 0.1794608, 0.2833135, 0.4805519, 0.8564022", \
            "0.07598377, 0.089403, 0.1349335, 0.1900424, 0.2939494, 0.4912221, 0.8670895", \
            "0.09476088, 0.1084811, 0.1541296, 0.2093759, 0.3133954, 0.5107453, 0.8866597", \
            "0.1237634, 0.1400439, 0.1897709, 0.2452948, 0.3495576, 0.547084, 0.9231108", \
            "0.1650457, 0.1860709, 0.24717, 0.3103174, 0.4168578, 0.6148363, 0.9911523", \
            "0.217882, 0.2473574, 0.3298702, 0.4095889, 0.5353148, 0.7408691, 1.118038", \
            "0.2473301, 0.2827676, 0.3811604, 0.4740772, 0.6155154, 0.8382244, 1.217918", \
            "0.2771993, 0.3200577, 0.438453, 0.5487231, 0.7118191, 0.958699, 1.353979" \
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
            "0.09099811, 0.1313143, 0.276381, 0.457088, 0.801457, 1.458484, 2.712908", \
            "0.09100011, 0.1313213, 0.2763634, 0.4570886, 0.8014598, 1.458491, 2.712916", \
            "0.09100228, 0.131322, 0.2763663, 0.4570709, 0.8014597, 1.458491, 2.712916", \
            "0.09102681, 0.1313285, 0.2763674, 0.4570733, 0.801442, 1.458491, 2.712917", \
            "0.0933758, 0.1321376, 0.2763728, 0.4570737, 0.8014431, 1.458474, 2.712917", \
            "0.1109712, 0.1466691, 0.2810981, 0.4571963, 0.8014438, 1.458474, 2.712899", \
            "0.1473123, 0.1871426, 0.3144321, 0.4761458, 0.8043322, 1.458475, 2.7129", \
            "0.1765651, 0.2190111, 0.3516559, 0.5046184, 0.81867, 1.458511, 2.712901", \
            "0.2164391, 0.2625099, 0.402208, 0.5558217, 0.851454, 1.467991, 2.712903" \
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
            "0.03766585, 0.05396977, 0.1121005, 0.184497, 0.3225525, 0.5859941, 1.088911", \
            "0.03765767, 0.05396741, 0.1121006, 0.1844971, 0.3225484, 0.5859884, 1.088903", \
            "0.03753171, 0.05389458, 0.1120991, 0.1844973, 0.3225485, 0.5859885, 1.088903", \
            "0.04074903, 0.055996, 0.1123082, 0.184495, 0.3225488, 0.5859887, 1.088904", \
            "0.05073552, 0.06632304, 0.1186099, 0.1869216, 0.3225519, 0.5859892, 1.088904", \
            "0.06971003, 0.08736825, 0.1418844, 0.2042169, 0.3305052, 0.5863384, 1.088905", \
            "0.1031273, 0.1251338, 0.1877104, 0.2535163, 0.3696196, 0.6050561, 1.09014", \
            "0.1275776, 0.1529109, 0.2224, 0.2921437, 0.4111713, 0.6334063, 1.100854", \
            "0.1590305, 0.1886345, 0.2674566, 0.3431815, 0.4673437, 0.6853545, 1.128621" \
          );
        }
      }
      timing () {
        /* no LVF: this timing group is not in CI's sample (configs/ci_sample.toml); make lib writes it */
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
            "0.0851057, 0.09601192, 0.1163272, 0.154192, 0.2252427, 0.3596318, 0.6152, 1.102641, 2.033411", \
            "0.09192407, 0.1030174, 0.1237284, 0.1622596, 0.2341336, 0.369276, 0.6254342, 1.113251, 2.044221", \
            "0.1030075, 0.1140267, 0.1347105, 0.1733854, 0.2456704, 0.3813932, 0.6380864, 1.126299, 2.057527", \
            "0.1266559, 0.1374605, 0.1578715, 0.1963174, 0.2686386, 0.4047915, 0.6621175, 1.150912, 2.082551", \
            "0.1731255, 0.1846182, 0.2044322, 0.2422696, 0.3140715, 0.4500887, 0.7078124, 1.19725, 2.129481", \
            "0.242317, 0.2583404, 0.2857498, 0.3304392, 0.4024683, 0.5375984, 0.7949558, 1.284703, 2.217543", \
            "0.303826, 0.3240018, 0.3584612, 0.4144082, 0.50084, 0.6369915, 0.8935228, 1.382951, 2.315987", \
            "0.3813637, 0.4067784, 0.4502114, 0.5206522, 0.6289579, 0.7886979, 1.044868, 1.533337, 2.466096", \
            "0.479657, 0.5114983, 0.5660727, 0.6547904, 0.7911441, 0.9911102, 1.276707, 1.763474, 2.695157" \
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
            "0.0287813, 0.03323258, 0.04138094, 0.05649084, 0.08492572, 0.1389066, 0.2418181, 0.4383255, 0.8137068", \
            "0.03719209, 0.04182876, 0.05031911, 0.06583779, 0.09461427, 0.148849, 0.2519248, 0.4485171, 0.8239265", \
            "0.04770206, 0.05295223, 0.06154975, 0.07723299, 0.1062544, 0.1606895, 0.2639129, 0.4606004, 0.8360727", \
            "0.06136874, 0.06867296, 0.08055521, 0.09888318, 0.1281559, 0.1828095, 0.2862157, 0.4830363, 0.8585944", \
            "0.07790566, 0.08814586, 0.1048066, 0.130447, 0.1681668, 0.2244926, 0.3280285, 0.5249812, 0.9006412", \
            "0.09606355, 0.1105596, 0.1340917, 0.1702229, 0.2231282, 0.2982758, 0.4068044, 0.6036977, 0.979382", \
            "0.1071782, 0.1255528, 0.1553314, 0.2009428, 0.267528, 0.3616212, 0.4927928, 0.6917642, 1.067262", \
            "0.114761, 0.1380777, 0.1758508, 0.2336208, 0.317714, 0.4360428, 0.5997442, 0.8262232, 1.201112", \
            "0.1147285, 0.1442525, 0.1921309, 0.2653897, 0.3718956, 0.5212534, 0.7267097, 1.008104, 1.40524" \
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
            "0.07329413, 0.08704531, 0.1131901, 0.1628938, 0.2574887, 0.4377584, 0.781653, 1.4382, 2.692151", \
            "0.07324036, 0.08701432, 0.113182, 0.1628983, 0.2574912, 0.4377522, 0.7816565, 1.438204, 2.692151", \
            "0.0730674, 0.08691139, 0.1131438, 0.1628956, 0.257494, 0.4377515, 0.7816562, 1.438206, 2.692151", \
            "0.0734368, 0.08662366, 0.1126757, 0.1628198, 0.2574949, 0.4377554, 0.7816496, 1.438206, 2.692152", \
            "0.08743548, 0.09833921, 0.1202799, 0.1651068, 0.2572561, 0.437756, 0.7816526, 1.438199, 2.692154", \
            "0.1190105, 0.1324643, 0.1554396, 0.1920793, 0.2703476, 0.438454, 0.7816533, 1.438201, 2.692147", \
            "0.1494773, 0.1652738, 0.1918432, 0.2349254, 0.3044141, 0.4546895, 0.7815919, 1.438201, 2.692147", \
            "0.190597, 0.2099136, 0.2419322, 0.2927149, 0.3712955, 0.5030617, 0.7985793, 1.438203, 2.692148", \
            "0.2439011, 0.2682375, 0.3081798, 0.3703635, 0.4638179, 0.604001, 0.8616124, 1.449323, 2.69215" \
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
            "0.03258663, 0.03807312, 0.04849548, 0.06827695, 0.1059368, 0.1778806, 0.3154149, 0.5782668, 1.080549", \
            "0.03265898, 0.03804708, 0.0484904, 0.06827585, 0.105937, 0.1778817, 0.315416, 0.5782707, 1.080556", \
            "0.03702297, 0.04121861, 0.05003449, 0.06845248, 0.1059375, 0.1778818, 0.3154162, 0.5782707, 1.080556", \
            "0.04978181, 0.05377361, 0.06038107, 0.07521673, 0.1080184, 0.1778811, 0.3154165, 0.5782709, 1.080556", \
            "0.07044674, 0.07492282, 0.08324154, 0.09817849, 0.1247379, 0.1845517, 0.315427, 0.5782712, 1.080556", \
            "0.1045567, 0.1100447, 0.1201594, 0.1380418, 0.1684712, 0.2197639, 0.3310679, 0.5785391, 1.080557", \
            "0.1376461, 0.1442175, 0.1562409, 0.1772467, 0.212349, 0.2695149, 0.3684649, 0.5923748, 1.080558", \
            "0.1820143, 0.190059, 0.2047424, 0.2301453, 0.2718214, 0.3380455, 0.4428548, 0.6392078, 1.089087", \
            "0.241238, 0.251273, 0.269566, 0.3009829, 0.3517575, 0.4305509, 0.5516698, 0.7425003, 1.142227" \
          );
        }
      }
      timing () {
        /* no LVF: this timing group is not in CI's sample (configs/ci_sample.toml); make lib writes it */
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
            "0.1081635, 0.1187245, 0.1386284, 0.1761386, 0.2469642, 0.3812657, 0.636864, 1.124382, 2.055229", \
            "0.1163584, 0.1270593, 0.1471923, 0.1850119, 0.2562025, 0.3908724, 0.6467423, 1.134427, 2.065349", \
            "0.1282885, 0.1390214, 0.1592299, 0.1972033, 0.2686396, 0.4035756, 0.6597256, 1.147606, 2.07866", \
            "0.1523885, 0.1630825, 0.1832538, 0.2212356, 0.2927978, 0.4279996, 0.6844475, 1.172629, 2.103888", \
            "0.1996094, 0.2101449, 0.2301433, 0.2679217, 0.3393273, 0.4745509, 0.7312328, 1.21971, 2.151267", \
            "0.2802937, 0.2937985, 0.3175383, 0.3575725, 0.428364, 0.5631485, 0.8196638, 1.308285, 2.240097", \
            "0.3523225, 0.3692373, 0.3989264, 0.448795, 0.528615, 0.6629955, 0.9190028, 1.407404, 2.339261", \
            "0.4432168, 0.4644855, 0.5018123, 0.5644127, 0.6641214, 0.8157795, 1.070913, 1.558631, 2.490215", \
            "0.5580905, 0.5847962, 0.6317329, 0.7105195, 0.8358417, 1.025324, 1.303074, 1.78945, 2.720156" \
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
            "0.03412274, 0.03844188, 0.04645285, 0.06146245, 0.0898253, 0.1437631, 0.2466546, 0.443149, 0.8185231", \
            "0.04311132, 0.04766112, 0.0559963, 0.07133018, 0.09996435, 0.1541047, 0.2571239, 0.4536914, 0.8291079", \
            "0.052716, 0.05757351, 0.06606641, 0.08161664, 0.1104772, 0.1647917, 0.267936, 0.4645784, 0.8400361", \
            "0.06665782, 0.07258596, 0.08281705, 0.1000919, 0.1294362, 0.1840453, 0.2874008, 0.4841835, 0.8597217", \
            "0.08590438, 0.09383277, 0.1070863, 0.128525, 0.1630015, 0.2196392, 0.323418, 0.5204798, 0.8961902", \
            "0.1092032, 0.1206396, 0.1394354, 0.168792, 0.2131949, 0.2812388, 0.3903328, 0.5880475, 0.9641539", \
            "0.1251621, 0.1400736, 0.1643975, 0.2019146, 0.2572879, 0.3381285, 0.4611663, 0.6629326, 1.039618", \
            "0.1385813, 0.1582351, 0.1900887, 0.2387439, 0.3094696, 0.409595, 0.5537412, 0.7751629, 1.153821", \
            "0.1450386, 0.1710463, 0.2130085, 0.2766508, 0.3681695, 0.4954473, 0.671631, 0.926739, 1.326344" \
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
            "0.09098391, 0.1049073, 0.1313105, 0.181378, 0.2763809, 0.457088, 0.801457, 1.458484, 2.712908", \
            "0.09096931, 0.1049014, 0.1313137, 0.1813645, 0.2763632, 0.4570886, 0.8014595, 1.458491, 2.712916", \
            "0.09092502, 0.1048742, 0.131303, 0.1813658, 0.2763662, 0.4570709, 0.8014598, 1.458491, 2.712916", \
            "0.09041562, 0.1045723, 0.1311795, 0.1813439, 0.2763664, 0.4570733, 0.801442, 1.458491, 2.712917", \
            "0.09823251, 0.110491, 0.1344389, 0.181816, 0.2762961, 0.4570735, 0.8014431, 1.458474, 2.712917", \
            "0.1293427, 0.142058, 0.1628338, 0.2026308, 0.2851552, 0.4571502, 0.8014438, 1.458474, 2.712899", \
            "0.1605606, 0.175354, 0.2007374, 0.242529, 0.3147786, 0.4702745, 0.801361, 1.458475, 2.7129", \
            "0.2036144, 0.2214514, 0.2517119, 0.3008752, 0.3784174, 0.5143951, 0.8155536, 1.458476, 2.712901", \
            "0.2604316, 0.2826387, 0.3199575, 0.3796109, 0.4712895, 0.6104322, 0.8747089, 1.467947, 2.712902" \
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
            "0.03258372, 0.03807164, 0.04849317, 0.0682762, 0.1059365, 0.1778804, 0.3154147, 0.5782667, 1.080549", \
            "0.03261925, 0.03808396, 0.04849671, 0.06827647, 0.1059366, 0.1778814, 0.3154158, 0.5782705, 1.080556", \
            "0.03450971, 0.03946958, 0.04921345, 0.06835558, 0.1059373, 0.1778817, 0.3154159, 0.5782706, 1.080556", \
            "0.04202621, 0.04644127, 0.05473194, 0.07206849, 0.1073048, 0.1778861, 0.3154161, 0.5782708, 1.080556", \
            "0.05638669, 0.06095677, 0.06960499, 0.08590612, 0.1170026, 0.1823391, 0.3156212, 0.5782711, 1.080556", \
            "0.08211067, 0.08714928, 0.09654823, 0.1137872, 0.1453232, 0.2039292, 0.3260488, 0.5790606, 1.080557", \
            "0.1090488, 0.114578, 0.1248706, 0.1435172, 0.1767132, 0.2365552, 0.3493356, 0.5889441, 1.080558", \
            "0.147414, 0.1535654, 0.1651089, 0.1859045, 0.2221541, 0.2850713, 0.397986, 0.6185578, 1.088709", \
            "0.2015686, 0.2084737, 0.2216346, 0.2454606, 0.2864362, 0.3551982, 0.473123, 0.6859497, 1.123518" \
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
      capacitance : 0.00200454;
      rise_capacitance : 0.00200504;
      fall_capacitance : 0.002004041;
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
            "0.08317809, 0.09358498, 0.1075913, 0.1359891, 0.1981393, 0.3434849, 0.6910134, 1.526104", \
            "0.0935801, 0.1039862, 0.1179835, 0.1463601, 0.2085261, 0.3538812, 0.7014088, 1.536492", \
            "0.130686, 0.1409955, 0.1548494, 0.1830062, 0.2450899, 0.3906734, 0.7384105, 1.573552", \
            "0.1713465, 0.182233, 0.1964859, 0.2247896, 0.2868154, 0.432473, 0.7804324, 1.615846", \
            "0.196978, 0.2085911, 0.22344, 0.252374, 0.3145763, 0.4601622, 0.8081776, 1.643674", \
            "0.2263454, 0.2389797, 0.2546458, 0.2843311, 0.3469573, 0.4925191, 0.8405048, 1.676032", \
            "0.2964701, 0.3123371, 0.3307799, 0.3630525, 0.4268463, 0.5725705, 0.9204883, 1.755901", \
            "0.3793906, 0.4001128, 0.4236304, 0.4614415, 0.5283946, 0.674129, 1.021918, 1.857139" \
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
            "0.131417, 0.1415517, 0.1538907, 0.1752875, 0.2132355, 0.2880482, 0.4559939, 0.8566485", \
            "0.1429151, 0.153036, 0.1653763, 0.1867866, 0.2247484, 0.2995323, 0.467473, 0.8681259", \
            "0.1853732, 0.1954741, 0.207775, 0.2291214, 0.2670795, 0.3419289, 0.5098479, 0.9104116", \
            "0.2384946, 0.2485643, 0.2608105, 0.2820938, 0.3200604, 0.3949904, 0.5630173, 0.9637337", \
            "0.2804822, 0.2905367, 0.3027705, 0.3240585, 0.3620693, 0.4370611, 0.6051394, 1.005804", \
            "0.3342791, 0.3451402, 0.3579903, 0.3797625, 0.4180564, 0.4931904, 0.6613057, 1.061992", \
            "0.4772061, 0.4908763, 0.5067456, 0.5324284, 0.5745159, 0.6523037, 0.820834, 1.221342", \
            "0.6826759, 0.7002457, 0.7205683, 0.7528321, 0.802258, 0.885591, 1.05643, 1.457001" \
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
            "0.01917776, 0.02785054, 0.04165021, 0.07487048, 0.1575025, 0.3599147, 0.8480847, 2.02255", \
            "0.0191779, 0.02785126, 0.04165321, 0.07487571, 0.1575034, 0.3599167, 0.8480826, 2.022549", \
            "0.01925044, 0.02795432, 0.04177401, 0.07496822, 0.1575263, 0.3599178, 0.8480903, 2.02255", \
            "0.02185657, 0.03018007, 0.04340876, 0.07575393, 0.1576845, 0.3599242, 0.8480911, 2.022559", \
            "0.02441332, 0.03258223, 0.04561563, 0.07736913, 0.1582728, 0.3599498, 0.8480918, 2.022561", \
            "0.02783606, 0.03585654, 0.04851918, 0.07953195, 0.1594256, 0.3602516, 0.8480929, 2.022562", \
            "0.03771737, 0.04611484, 0.05794887, 0.08662049, 0.1631412, 0.3617839, 0.8486032, 2.022562", \
            "0.05266985, 0.06283166, 0.07508704, 0.1009387, 0.1711153, 0.3645226, 0.850037, 2.023137" \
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
            "0.02331798, 0.02906999, 0.03680576, 0.05287569, 0.0886317, 0.1749395, 0.3919964, 0.9247863", \
            "0.02331853, 0.02907078, 0.03680718, 0.05287586, 0.08863221, 0.1749447, 0.391998, 0.9247865", \
            "0.02332055, 0.02907775, 0.03683499, 0.05293472, 0.08867309, 0.1749553, 0.3920056, 0.9248014", \
            "0.02334334, 0.02914058, 0.03694767, 0.05307668, 0.08876613, 0.1749815, 0.3920085, 0.9248191", \
            "0.02378291, 0.02952199, 0.03728304, 0.05333557, 0.08891509, 0.1750321, 0.392016, 0.9248192", \
            "0.02731653, 0.0327621, 0.03994552, 0.05509347, 0.08980453, 0.1753513, 0.3920678, 0.9248202", \
            "0.03839407, 0.04466671, 0.0522831, 0.06678883, 0.09922654, 0.1808133, 0.3934631, 0.9248482", \
            "0.05546954, 0.06304277, 0.071996, 0.08737479, 0.1175998, 0.1935527, 0.3996638, 0.9264817" \
          );
        }
        ocv_sigma_cell_rise (sifta_sigma_5x5) {
          sigma_type : "early_and_late";
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.428616, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00289409, 0.0167515, 0.096961, 0.561228" \
          );
          values ( \
            "0.002746786, 0.00310911, 0.004889304, 0.01656282, 0.08658677", \
            "0.00288747, 0.003242193, 0.004991131, 0.0166098, 0.08661219", \
            "0.003421312, 0.003750862, 0.005351295, 0.01672317, 0.08665439", \
            "0.008708689, 0.008827255, 0.009619855, 0.01854826, 0.08711883", \
            "0.02751276, 0.0277069, 0.02809139, 0.03180411, 0.08980277" \
          );
        }
        ocv_sigma_cell_fall (sifta_sigma_5x5) {
          sigma_type : "early_and_late";
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.428616, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00289409, 0.0167515, 0.096961, 0.561228" \
          );
          values ( \
            "0.005982074, 0.006291005, 0.007126392, 0.009802968, 0.02829259", \
            "0.006164385, 0.006469885, 0.007307044, 0.009968196, 0.02839379", \
            "0.006854612, 0.007162143, 0.007989237, 0.01055273, 0.02864975", \
            "0.011441, 0.01150126, 0.01173609, 0.01372383, 0.03015782", \
            "0.03690304, 0.03716257, 0.03742254, 0.03806104, 0.04724561" \
          );
        }
        ocv_sigma_rise_transition (sifta_sigma_5x5) {
          sigma_type : "early_and_late";
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.428616, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00289409, 0.0167515, 0.096961, 0.561228" \
          );
          values ( \
            "0.0005444914, 0.000932047, 0.003542432, 0.01916263, 0.1085687", \
            "0.0005449935, 0.0009318885, 0.003541986, 0.01916271, 0.1085688", \
            "0.0005264003, 0.000916866, 0.003534052, 0.0191625, 0.1085675", \
            "0.0002832916, 0.0004557957, 0.003197745, 0.01910349, 0.1085685", \
            "0.0007673122, 0.0006664173, 0.001908736, 0.01884674, 0.1085098" \
          );
        }
        ocv_sigma_fall_transition (sifta_sigma_5x5) {
          sigma_type : "early_and_late";
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.428616, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00289409, 0.0167515, 0.096961, 0.561228" \
          );
          values ( \
            "0.000896137, 0.0009538461, 0.001474808, 0.005819714, 0.0333291", \
            "0.000896023, 0.0009538931, 0.001474067, 0.005819339, 0.03332905", \
            "0.0008965421, 0.0009528219, 0.001469867, 0.005818142, 0.03332873", \
            "0.0002608065, 0.0002731967, 0.0009285064, 0.005748816, 0.03332789", \
            "0.0006433455, 0.0005593802, 0.0006911646, 0.00494576, 0.03322149" \
          );
        }
      }
    }
  }
}
