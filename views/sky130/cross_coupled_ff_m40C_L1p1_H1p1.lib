/* cross_coupled on sky130, fast corner ff_-40C_L1.1_H1.1: post-extraction NLDM (zapshift views) */
library (zapshift_sky130_cross_coupled_ff_m40C_L1p1_H1p1) {
  comment : "zapshift cross_coupled on sky130; post-extraction (Magic, C only) NLDM from templates/benches/liberty.cir.j2 at ff_-40C_L1.1_H1.1" ;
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
  voltage_map (VDDL, 1.98) ;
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
  cell (cross_coupled) {
    area : 359.790 ;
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
    cell_leakage_power : 0.6431 ;
    leakage_power () {
      when : "!IN" ;
      value : 1.0732 ;
    }
    leakage_power () {
      when : "IN" ;
      value : 0.2130 ;
    }
    pin (IN) {
      direction : input ;
      capacitance : 0.01415 ;
      rise_capacitance : 0.01410 ;
      fall_capacitance : 0.01420 ;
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
          values ("1.0275, 1.1307, 1.2328", \
            "1.1487, 1.2520, 1.3540", \
            "1.3770, 1.4803, 1.5824") ;
        }
        rise_transition (zap_3x3) {
          values ("0.2745, 0.4785, 0.6882", \
            "0.2745, 0.4786, 0.6882", \
            "0.2745, 0.4786, 0.6882") ;
        }
        cell_fall (zap_3x3) {
          values ("1.0962, 1.2145, 1.3231", \
            "1.1747, 1.2930, 1.4016", \
            "1.2915, 1.4098, 1.5184") ;
        }
        fall_transition (zap_3x3) {
          values ("0.3117, 0.4810, 0.6534", \
            "0.3117, 0.4810, 0.6534", \
            "0.3118, 0.4810, 0.6534") ;
        }
      }
    }
  }
}
