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
    cell_leakage_power : 1.0981 ;
    leakage_power () {
      when : "!IN & !EN" ;
      value : 0.9491 ;
    }
    leakage_power () {
      when : "!IN & EN" ;
      value : 1.4325 ;
    }
    leakage_power () {
      when : "IN & !EN" ;
      value : 1.5652 ;
    }
    leakage_power () {
      when : "IN & EN" ;
      value : 0.4454 ;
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
          values ("1.9044, 2.0411, 2.1670", \
            "2.0109, 2.1476, 2.2735", \
            "2.2151, 2.3518, 2.4777") ;
        }
        rise_transition (zap_3x3) {
          values ("0.4143, 0.6514, 0.8955", \
            "0.4143, 0.6515, 0.8955", \
            "0.4143, 0.6515, 0.8955") ;
        }
        cell_fall (zap_3x3) {
          values ("1.9533, 2.0999, 2.2423", \
            "2.0766, 2.2233, 2.3657", \
            "2.3844, 2.5311, 2.6734") ;
        }
        fall_transition (zap_3x3) {
          values ("0.3489, 0.5944, 0.8474", \
            "0.3488, 0.5944, 0.8474", \
            "0.3488, 0.5944, 0.8474") ;
        }
      }
      timing () {
        related_pin : "EN" ;
        timing_sense : positive_unate ;
        timing_type : combinational ;
        when : "IN" ;
        sdf_cond : "IN" ;
        cell_rise (zap_3x3) {
          values ("1.9139, 2.0506, 2.1764", \
            "2.0014, 2.1381, 2.2640", \
            "2.1710, 2.3077, 2.4336") ;
        }
        rise_transition (zap_3x3) {
          values ("0.4143, 0.6515, 0.8955", \
            "0.4143, 0.6515, 0.8955", \
            "0.4142, 0.6514, 0.8955") ;
        }
        cell_fall (zap_3x3) {
          values ("1.9867, 2.1334, 2.2757", \
            "2.1116, 2.2582, 2.4006", \
            "2.4263, 2.5729, 2.7153") ;
        }
        fall_transition (zap_3x3) {
          values ("0.3488, 0.5944, 0.8474", \
            "0.3489, 0.5943, 0.8474", \
            "0.3489, 0.5944, 0.8474") ;
        }
      }
    }
  }
}
