/* cross_coupled_en on sky130, slow corner ss_125C_L0.9_H0.9: post-extraction NLDM (zapshift views) */
library (zapshift_sky130_cross_coupled_en_ss_125C_L0p9_H0p9) {
  comment : "zapshift cross_coupled_en on sky130; post-extraction (Magic, C only) NLDM from templates/benches/liberty.cir.j2 at ss_125C_L0.9_H0.9" ;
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
  voltage_map (VDDL, 1.62) ;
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
  cell (cross_coupled_en) {
    area : 435.960 ;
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
    cell_leakage_power : 12.9285 ;
    leakage_power () {
      when : "!IN & !EN" ;
      value : 13.0288 ;
    }
    leakage_power () {
      when : "!IN & EN" ;
      value : 13.1274 ;
    }
    leakage_power () {
      when : "IN & !EN" ;
      value : 13.9625 ;
    }
    leakage_power () {
      when : "IN & EN" ;
      value : 11.5953 ;
    }
    pin (IN) {
      direction : input ;
      capacitance : 0.00471 ;
      rise_capacitance : 0.00469 ;
      fall_capacitance : 0.00473 ;
      related_power_pin : VDDL ;
      related_ground_pin : VSS ;
      level_shifter_data_pin : true ;
      input_signal_level : VDDL ;
    }
    pin (EN) {
      direction : input ;
      capacitance : 0.00441 ;
      rise_capacitance : 0.00439 ;
      fall_capacitance : 0.00443 ;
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
          values ("1.8543, 2.0327, 2.2027", \
            "1.9702, 2.1486, 2.3186", \
            "2.2531, 2.4315, 2.6014") ;
        }
        rise_transition (zap_3x3) {
          values ("0.5110, 0.8529, 1.2047", \
            "0.5110, 0.8531, 1.2050", \
            "0.5111, 0.8532, 1.2050") ;
        }
        cell_fall (zap_3x3) {
          values ("2.5019, 2.7034, 2.8981", \
            "2.6228, 2.8244, 3.0190", \
            "2.9301, 3.1316, 3.3263") ;
        }
        fall_transition (zap_3x3) {
          values ("0.5004, 0.8513, 1.2120", \
            "0.5004, 0.8514, 1.2120", \
            "0.5004, 0.8514, 1.2121") ;
        }
      }
      timing () {
        related_pin : "EN" ;
        timing_sense : positive_unate ;
        timing_type : combinational ;
        when : "IN" ;
        sdf_cond : "IN" ;
        cell_rise (zap_3x3) {
          values ("1.8705, 2.0489, 2.2189", \
            "1.9788, 2.1572, 2.3272", \
            "2.2141, 2.3925, 2.5625") ;
        }
        rise_transition (zap_3x3) {
          values ("0.5110, 0.8531, 1.2050", \
            "0.5111, 0.8532, 1.2050", \
            "0.5111, 0.8531, 1.2050") ;
        }
        cell_fall (zap_3x3) {
          values ("2.5437, 2.7452, 2.9399", \
            "2.6660, 2.8675, 3.0621", \
            "2.9770, 3.1786, 3.3732") ;
        }
        fall_transition (zap_3x3) {
          values ("0.5003, 0.8513, 1.2120", \
            "0.5004, 0.8514, 1.2120", \
            "0.5004, 0.8513, 1.2120") ;
        }
      }
    }
  }
}
