/* char_hand_dly_se.lib: EN fall_transition tables of dly_se_x1 from apsis
   char's ss_0p27V_m40C Liberty before the step was bound by the output
   edge, for tests/unit/test_char_hand.py */

library (apsis_ss_0p27V_m40C) {
  comment : "Apsis SAPTL cells, characterised on the netlists of signoff extract";
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  nom_process : 1;
  nom_temperature : -40;
  nom_voltage : 0.27;
  voltage_map (VDD, 0.27);
  voltage_map (VSS, 0);
  operating_conditions (ss_0p27V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 0.27;
  }
  default_operating_conditions : ss_0p27V_m40C;
  cell (dly_se_x1) {
    area : 23.5872;
    pin (EN) {
      direction : output;
      timing () {
        related_pin : "GO";
        fall_transition (delay_5x5) {
          index_1 ("210000, 420000, 840000, 1.68e+06, 3.36e+06");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "109467, 165760, 290624, 589356, 1.36426e+06", \
            "110615, 165414, 292148, 595659, 1.36665e+06", \
            "106770, 164797, 292599, 592158, 1.36638e+06", \
            "105985, 164910, 293045, 592421, 1.36805e+06", \
            "142723, 181050, 294147, 593991, 1.37143e+06" \
          );
        }
      }
      timing () {
        related_pin : "PRE";
        fall_transition (delay_5x5) {
          index_1 ("210000, 420000, 840000, 1.68e+06, 3.36e+06");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "109693, 165187, 291909, 589386, 1.36449e+06", \
            "110966, 165000, 292431, 594120, 1.3668e+06", \
            "110511, 164626, 292091, 595672, 1.37038e+06", \
            "107775, 164500, 292478, 592841, 1.36805e+06", \
            "144756, 179444, 294066, 595939, 1.36991e+06" \
          );
        }
      }
    }
  }
}
