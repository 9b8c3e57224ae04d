/* cross_coupled_en on sky130, typical corner tt_27C_L1_H1: post-extraction NLDM (zapshift views) */
library (zapshift_sky130_cross_coupled_en_tt_27C_L1_H1) {
  comment : "zapshift cross_coupled_en on sky130; post-extraction (Magic, C only) NLDM from templates/benches/liberty.cir.j2 at tt_27C_L1_H1" ;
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
    cell_leakage_power : 1.2812 ;
    leakage_power () {
      when : "!IN & !EN" ;
      value : 0.9779 ;
    }
    leakage_power () {
      when : "!IN & EN" ;
      value : 1.4044 ;
    }
    leakage_power () {
      when : "IN & !EN" ;
      value : 2.2978 ;
    }
    leakage_power () {
      when : "IN & EN" ;
      value : 0.4449 ;
    }
    pin (IN) {
      direction : input ;
      capacitance : 0.00474 ;
      rise_capacitance : 0.00472 ;
      fall_capacitance : 0.00476 ;
      related_power_pin : VDDL ;
      related_ground_pin : VSS ;
      level_shifter_data_pin : true ;
      input_signal_level : VDDL ;
    }
    pin (EN) {
      direction : input ;
      capacitance : 0.00445 ;
      rise_capacitance : 0.00443 ;
      fall_capacitance : 0.00447 ;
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
          values ("1.2454, 1.3728, 1.4958", \
            "1.3516, 1.4790, 1.6019", \
            "1.5405, 1.6679, 1.7908") ;
        }
        rise_transition (zap_3x3) {
          values ("0.3567, 0.6004, 0.8517", \
            "0.3567, 0.6005, 0.8517", \
            "0.3567, 0.6004, 0.8517") ;
        }
        cell_fall (zap_3x3) {
          values ("1.7457, 1.8924, 2.0348", \
            "1.8692, 2.0158, 2.1582", \
            "2.1752, 2.3218, 2.4642") ;
        }
        fall_transition (zap_3x3) {
          values ("0.3470, 0.5932, 0.8466", \
            "0.3470, 0.5932, 0.8466", \
            "0.3470, 0.5932, 0.8467") ;
        }
      }
      timing () {
        related_pin : "EN" ;
        timing_sense : positive_unate ;
        timing_type : combinational ;
        when : "IN" ;
        sdf_cond : "IN" ;
        cell_rise (zap_3x3) {
          values ("1.2548, 1.3822, 1.5052", \
            "1.3411, 1.4686, 1.5915", \
            "1.5013, 1.6288, 1.7517") ;
        }
        rise_transition (zap_3x3) {
          values ("0.3567, 0.6004, 0.8517", \
            "0.3567, 0.6005, 0.8517", \
            "0.3566, 0.6005, 0.8517") ;
        }
        cell_fall (zap_3x3) {
          values ("1.7821, 1.9287, 2.0711", \
            "1.9070, 2.0536, 2.1960", \
            "2.2210, 2.3676, 2.5100") ;
        }
        fall_transition (zap_3x3) {
          values ("0.3471, 0.5932, 0.8466", \
            "0.3470, 0.5932, 0.8466", \
            "0.3470, 0.5932, 0.8466") ;
        }
      }
    }
  }
}
