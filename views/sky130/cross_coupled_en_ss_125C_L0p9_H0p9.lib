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
    area : 443.180 ;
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
    cell_leakage_power : 11.9599 ;
    leakage_power () {
      when : "!IN & !EN" ;
      value : 11.7274 ;
    }
    leakage_power () {
      when : "!IN & EN" ;
      value : 11.9195 ;
    }
    leakage_power () {
      when : "IN & !EN" ;
      value : 12.3390 ;
    }
    leakage_power () {
      when : "IN & EN" ;
      value : 11.8537 ;
    }
    pin (IN) {
      direction : input ;
      capacitance : 0.00472 ;
      rise_capacitance : 0.00470 ;
      fall_capacitance : 0.00474 ;
      related_power_pin : VDDL ;
      related_ground_pin : VSS ;
      level_shifter_data_pin : true ;
      input_signal_level : VDDL ;
    }
    pin (EN) {
      direction : input ;
      capacitance : 0.00442 ;
      rise_capacitance : 0.00440 ;
      fall_capacitance : 0.00444 ;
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
          values ("2.8629, 3.0593, 3.2366", \
            "2.9789, 3.1753, 3.3526", \
            "3.2690, 3.4654, 3.6427") ;
        }
        rise_transition (zap_3x3) {
          values ("0.6088, 0.9428, 1.2839", \
            "0.6088, 0.9431, 1.2841", \
            "0.6088, 0.9430, 1.2841") ;
        }
        cell_fall (zap_3x3) {
          values ("2.7973, 2.9989, 3.1936", \
            "2.9184, 3.1201, 3.3147", \
            "3.2267, 3.4283, 3.6230") ;
        }
        fall_transition (zap_3x3) {
          values ("0.5033, 0.8534, 1.2134", \
            "0.5033, 0.8533, 1.2134", \
            "0.5033, 0.8533, 1.2134") ;
        }
      }
      timing () {
        related_pin : "EN" ;
        timing_sense : positive_unate ;
        timing_type : combinational ;
        when : "IN" ;
        sdf_cond : "IN" ;
        cell_rise (zap_3x3) {
          values ("2.8791, 3.0755, 3.2528", \
            "2.9881, 3.1845, 3.3618", \
            "3.2290, 3.4255, 3.6027") ;
        }
        rise_transition (zap_3x3) {
          values ("0.6088, 0.9431, 1.2841", \
            "0.6088, 0.9431, 1.2841", \
            "0.6088, 0.9430, 1.2841") ;
        }
        cell_fall (zap_3x3) {
          values ("2.8345, 3.0362, 3.2308", \
            "2.9570, 3.1587, 3.3533", \
            "3.2689, 3.4706, 3.6652") ;
        }
        fall_transition (zap_3x3) {
          values ("0.5033, 0.8533, 1.2133", \
            "0.5033, 0.8534, 1.2134", \
            "0.5033, 0.8534, 1.2134") ;
        }
      }
    }
  }
}
