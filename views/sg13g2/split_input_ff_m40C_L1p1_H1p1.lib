/* split_input on sg13g2, fast corner ff_-40C_L1.1_H1.1: post-extraction NLDM (zapshift views) */
library (zapshift_sg13g2_split_input_ff_m40C_L1p1_H1p1) {
  comment : "zapshift split_input on sg13g2; post-extraction (Magic, C only) NLDM from templates/benches/liberty.cir.j2 at ff_-40C_L1.1_H1.1" ;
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
  voltage_map (VDDL, 1.32) ;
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
  cell (split_input) {
    area : 249.149 ;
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
    cell_leakage_power : 0.8157 ;
    leakage_power () {
      when : "!IN" ;
      value : 1.0593 ;
    }
    leakage_power () {
      when : "IN" ;
      value : 0.5721 ;
    }
    pin (IN) {
      direction : input ;
      capacitance : 0.02894 ;
      rise_capacitance : 0.02889 ;
      fall_capacitance : 0.02900 ;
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
          values ("1.0553, 1.1397, 1.2201", \
            "1.1697, 1.2541, 1.3345", \
            "1.3711, 1.4555, 1.5359") ;
        }
        rise_transition (zap_3x3) {
          values ("0.2511, 0.3991, 0.5553", \
            "0.2512, 0.3989, 0.5554", \
            "0.2512, 0.3991, 0.5553") ;
        }
        cell_fall (zap_3x3) {
          values ("1.1503, 1.2677, 1.3843", \
            "1.2569, 1.3744, 1.4909", \
            "1.4496, 1.5670, 1.6836") ;
        }
        fall_transition (zap_3x3) {
          values ("0.2657, 0.4678, 0.6767", \
            "0.2657, 0.4677, 0.6767", \
            "0.2657, 0.4677, 0.6767") ;
        }
      }
    }
  }
}
