/* split_input_en on sg13g2, slow corner ss_125C_L0.9_H0.9: post-extraction NLDM (zapshift views) */
library (zapshift_sg13g2_split_input_en_ss_125C_L0p9_H0p9) {
  comment : "zapshift split_input_en on sg13g2; post-extraction (Magic, C only) NLDM from templates/benches/liberty.cir.j2 at ss_125C_L0.9_H0.9" ;
  delay_model : table_lookup ;
  time_unit : "1ns" ;
  voltage_unit : "1V" ;
  current_unit : "1uA" ;
  leakage_power_unit : "1nW" ;
  capacitive_load_unit (1, pf) ;
  pulling_resistance_unit : "1kohm" ;
  nom_process : 1 ;
  nom_temperature : 125 ;
  nom_voltage : 2.97 ;
  operating_conditions (ss_125C_L0.9_H0.9) {
    process : 1 ;
    temperature : 125 ;
    voltage : 2.97 ;
  }
  default_operating_conditions : ss_125C_L0.9_H0.9 ;
  voltage_map (VDDL, 1.08) ;
  voltage_map (VDDH, 2.97) ;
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
    cell_leakage_power : 3.8091 ;
    leakage_power () {
      when : "!IN & !EN" ;
      value : 4.0481 ;
    }
    leakage_power () {
      when : "!IN & EN" ;
      value : 4.7676 ;
    }
    leakage_power () {
      when : "IN & !EN" ;
      value : 4.3319 ;
    }
    leakage_power () {
      when : "IN & EN" ;
      value : 2.0886 ;
    }
    pin (IN) {
      direction : input ;
      capacitance : 0.00505 ;
      rise_capacitance : 0.00503 ;
      fall_capacitance : 0.00507 ;
      related_power_pin : VDDL ;
      related_ground_pin : VSS ;
      level_shifter_data_pin : true ;
      input_signal_level : VDDL ;
    }
    pin (EN) {
      direction : input ;
      capacitance : 0.00592 ;
      rise_capacitance : 0.00590 ;
      fall_capacitance : 0.00594 ;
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
          values ("2.5898, 2.7714, 2.9485", \
            "2.7117, 2.8934, 3.0705", \
            "3.0262, 3.2078, 3.3849") ;
        }
        rise_transition (zap_3x3) {
          values ("0.4705, 0.8263, 1.1923", \
            "0.4704, 0.8263, 1.1923", \
            "0.4705, 0.8263, 1.1923") ;
        }
        cell_fall (zap_3x3) {
          values ("3.3605, 3.5651, 3.7656", \
            "3.4994, 3.7039, 3.9044", \
            "3.8546, 4.0592, 4.2596") ;
        }
        fall_transition (zap_3x3) {
          values ("0.4815, 0.8477, 1.2254", \
            "0.4815, 0.8477, 1.2254", \
            "0.4815, 0.8477, 1.2254") ;
        }
      }
      timing () {
        related_pin : "EN" ;
        timing_sense : positive_unate ;
        timing_type : combinational ;
        when : "IN" ;
        sdf_cond : "IN" ;
        cell_rise (zap_3x3) {
          values ("2.6266, 2.8082, 2.9853", \
            "2.7527, 2.9343, 3.1114", \
            "3.0502, 3.2318, 3.4089") ;
        }
        rise_transition (zap_3x3) {
          values ("0.4706, 0.8263, 1.1923", \
            "0.4704, 0.8263, 1.1923", \
            "0.4706, 0.8263, 1.1923") ;
        }
        cell_fall (zap_3x3) {
          values ("3.4075, 3.6120, 3.8125", \
            "3.5445, 3.7490, 3.9494", \
            "3.8991, 4.1036, 4.3041") ;
        }
        fall_transition (zap_3x3) {
          values ("0.4815, 0.8478, 1.2254", \
            "0.4814, 0.8478, 1.2254", \
            "0.4814, 0.8478, 1.2254") ;
        }
      }
    }
  }
}
