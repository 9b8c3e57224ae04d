/* cross_coupled on sky130, slow corner ss_125C_L0.9_H0.9: post-extraction NLDM (zapshift views) */
library (zapshift_sky130_cross_coupled_ss_125C_L0p9_H0p9) {
  comment : "zapshift cross_coupled on sky130; post-extraction (Magic, C only) NLDM from templates/benches/liberty.cir.j2 at ss_125C_L0.9_H0.9" ;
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
  cell (cross_coupled) {
    area : 577.860 ;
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
    cell_leakage_power : 10.4526 ;
    leakage_power () {
      when : "!IN" ;
      value : 2.9420 ;
    }
    leakage_power () {
      when : "IN" ;
      value : 17.9632 ;
    }
    pin (IN) {
      direction : input ;
      capacitance : 0.01496 ;
      rise_capacitance : 0.01491 ;
      fall_capacitance : 0.01502 ;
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
          values ("1.3371, 1.5632, 1.7823", \
            "1.4810, 1.7071, 1.9263", \
            "1.8519, 2.0780, 2.2972") ;
        }
        rise_transition (zap_3x3) {
          values ("0.6105, 1.0616, 1.5244", \
            "0.6105, 1.0617, 1.5244", \
            "0.6105, 1.0616, 1.5244") ;
        }
        cell_fall (zap_3x3) {
          values ("2.9021, 3.1587, 3.4098", \
            "2.9867, 3.2433, 3.4943", \
            "3.1037, 3.3603, 3.6113") ;
        }
        fall_transition (zap_3x3) {
          values ("0.6041, 1.0646, 1.5370", \
            "0.6041, 1.0645, 1.5370", \
            "0.6041, 1.0646, 1.5370") ;
        }
      }
    }
  }
}
