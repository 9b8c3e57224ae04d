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
    cell_leakage_power : 0.8650 ;
    leakage_power () {
      when : "!IN & !EN" ;
      value : 0.7331 ;
    }
    leakage_power () {
      when : "!IN & EN" ;
      value : 0.9808 ;
    }
    leakage_power () {
      when : "IN & !EN" ;
      value : 1.2109 ;
    }
    leakage_power () {
      when : "IN & EN" ;
      value : 0.5354 ;
    }
    pin (IN) {
      direction : input ;
      capacitance : 0.00518 ;
      rise_capacitance : 0.00516 ;
      fall_capacitance : 0.00520 ;
      related_power_pin : VDDL ;
      related_ground_pin : VSS ;
      level_shifter_data_pin : true ;
      input_signal_level : VDDL ;
    }
    pin (EN) {
      direction : input ;
      capacitance : 0.00610 ;
      rise_capacitance : 0.00609 ;
      fall_capacitance : 0.00612 ;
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
          values ("1.0233, 1.1024, 1.1793", \
            "1.1322, 1.2113, 1.2882", \
            "1.3501, 1.4292, 1.5061") ;
        }
        rise_transition (zap_3x3) {
          values ("0.2118, 0.3605, 0.5146", \
            "0.2118, 0.3605, 0.5145", \
            "0.2118, 0.3605, 0.5146") ;
        }
        cell_fall (zap_3x3) {
          values ("1.3699, 1.4805, 1.5907", \
            "1.4948, 1.6053, 1.7156", \
            "1.7699, 1.8805, 1.9907") ;
        }
        fall_transition (zap_3x3) {
          values ("0.2461, 0.4377, 0.6360", \
            "0.2461, 0.4377, 0.6360", \
            "0.2461, 0.4377, 0.6360") ;
        }
      }
      timing () {
        related_pin : "EN" ;
        timing_sense : positive_unate ;
        timing_type : combinational ;
        when : "IN" ;
        sdf_cond : "IN" ;
        cell_rise (zap_3x3) {
          values ("1.0379, 1.1169, 1.1939", \
            "1.1327, 1.2117, 1.2887", \
            "1.3200, 1.3991, 1.4760") ;
        }
        rise_transition (zap_3x3) {
          values ("0.2120, 0.3603, 0.5146", \
            "0.2118, 0.3605, 0.5145", \
            "0.2118, 0.3605, 0.5146") ;
        }
        cell_fall (zap_3x3) {
          values ("1.3882, 1.4987, 1.6090", \
            "1.5127, 1.6232, 1.7335", \
            "1.7929, 1.9034, 2.0137") ;
        }
        fall_transition (zap_3x3) {
          values ("0.2460, 0.4377, 0.6360", \
            "0.2461, 0.4377, 0.6360", \
            "0.2460, 0.4377, 0.6360") ;
        }
      }
    }
  }
}
