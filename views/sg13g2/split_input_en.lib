/* split_input_en on sg13g2, typical corner tt_27C_L1_H1: post-extraction NLDM (zapshift views) */
library (zapshift_sg13g2_split_input_en_tt_27C_L1_H1) {
  comment : "zapshift split_input_en on sg13g2; post-extraction (Magic, C only) NLDM from templates/benches/liberty.cir.j2 at tt_27C_L1_H1" ;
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
  voltage_map (VDDL, 1.2) ;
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
    cell_leakage_power : 0.5919 ;
    leakage_power () {
      when : "!IN & !EN" ;
      value : 0.3306 ;
    }
    leakage_power () {
      when : "!IN & EN" ;
      value : 0.6126 ;
    }
    leakage_power () {
      when : "IN & !EN" ;
      value : 0.8599 ;
    }
    leakage_power () {
      when : "IN & EN" ;
      value : 0.5647 ;
    }
    pin (IN) {
      direction : input ;
      capacitance : 0.00510 ;
      rise_capacitance : 0.00508 ;
      fall_capacitance : 0.00512 ;
      related_power_pin : VDDL ;
      related_ground_pin : VSS ;
      level_shifter_data_pin : true ;
      input_signal_level : VDDL ;
    }
    pin (EN) {
      direction : input ;
      capacitance : 0.00560 ;
      rise_capacitance : 0.00559 ;
      fall_capacitance : 0.00562 ;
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
          values ("1.9679, 2.0852, 2.1985", \
            "2.0853, 2.2027, 2.3160", \
            "2.3675, 2.4848, 2.5981") ;
        }
        rise_transition (zap_3x3) {
          values ("0.3256, 0.5431, 0.7699", \
            "0.3256, 0.5431, 0.7699", \
            "0.3256, 0.5432, 0.7699") ;
        }
        cell_fall (zap_3x3) {
          values ("1.6730, 1.8160, 1.9573", \
            "1.8059, 1.9489, 2.0902", \
            "2.1360, 2.2790, 2.4203") ;
        }
        fall_transition (zap_3x3) {
          values ("0.3176, 0.5706, 0.8308", \
            "0.3175, 0.5705, 0.8309", \
            "0.3175, 0.5706, 0.8308") ;
        }
      }
      timing () {
        related_pin : "EN" ;
        timing_sense : positive_unate ;
        timing_type : combinational ;
        when : "IN" ;
        sdf_cond : "IN" ;
        cell_rise (zap_3x3) {
          values ("1.9913, 2.1087, 2.2220", \
            "2.1031, 2.2205, 2.3338", \
            "2.3596, 2.4769, 2.5902") ;
        }
        rise_transition (zap_3x3) {
          values ("0.3256, 0.5432, 0.7699", \
            "0.3256, 0.5431, 0.7699", \
            "0.3256, 0.5431, 0.7698") ;
        }
        cell_fall (zap_3x3) {
          values ("1.7001, 1.8431, 1.9844", \
            "1.8317, 1.9748, 2.1160", \
            "2.1636, 2.3067, 2.4479") ;
        }
        fall_transition (zap_3x3) {
          values ("0.3175, 0.5706, 0.8308", \
            "0.3176, 0.5706, 0.8308", \
            "0.3175, 0.5706, 0.8308") ;
        }
      }
    }
  }
}
