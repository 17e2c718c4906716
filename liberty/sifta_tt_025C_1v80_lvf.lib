/* Sample committed from build/lib/sifta_tt_025C_1v80_lvf.lib as written by 'make sample' (CI's build: the LVF library has sigma on the groups of configs/ci_sample.toml), copied by 'make samples'; signoff's rebuilt check compares it with each CI build. */
/* sifta_tt_025C_1v80_lvf: written by python -m sifta from configuration sky130_tt.toml; tables from SIFTA's own ngspice runs; LVF sigma = sqrt(s' Sigma s) from the store of its sensitivities */
library (sifta_tt_025C_1v80_lvf) {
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
        ocv_sigma_cell_rise (sifta_sigma_5x5) {
          sigma_type : "early_and_late";
          index_1 ( \
            "0.01, 0.0349964, 0.122474, 0.428616, 1.5" \
          );
          index_2 ( \
            "0.0005, 0.00289409, 0.0167515, 0.096961, 0.561228" \
          );
          values ( \
            "0.001553764, 0.001743229, 0.002702949, 0.009263969, 0.04888316", \
            "0.001693614, 0.00187791, 0.002807175, 0.009308763, 0.04890762", \
            "0.002619748, 0.002737036, 0.003440497, 0.009569637, 0.04902407", \
            "0.007553152, 0.007611295, 0.007917115, 0.0120239, 0.0496698", \
            "0.02280716, 0.02315611, 0.02356502, 0.02487502, 0.05289883" \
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
            "0.003318592, 0.003507384, 0.003983856, 0.005534435, 0.01574067", \
            "0.003500323, 0.003690234, 0.00416844, 0.005711793, 0.01586461", \
            "0.00422093, 0.004414124, 0.004888893, 0.006363412, 0.01621913", \
            "0.01002414, 0.01015667, 0.01023318, 0.01096194, 0.01911159", \
            "0.03101274, 0.03147742, 0.03205959, 0.03233441, 0.03659934" \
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
            "0.0002865053, 0.0005114741, 0.002097858, 0.01146354, 0.06519977", \
            "0.0002863218, 0.0005113868, 0.002097308, 0.01146351, 0.06519982", \
            "0.0002224605, 0.0004050949, 0.002055137, 0.01146311, 0.06519875", \
            "0.0004412045, 0.0004999495, 0.001712754, 0.0114275, 0.06519931", \
            "0.001087469, 0.001137481, 0.001577301, 0.01112646, 0.06517744" \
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
            "0.0005817835, 0.0006034808, 0.0008325957, 0.003130291, 0.01806032", \
            "0.0005816818, 0.0006034046, 0.0008319924, 0.003129215, 0.01806028", \
            "0.0005809961, 0.0006006807, 0.0008264093, 0.003128576, 0.01805966", \
            "0.000451916, 0.0004577863, 0.0005873027, 0.0028791, 0.01805585", \
            "0.001023983, 0.001008908, 0.0009893538, 0.00243677, 0.01792582" \
          );
        }
      }
    }
  }
}
