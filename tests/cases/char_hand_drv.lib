/* char_hand_drv.lib: apsis char's tt_1p20V_25C Liberty cut down to sap_drv_x1
   and the area of dly_se_x1, for tests/unit/test_char_hand.py */

library (apsis_tt_1p20V_25C) {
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
  nom_temperature : 25;
  nom_voltage : 1.2;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  operating_conditions (tt_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : tt_1p20V_25C;
  cell (sap_drv_x1) {
    area : 7.2576;
    cell_footprint : "sap_drv";
    cell_leakage_power : 40.1617;
    leakage_power () {
      value : 47.9944;
      when : "!GO";
    }
    leakage_power () {
      value : 32.329;
      when : "GO";
    }
    pin (GO) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_transition : 0.32;
      capacitance : 0.00152908;
      rise_capacitance : 0.00152974;
      fall_capacitance : 0.00152843;
    }
    pin (ROOT) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "GO";
      max_capacitance : 0.03;
      timing () {
        related_pin : "GO";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.02, 0.04, 0.08, 0.16, 0.32");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0557205, 0.0635721, 0.0768857, 0.10595, 0.179695", \
            "0.0633776, 0.0711781, 0.0845468, 0.113824, 0.187475", \
            "0.078905, 0.0866978, 0.100031, 0.129186, 0.203495", \
            "0.103227, 0.111934, 0.125928, 0.155227, 0.229068", \
            "0.134601, 0.145357, 0.16063, 0.190613, 0.264463" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.04, 0.08, 0.16, 0.32");
          index_2 ("0.0005, 0.002, 0.005, 0.012, 0.03");
          values ( \
            "0.0783186, 0.0927307, 0.117941, 0.173103, 0.312524", \
            "0.0866494, 0.100946, 0.126064, 0.18142, 0.320831", \
            "0.104266, 0.118488, 0.143532, 0.198825, 0.338621", \
            "0.137065, 0.151138, 0.175964, 0.231275, 0.371188", \
            "0.18402, 0.199509, 0.225109, 0.280373, 0.420033" \
          );
        }
      }
    }
  }
  cell (dly_se_x1) {
    area : 23.5872;
    cell_footprint : "dly_se";
  }
}
