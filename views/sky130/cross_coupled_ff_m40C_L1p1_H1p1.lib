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
    area : 338.990 ;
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
    cell_leakage_power : 0.5583 ;
    leakage_power () {
      when : "!IN" ;
      value : 0.7013 ;
    }
    leakage_power () {
      when : "IN" ;
      value : 0.4152 ;
    }
    pin (IN) {
      direction : input ;
      capacitance : 0.01558 ;
      rise_capacitance : 0.01554 ;
      fall_capacitance : 0.01563 ;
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
          values ("1.1483, 1.2554, 1.3610", \
            "1.2675, 1.3746, 1.4802", \
            "1.4926, 1.5996, 1.7052") ;
        }
        rise_transition (zap_3x3) {
          values ("0.2849, 0.4965, 0.7139", \
            "0.2849, 0.4966, 0.7139", \
            "0.2849, 0.4966, 0.7139") ;
        }
        cell_fall (zap_3x3) {
          values ("1.0813, 1.2011, 1.3110", \
            "1.1606, 1.2804, 1.3903", \
            "1.2681, 1.3879, 1.4977") ;
        }
        fall_transition (zap_3x3) {
          values ("0.3167, 0.4879, 0.6623", \
            "0.3167, 0.4879, 0.6623", \
            "0.3167, 0.4879, 0.6623") ;
        }
      }
    }
  }
}
