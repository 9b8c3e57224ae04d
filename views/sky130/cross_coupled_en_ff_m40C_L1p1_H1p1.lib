/* cross_coupled_en on sky130, fast corner ff_-40C_L1.1_H1.1: post-extraction NLDM (zapshift views) */
library (zapshift_sky130_cross_coupled_en_ff_m40C_L1p1_H1p1) {
  comment : "zapshift cross_coupled_en on sky130; post-extraction (Magic, C only) NLDM from templates/benches/liberty.cir.j2 at ff_-40C_L1.1_H1.1" ;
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
    cell_leakage_power : 0.9744 ;
    leakage_power () {
      when : "!IN & !EN" ;
      value : 0.4770 ;
    }
    leakage_power () {
      when : "!IN & EN" ;
      value : 1.7772 ;
    }
    leakage_power () {
      when : "IN & !EN" ;
      value : 1.2186 ;
    }
    leakage_power () {
      when : "IN & EN" ;
      value : 0.4250 ;
    }
    pin (IN) {
      direction : input ;
      capacitance : 0.00477 ;
      rise_capacitance : 0.00475 ;
      fall_capacitance : 0.00479 ;
      related_power_pin : VDDL ;
      related_ground_pin : VSS ;
      level_shifter_data_pin : true ;
      input_signal_level : VDDL ;
    }
    pin (EN) {
      direction : input ;
      capacitance : 0.00450 ;
      rise_capacitance : 0.00448 ;
      fall_capacitance : 0.00452 ;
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
          values ("1.3526, 1.4527, 1.5464", \
            "1.4404, 1.5405, 1.6342", \
            "1.5445, 1.6446, 1.7383") ;
        }
        rise_transition (zap_3x3) {
          values ("0.3008, 0.4752, 0.6561", \
            "0.3009, 0.4752, 0.6561", \
            "0.3009, 0.4752, 0.6561") ;
        }
        cell_fall (zap_3x3) {
          values ("1.4340, 1.5522, 1.6680", \
            "1.5530, 1.6711, 1.7869", \
            "1.8198, 1.9380, 2.0538") ;
        }
        fall_transition (zap_3x3) {
          values ("0.2693, 0.4633, 0.6635", \
            "0.2692, 0.4633, 0.6635", \
            "0.2693, 0.4633, 0.6635") ;
        }
      }
      timing () {
        related_pin : "EN" ;
        timing_sense : positive_unate ;
        timing_type : combinational ;
        when : "IN" ;
        sdf_cond : "IN" ;
        cell_rise (zap_3x3) {
          values ("1.3583, 1.4584, 1.5521", \
            "1.4252, 1.5253, 1.6190", \
            "1.5159, 1.6160, 1.7097") ;
        }
        rise_transition (zap_3x3) {
          values ("0.3009, 0.4752, 0.6561", \
            "0.3008, 0.4752, 0.6561", \
            "0.3009, 0.4752, 0.6561") ;
        }
        cell_fall (zap_3x3) {
          values ("1.4609, 1.5791, 1.6949", \
            "1.5810, 1.6992, 1.8150", \
            "1.8618, 1.9799, 2.0958") ;
        }
        fall_transition (zap_3x3) {
          values ("0.2692, 0.4634, 0.6635", \
            "0.2692, 0.4634, 0.6635", \
            "0.2694, 0.4634, 0.6635") ;
        }
      }
    }
  }
}
