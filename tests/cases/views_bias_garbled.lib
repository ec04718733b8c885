/* Damaged copy of imc_bias__typ_1p20V_25C.lib for the bias views tests: a
 * number garbled (cell_leakage_power), cut inside pin vbn, the closing braces
 * missing. */
library (imc_bias__typ_1p20V_25C) {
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
  cell (imc_bias) {
    area : 67.7376 ;
    dont_touch : true ;
    cell_leakage_power : 69171.7O ;
    pg_pin (VDD) {
      voltage_name : VDD ;
      pg_type : primary_power ;
    }
    pg_pin (VSS) {
      voltage_name : VSS ;
      pg_type : primary_ground ;
    }
    pin (vbn) {
      direction : out
