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
    cell_leakage_power : 0.8756 ;
    leakage_power () {
      when : "!IN & !EN" ;
      value : 0.4775 ;
    }
    leakage_power () {
      when : "!IN & EN" ;
      value : 0.7675 ;
    }
    leakage_power () {
      when : "IN & !EN" ;
      value : 1.8110 ;
    }
    leakage_power () {
      when : "IN & EN" ;
      value : 0.4466 ;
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
      capacitance : 0.00449 ;
      rise_capacitance : 0.00447 ;
      fall_capacitance : 0.00451 ;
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
          values ("0.9123, 1.0076, 1.1002", \
            "0.9965, 1.0918, 1.1844", \
            "1.0871, 1.1824, 1.2750") ;
        }
        rise_transition (zap_3x3) {
          values ("0.2645, 0.4442, 0.6298", \
            "0.2644, 0.4441, 0.6299", \
            "0.2645, 0.4442, 0.6298") ;
        }
        cell_fall (zap_3x3) {
          values ("1.2829, 1.4011, 1.5170", \
            "1.4021, 1.5204, 1.6362", \
            "1.6663, 1.7846, 1.9005") ;
        }
        fall_transition (zap_3x3) {
          values ("0.2678, 0.4625, 0.6629", \
            "0.2678, 0.4625, 0.6629", \
            "0.2678, 0.4625, 0.6629") ;
        }
      }
      timing () {
        related_pin : "EN" ;
        timing_sense : positive_unate ;
        timing_type : combinational ;
        when : "IN" ;
        sdf_cond : "IN" ;
        cell_rise (zap_3x3) {
          values ("0.9178, 1.0131, 1.1057", \
            "0.9822, 1.0775, 1.1701", \
            "1.0621, 1.1574, 1.2500") ;
        }
        rise_transition (zap_3x3) {
          values ("0.2644, 0.4442, 0.6299", \
            "0.2645, 0.4442, 0.6298", \
            "0.2644, 0.4441, 0.6299") ;
        }
        cell_fall (zap_3x3) {
          values ("1.3120, 1.4303, 1.5462", \
            "1.4324, 1.5507, 1.6665", \
            "1.7124, 1.8306, 1.9465") ;
        }
        fall_transition (zap_3x3) {
          values ("0.2678, 0.4625, 0.6629", \
            "0.2678, 0.4625, 0.6629", \
            "0.2680, 0.4626, 0.6630") ;
        }
      }
    }
  }
}
