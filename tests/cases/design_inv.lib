/* =============================================================================
 * design_inv.lib
 * Hand-written one-inverter library for the design tests
 *
 * Every number is invented. The library is a test input and was never
 * characterised.
 * ========================================================================== */
library (design_inv_test) {
  comment : "gist-floor test input with invented values, not characterised";
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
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
  nom_voltage : 1.2;
  nom_temperature : 25;
  operating_conditions (tt_1p20V_25C) {
    process : 1;
    voltage : 1.2;
    temperature : 25;
  }
  default_operating_conditions : tt_1p20V_25C;
  lu_table_template (delay_8x8) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.022, 0.05, 0.11, 0.24, 0.53, 1.15, 2.5");
    index_2 ("0.001, 0.0023, 0.0051, 0.0115, 0.026, 0.059, 0.133, 0.3");
  }
  cell (sg13g2_inv_1) {
    area : 5.4432;
    pin (A) {
      direction : input;
      capacitance : 0.0029;
      rise_capacitance : 0.0030;
      fall_capacitance : 0.0028;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.3;
      max_transition : 2.5;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_8x8) {
          values ( \
            "0.0252, 0.0356, 0.0567, 0.1035, 0.2069, 0.4387, 0.9528, 2.1049", \
            "0.0285, 0.0396, 0.0617, 0.1100, 0.2158, 0.4511, 0.9706, 2.1306", \
            "0.0352, 0.0473, 0.0711, 0.1218, 0.2312, 0.4721, 0.9998, 2.1722", \
            "0.0478, 0.0616, 0.0876, 0.1418, 0.2565, 0.5053, 1.0449, 2.2351", \
            "0.0731, 0.0892, 0.1186, 0.1779, 0.3003, 0.5607, 1.1176, 2.3339", \
            "0.1263, 0.1459, 0.1803, 0.2473, 0.3812, 0.6591, 1.2421, 2.4977", \
            "0.2353, 0.2599, 0.3016, 0.3797, 0.5304, 0.8336, 1.4544, 2.7666", \
            "0.4658, 0.4979, 0.5503, 0.6448, 0.8203, 1.1609, 1.8374, 3.2334");
        }
        rise_transition (delay_8x8) {
          values ( \
            "0.0260, 0.0429, 0.0789, 0.1606, 0.3449, 0.7632, 1.6992, 3.8089", \
            "0.0307, 0.0478, 0.0841, 0.1664, 0.3515, 0.7709, 1.7087, 3.8211", \
            "0.0412, 0.0587, 0.0956, 0.1786, 0.3649, 0.7862, 1.7268, 3.8432", \
            "0.0632, 0.0813, 0.1189, 0.2031, 0.3911, 0.8151, 1.7596, 3.8820", \
            "0.1102, 0.1290, 0.1678, 0.2537, 0.4443, 0.8721, 1.8224, 3.9535", \
            "0.2140, 0.2340, 0.2744, 0.3628, 0.5573, 0.9909, 1.9499, 4.0941", \
            "0.4343, 0.4559, 0.4987, 0.5909, 0.7910, 1.2330, 2.2046, 4.3677", \
            "0.9116, 0.9357, 0.9821, 1.0798, 1.2881, 1.7426, 2.7328, 4.9238");
        }
        cell_fall (delay_8x8) {
          values ( \
            "0.0194, 0.0269, 0.0423, 0.0762, 0.1510, 0.3184, 0.6895, 1.5206", \
            "0.0220, 0.0301, 0.0463, 0.0813, 0.1580, 0.3282, 0.7034, 1.5407", \
            "0.0273, 0.0363, 0.0537, 0.0906, 0.1701, 0.3446, 0.7263, 1.5732", \
            "0.0375, 0.0477, 0.0669, 0.1065, 0.1901, 0.3708, 0.7617, 1.6225", \
            "0.0579, 0.0699, 0.0917, 0.1353, 0.2249, 0.4146, 0.8190, 1.7000", \
            "0.1009, 0.1156, 0.1413, 0.1909, 0.2895, 0.4928, 0.9174, 1.8290", \
            "0.1891, 0.2078, 0.2391, 0.2974, 0.4089, 0.6319, 1.0860, 2.0417", \
            "0.3759, 0.4004, 0.4400, 0.5110, 0.6419, 0.8939, 1.3913, 2.4122");
        }
        fall_transition (delay_8x8) {
          values ( \
            "0.0200, 0.0320, 0.0575, 0.1153, 0.2457, 0.5415, 1.2031, 2.6940", \
            "0.0243, 0.0365, 0.0623, 0.1206, 0.2516, 0.5484, 1.2115, 2.7046", \
            "0.0342, 0.0467, 0.0729, 0.1318, 0.2639, 0.5622, 1.2276, 2.7241", \
            "0.0548, 0.0677, 0.0946, 0.1545, 0.2881, 0.5885, 1.2572, 2.7587", \
            "0.0990, 0.1125, 0.1403, 0.2017, 0.3373, 0.6410, 1.3146, 2.8233", \
            "0.1966, 0.2111, 0.2403, 0.3038, 0.4426, 0.7512, 1.4320, 2.9516", \
            "0.4039, 0.4198, 0.4510, 0.5176, 0.6611, 0.9767, 1.6680, 3.2033", \
            "0.8534, 0.8714, 0.9056, 0.9767, 1.1271, 1.4531, 2.1599, 3.7185");
        }
      }
    }
  }
}
