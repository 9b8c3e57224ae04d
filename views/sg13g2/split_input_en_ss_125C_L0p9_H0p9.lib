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
    cell_leakage_power : 3.7677 ;
    leakage_power () {
      when : "!IN & !EN" ;
      value : 3.9980 ;
    }
    leakage_power () {
      when : "!IN & EN" ;
      value : 4.6462 ;
    }
    leakage_power () {
      when : "IN & !EN" ;
      value : 4.2815 ;
    }
    leakage_power () {
      when : "IN & EN" ;
      value : 2.1451 ;
    }
    pin (IN) {
      direction : input ;
      capacitance : 0.00504 ;
      rise_capacitance : 0.00502 ;
      fall_capacitance : 0.00506 ;
      related_power_pin : VDDL ;
      related_ground_pin : VSS ;
      level_shifter_data_pin : true ;
      input_signal_level : VDDL ;
    }
    pin (EN) {
      direction : input ;
      capacitance : 0.00553 ;
      rise_capacitance : 0.00551 ;
      fall_capacitance : 0.00555 ;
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
          values ("3.2778, 3.4620, 3.6390", \
            "3.3997, 3.5839, 3.7609", \
            "3.7141, 3.8983, 4.0753") ;
        }
        rise_transition (zap_3x3) {
          values ("0.5052, 0.8506, 1.2094", \
            "0.5052, 0.8506, 1.2094", \
            "0.5052, 0.8506, 1.2094") ;
        }
        cell_fall (zap_3x3) {
          values ("2.7665, 2.9710, 3.1716", \
            "2.9053, 3.1098, 3.3104", \
            "3.2606, 3.4651, 3.6656") ;
        }
        fall_transition (zap_3x3) {
          values ("0.4704, 0.8407, 1.2207", \
            "0.4703, 0.8407, 1.2206", \
            "0.4703, 0.8407, 1.2207") ;
        }
      }
      timing () {
        related_pin : "EN" ;
        timing_sense : positive_unate ;
        timing_type : combinational ;
        when : "IN" ;
        sdf_cond : "IN" ;
        cell_rise (zap_3x3) {
          values ("3.3157, 3.4998, 3.6769", \
            "3.4416, 3.6258, 3.8028", \
            "3.7388, 3.9229, 4.1000") ;
        }
        rise_transition (zap_3x3) {
          values ("0.5052, 0.8505, 1.2094", \
            "0.5052, 0.8506, 1.2094", \
            "0.5052, 0.8505, 1.2094") ;
        }
        cell_fall (zap_3x3) {
          values ("2.8102, 3.0147, 3.2153", \
            "2.9471, 3.1516, 3.3521", \
            "3.3016, 3.5061, 3.7067") ;
        }
        fall_transition (zap_3x3) {
          values ("0.4704, 0.8407, 1.2207", \
            "0.4704, 0.8407, 1.2207", \
            "0.4704, 0.8407, 1.2207") ;
        }
      }
    }
  }
}
