/* Damaged copy of imc_sclbuf_x1__typ_1p20V_25C.lib for the views tests: cut
 * inside the first table, a number garbled, the closing braces missing. */
library (immuneclock_typ_1p20V_25C) {
  delay_model : table_lookup ;
  time_unit : "1ps" ;
  voltage_unit : "1V" ;
  current_unit : "1uA" ;
  pulling_resistance_unit : "1kohm" ;
  leakage_power_unit : "1nW" ;
  capacitive_load_unit (1, ff) ;
  nom_process : 1 ;
  nom_voltage : 1.200 ;
  nom_temperature : 25 ;
  operating_conditions (typ_1p20V_25C) {
    process : 1 ;
    voltage : 1.200 ;
    temperature : 25 ;
  }
  default_operating_conditions : typ_1p20V_25C ;
  voltage_map (VDD, 1.200) ;
  voltage_map (VSS, 0) ;
  input_threshold_pct_rise : 50 ;
  input_threshold_pct_fall : 50 ;
  output_threshold_pct_rise : 50 ;
  output_threshold_pct_fall : 50 ;
  slew_lower_threshold_pct_rise : 20 ;
  slew_upper_threshold_pct_rise : 80 ;
  slew_lower_threshold_pct_fall : 20 ;
  slew_upper_threshold_pct_fall : 80 ;
  slew_derate_from_library : 1 ;
  default_max_transition : 160.000 ;
  lu_table_template (imc_delay_3x3) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("10.000, 80.000, 160.000") ;
    index_2 ("0.0000, 10.0000, 20.0000") ;
  }
  cell (imc_sclbuf_x1) {
    area : 91.9296 ;
    dont_touch : true ;
    pg_pin (VDD) {
      voltage_name : VDD ;
      pg_type : primary_power ;
    }
    pg_pin (VSS) {
      voltage_name : VSS ;
      pg_type : primary_ground ;
    }
    pin (inp) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 10.19#4 ;
      rise_capacitance : 10.1882 ;
      fall_capacitance : 10.19#4 ;
    }
    pin (inn) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 10.6932 ;
      rise_capacitance : 10.6889 ;
      fall_capacitance : 10.6932 ;
    }
    pin (vbn) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 84.6601 ;
      rise_capacitance : 84.6364 ;
      fall_capacitance : 84.6601 ;
    }
    pin (outp) {
      direction : output ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      function : "inp" ;
      max_capacitance : 20.0000 ;
      timing () {
        related_pin : "inp" ;
        timing_sense : positive_unate ;
        cell_rise (imc_delay_3x3) {
          index_1 ("10.000, 80.000, 160.000") ;
          index_2 ("0.0000, 10.0000, 20.0000") ;
          values ( \
            "19.069, 41.418, 
  ^^ garbage ((
