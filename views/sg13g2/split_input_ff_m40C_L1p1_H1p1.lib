/* split_input on sg13g2, fast corner ff_-40C_L1.1_H1.1: post-extraction NLDM (zapshift views) */
library (zapshift_sg13g2_split_input_ff_m40C_L1p1_H1p1) {
  comment : "zapshift split_input on sg13g2; post-extraction (Magic, C only) NLDM from templates/benches/liberty.cir.j2 at ff_-40C_L1.1_H1.1" ;
  delay_model : table_lookup ;
  time_unit : "1ns" ;
  voltage_unit : "1V" ;
  current_unit : "1uA" ;
  leakage_power_unit : "1nW" ;
  capacitive_load_unit (1, pf) ;
  pulling_resistance_unit : "1kohm" ;
  nom_process : 1 ;
  nom_temperature : -40 ;
  nom_voltage : 3.63 ;
  operating_conditions (ff_-40C_L1.1_H1.1) {
    process : 1 ;
    temperature : -40 ;
    voltage : 3.63 ;
  }
  default_operating_conditions : ff_-40C_L1.1_H1.1 ;
  voltage_map (VDDL, 1.32) ;
  voltage_map (VDDH, 3.63) ;
  voltage_map (VSS, 0) ;
  input_threshold_pct_rise : 50 ;
  input_threshold_pct_fall : 50 ;
  output_threshold_pct_rise : 50 ;
  output_threshold_pct_fall : 50 ;
  slew_lower_threshold_pct_rise : 10 ;
  slew_upper_threshold_pct_rise : 90 ;
  slew_lower_threshold_pct_fall : 10 ;
  slew_upper_threshold_pct_fall : 90 ;
  slew_derate_from_library : 1 ;
  lu_table_template (zap_3x3) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.1000, 0.5000, 1.5000") ;
    index_2 ("1.0000, 2.0000, 3.0000") ;
  }
  cell (split_input) {
    area : 244.118 ;
    is_level_shifter : true ;
    level_shifter_type : LH ;
    dont_use : false ;
    pg_pin (VDDL) {
      voltage_name : VDDL ;
      pg_type : primary_power ;
    }
    pg_pin (VDDH) {
      voltage_name : VDDH ;
      pg_type : primary_power ;
    }
    pg_pin (VSS) {
      voltage_name : VSS ;
      pg_type : primary_ground ;
    }
    cell_leakage_power : 0.6583 ;
    leakage_power () {
      when : "!IN" ;
      value : 0.9240 ;
    }
    leakage_power () {
      when : "IN" ;
      value : 0.3926 ;
    }
    pin (IN) {
      direction : input ;
      capacitance : 0.03045 ;
      rise_capacitance : 0.03039 ;
      fall_capacitance : 0.03052 ;
      related_power_pin : VDDL ;
      related_ground_pin : VSS ;
      level_shifter_data_pin : true ;
      input_signal_level : VDDL ;
    }
    pin (OUT) {
      direction : output ;
      function : "IN" ;
      max_capacitance : 3 ;
      related_power_pin : VDDH ;
      related_ground_pin : VSS ;
      power_down_function : "!VDDL + !VDDH + VSS" ;
      timing () {
        related_pin : "IN" ;
        timing_sense : positive_unate ;
        timing_type : combinational ;
        cell_rise (zap_3x3) {
          values ("0.9717, 1.0532, 1.1318", \
            "1.0901, 1.1717, 1.2502", \
            "1.2967, 1.3782, 1.4568") ;
        }
        rise_transition (zap_3x3) {
          values ("0.2373, 0.3834, 0.5377", \
            "0.2373, 0.3835, 0.5377", \
            "0.2373, 0.3834, 0.5377") ;
        }
        cell_fall (zap_3x3) {
          values ("1.1787, 1.2882, 1.3970", \
            "1.2811, 1.3906, 1.4994", \
            "1.4725, 1.5819, 1.6908") ;
        }
        fall_transition (zap_3x3) {
          values ("0.2449, 0.4344, 0.6303", \
            "0.2449, 0.4344, 0.6304", \
            "0.2449, 0.4345, 0.6303") ;
        }
      }
    }
  }
}
