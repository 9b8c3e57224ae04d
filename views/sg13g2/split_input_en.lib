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
    cell_leakage_power : 0.6225 ;
    leakage_power () {
      when : "!IN & !EN" ;
      value : 0.3574 ;
    }
    leakage_power () {
      when : "!IN & EN" ;
      value : 0.6705 ;
    }
    leakage_power () {
      when : "IN & !EN" ;
      value : 0.9182 ;
    }
    leakage_power () {
      when : "IN & EN" ;
      value : 0.5439 ;
    }
    pin (IN) {
      direction : input ;
      capacitance : 0.00511 ;
      rise_capacitance : 0.00509 ;
      fall_capacitance : 0.00513 ;
      related_power_pin : VDDL ;
      related_ground_pin : VSS ;
      level_shifter_data_pin : true ;
      input_signal_level : VDDL ;
    }
    pin (EN) {
      direction : input ;
      capacitance : 0.00600 ;
      rise_capacitance : 0.00598 ;
      fall_capacitance : 0.00602 ;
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
          values ("1.5425, 1.6589, 1.7725", \
            "1.6599, 1.7763, 1.8899", \
            "1.9433, 2.0597, 2.1733") ;
        }
        rise_transition (zap_3x3) {
          values ("0.3040, 0.5282, 0.7595", \
            "0.3040, 0.5282, 0.7595", \
            "0.3040, 0.5282, 0.7595") ;
        }
        cell_fall (zap_3x3) {
          values ("2.0643, 2.2071, 2.3481", \
            "2.1972, 2.3399, 2.4809", \
            "2.5290, 2.6717, 2.8127") ;
        }
        fall_transition (zap_3x3) {
          values ("0.3259, 0.5758, 0.8341", \
            "0.3259, 0.5758, 0.8341", \
            "0.3259, 0.5758, 0.8341") ;
        }
      }
      timing () {
        related_pin : "EN" ;
        timing_sense : positive_unate ;
        timing_type : combinational ;
        when : "IN" ;
        sdf_cond : "IN" ;
        cell_rise (zap_3x3) {
          values ("1.5653, 1.6817, 1.7953", \
            "1.6772, 1.7936, 1.9072", \
            "1.9348, 2.0511, 2.1648") ;
        }
        rise_transition (zap_3x3) {
          values ("0.3041, 0.5281, 0.7594", \
            "0.3041, 0.5282, 0.7594", \
            "0.3040, 0.5282, 0.7595") ;
        }
        cell_fall (zap_3x3) {
          values ("2.0935, 2.2363, 2.3773", \
            "2.2252, 2.3679, 2.5089", \
            "2.5584, 2.7011, 2.8421") ;
        }
        fall_transition (zap_3x3) {
          values ("0.3259, 0.5758, 0.8341", \
            "0.3259, 0.5758, 0.8341", \
            "0.3259, 0.5758, 0.8341") ;
        }
      }
    }
  }
}
