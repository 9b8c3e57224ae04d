/* split_input_en on sg13g2, fast corner ff_-40C_L1.1_H1.1: post-extraction NLDM (zapshift views) */
library (zapshift_sg13g2_split_input_en_ff_m40C_L1p1_H1p1) {
  comment : "zapshift split_input_en on sg13g2; post-extraction (Magic, C only) NLDM from templates/benches/liberty.cir.j2 at ff_-40C_L1.1_H1.1" ;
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
  cell (split_input_en) {
    area : 325.884 ;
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
    cell_leakage_power : 0.8382 ;
    leakage_power () {
      when : "!IN & !EN" ;
      value : 0.7056 ;
    }
    leakage_power () {
      when : "!IN & EN" ;
      value : 0.9303 ;
    }
    leakage_power () {
      when : "IN & !EN" ;
      value : 1.1625 ;
    }
    leakage_power () {
      when : "IN & EN" ;
      value : 0.5544 ;
    }
    pin (IN) {
      direction : input ;
      capacitance : 0.00517 ;
      rise_capacitance : 0.00515 ;
      fall_capacitance : 0.00519 ;
      related_power_pin : VDDL ;
      related_ground_pin : VSS ;
      level_shifter_data_pin : true ;
      input_signal_level : VDDL ;
    }
    pin (EN) {
      direction : input ;
      capacitance : 0.00569 ;
      rise_capacitance : 0.00568 ;
      fall_capacitance : 0.00571 ;
      related_power_pin : VDDL ;
      related_ground_pin : VSS ;
      level_shifter_enable_pin : true ;
      input_signal_level : VDDL ;
    }
    pin (OUT) {
      direction : output ;
      function : "IN & EN" ;
      max_capacitance : 3 ;
      related_power_pin : VDDH ;
      related_ground_pin : VSS ;
      power_down_function : "!VDDL + !VDDH + VSS" ;
      timing () {
        related_pin : "IN" ;
        timing_sense : positive_unate ;
        timing_type : combinational ;
        when : "EN" ;
        sdf_cond : "EN" ;
        cell_rise (zap_3x3) {
          values ("1.3275, 1.4070, 1.4835", \
            "1.4364, 1.5159, 1.5924", \
            "1.6527, 1.7322, 1.8088") ;
        }
        rise_transition (zap_3x3) {
          values ("0.2272, 0.3710, 0.5222", \
            "0.2273, 0.3710, 0.5222", \
            "0.2272, 0.3710, 0.5222") ;
        }
        cell_fall (zap_3x3) {
          values ("1.0879, 1.1991, 1.3098", \
            "1.2126, 1.3238, 1.4345", \
            "1.4816, 1.5927, 1.7034") ;
        }
        fall_transition (zap_3x3) {
          values ("0.2394, 0.4336, 0.6336", \
            "0.2391, 0.4337, 0.6335", \
            "0.2395, 0.4336, 0.6336") ;
        }
      }
      timing () {
        related_pin : "EN" ;
        timing_sense : positive_unate ;
        timing_type : combinational ;
        when : "IN" ;
        sdf_cond : "IN" ;
        cell_rise (zap_3x3) {
          values ("1.3425, 1.4220, 1.4986", \
            "1.4371, 1.5166, 1.5932", \
            "1.6232, 1.7027, 1.7792") ;
        }
        rise_transition (zap_3x3) {
          values ("0.2274, 0.3712, 0.5221", \
            "0.2272, 0.3710, 0.5222", \
            "0.2272, 0.3711, 0.5222") ;
        }
        cell_fall (zap_3x3) {
          values ("1.1049, 1.2161, 1.3268", \
            "1.2293, 1.3404, 1.4511", \
            "1.5040, 1.6151, 1.7258") ;
        }
        fall_transition (zap_3x3) {
          values ("0.2394, 0.4337, 0.6335", \
            "0.2394, 0.4336, 0.6336", \
            "0.2394, 0.4336, 0.6336") ;
        }
      }
    }
  }
}
