/* cross_coupled on sky130, typical corner tt_27C_L1_H1: post-extraction NLDM (zapshift views) */
library (zapshift_sky130_cross_coupled_tt_27C_L1_H1) {
  comment : "zapshift cross_coupled on sky130; post-extraction (Magic, C only) NLDM from templates/benches/liberty.cir.j2 at tt_27C_L1_H1" ;
  delay_model : table_lookup ;
  time_unit : "1ns" ;
  voltage_unit : "1V" ;
  current_unit : "1uA" ;
  leakage_power_unit : "1nW" ;
  capacitive_load_unit (1, pf) ;
  pulling_resistance_unit : "1kohm" ;
  nom_process : 1 ;
  nom_temperature : 27 ;
  nom_voltage : 3.3 ;
  operating_conditions (tt_27C_L1_H1) {
    process : 1 ;
    temperature : 27 ;
    voltage : 3.3 ;
  }
  default_operating_conditions : tt_27C_L1_H1 ;
  voltage_map (VDDL, 1.8) ;
  voltage_map (VDDH, 3.3) ;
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
    cell_leakage_power : 0.7755 ;
    leakage_power () {
      when : "!IN" ;
      value : 0.4780 ;
    }
    leakage_power () {
      when : "IN" ;
      value : 1.0730 ;
    }
    pin (IN) {
      direction : input ;
      capacitance : 0.01533 ;
      rise_capacitance : 0.01527 ;
      fall_capacitance : 0.01538 ;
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
          values ("1.5785, 1.7228, 1.8645", \
            "1.7149, 1.8592, 2.0009", \
            "2.0064, 2.1507, 2.2924") ;
        }
        rise_transition (zap_3x3) {
          values ("0.3857, 0.6739, 0.9696", \
            "0.3857, 0.6740, 0.9696", \
            "0.3857, 0.6740, 0.9696") ;
        }
        cell_fall (zap_3x3) {
          values ("1.4739, 1.6264, 1.7643", \
            "1.5692, 1.7217, 1.8596", \
            "1.6927, 1.8452, 1.9831") ;
        }
        fall_transition (zap_3x3) {
          values ("0.4145, 0.6348, 0.8578", \
            "0.4145, 0.6349, 0.8578", \
            "0.4145, 0.6349, 0.8579") ;
        }
      }
    }
  }
}
