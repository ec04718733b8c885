/*
 * imc_bias__typ_1p20V_25C: Liberty view of imc_bias at corner typ_1p20V_25C
 * (immuneclock library specification, section 6). Written by
 * immuneclock.liberty from ngspice measurements (immuneclock.characterize).
 *
 * Corner: models mos_tt, VDD 1.200 V, 25 C.
 * Netlist source: pex (imc_bias.pex.spice).
 *
 * imc_bias has no logic: it is the NMOS mirror reference for the SCL tails,
 * and vbn is an analog bias voltage, not a logic signal. So the cell has no
 * timing arcs and vbn no function. Section 6 of the specification gives cells
 * with no logic a stated DC test instead of timing: the bias_dc gate (VBN, the
 * reference current and the mirrored tail current in their stated windows, on
 * the extracted netlist at every corner) stands in their place.
 *
 * How each figure is measured:
 * - DC operating point of the bias cell alone on its own supply (vbn drives
 *   only gates, which draw no DC current): VBN 0.4754 V, VDD current 70.6912 uA.
 * - cell_leakage_power: the static power, VDD x that current. The mirror
 *   reference conducts all the time, so the cell draws this power whenever it
 *   is supplied; it is written as Liberty's cell_leakage_power.
 * - area: SIZE of the cell's LEF (imc_bias.lef).
 */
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
    area : 48.9888 ;
    dont_touch : true ;
    cell_leakage_power : 84829.39 ;
    pg_pin (VDD) {
      voltage_name : VDD ;
      pg_type : primary_power ;
    }
    pg_pin (VSS) {
      voltage_name : VSS ;
      pg_type : primary_ground ;
    }
    pin (vbn) {
      direction : output ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
    }
  }
}
