/*
 * immuneclock_slow_1p08V_125C: Liberty view of imc_sclbuf_x1 at corner slow_1p08V_125C
 * (immuneclock library specification, section 6). Written by
 * immuneclock.liberty from ngspice measurements (immuneclock.characterize).
 *
 * Corner: models mos_ss, VDD 1.080 V, 125 C.
 * Netlist source: pex (imc_bias.pex.hrhc.spice, imc_sclbuf_x1.pex.hrhc.spice).
 * Every bench has one imc_bias cell driving the X1's vbn.
 * Settled output levels at this corner (fourth stage of a four-stage X1 chain,
 * DC operating point): high 1.0774 V, low 0.7968 V,
 * swing per side 0.2806 V. The benches drive inp and inn between
 * these levels with complementary linear ramps of equal transition.
 *
 * How each figure is measured:
 * - index_1, input transition: 20-80 % time of the ramp on inp (and on inn).
 * - index_2, output load: a grounded capacitor of this value on each of outp
 *   and outn (both outputs loaded equally).
 * - cell_rise, cell_fall: from the crossing of inp and inn to the crossing of
 *   outp and outn (differential crossings). The 50 % thresholds below stand
 *   for these crossings. outp rises when inp rises (positive_unate); outn
 *   rises when inp falls (negative_unate), so outn's cell_rise is the same
 *   crossing as outp's cell_fall and outn's cell_fall the same as outp's
 *   cell_rise.
 * - rise_transition, fall_transition: 20-80 % of the output's own settled
 *   swing (the levels above), on that output alone.
 * - capacitance of inp and inn: charge delivered by the pin's source over one
 *   whole switching edge and its settling (until the next edge), divided by
 *   the swing, at input transition 80 ps and output load 10 fF;
 *   rise_capacitance on the pin's rising edge, fall_capacitance on its falling
 *   edge, capacitance the greater of the two.
 * - capacitance of vbn: charge delivered into vbn over a +10 mV (rise) and a
 *   -10 mV (fall) step on top of the bias cell's VBN, divided by the step,
 *   inputs held in one settled state; capacitance the greater of the two.
 * - area: SIZE of the cell's LEF (imc_sclbuf_x1.lef).
 * OpenSTA ignores complementary_pin: the pair is timed from the true input
 * inp only; inn carries capacitance.
 */
library (immuneclock_slow_1p08V_125C) {
  delay_model : table_lookup ;
  time_unit : "1ps" ;
  voltage_unit : "1V" ;
  current_unit : "1uA" ;
  pulling_resistance_unit : "1kohm" ;
  leakage_power_unit : "1nW" ;
  capacitive_load_unit (1, ff) ;
  nom_process : 1 ;
  nom_voltage : 1.080 ;
  nom_temperature : 125 ;
  operating_conditions (slow_1p08V_125C) {
    process : 1 ;
    voltage : 1.080 ;
    temperature : 125 ;
  }
  default_operating_conditions : slow_1p08V_125C ;
  voltage_map (VDD, 1.080) ;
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
      capacitance : 9.9647 ;
      rise_capacitance : 9.9611 ;
      fall_capacitance : 9.9647 ;
    }
    pin (inn) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 10.5207 ;
      rise_capacitance : 10.5187 ;
      fall_capacitance : 10.5207 ;
    }
    pin (vbn) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 75.6958 ;
      rise_capacitance : 75.6691 ;
      fall_capacitance : 75.6958 ;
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
            "29.471, 63.434, 98.094", \
            "32.596, 63.173, 90.284", \
            "33.265, 68.980, 100.041" \
          ) ;
        }
        cell_fall (imc_delay_3x3) {
          index_1 ("10.000, 80.000, 160.000") ;
          index_2 ("0.0000, 10.0000, 20.0000") ;
          values ( \
            "28.742, 62.840, 97.040", \
            "32.374, 62.893, 89.603", \
            "33.112, 68.856, 99.626" \
          ) ;
        }
        rise_transition (imc_delay_3x3) {
          index_1 ("10.000, 80.000, 160.000") ;
          index_2 ("0.0000, 10.0000, 20.0000") ;
          values ( \
            "34.954, 92.423, 149.930", \
            "85.309, 114.548, 161.581", \
            "144.503, 163.410, 194.236" \
          ) ;
        }
        fall_transition (imc_delay_3x3) {
          index_1 ("10.000, 80.000, 160.000") ;
          index_2 ("0.0000, 10.0000, 20.0000") ;
          values ( \
            "49.264, 146.579, 239.980", \
            "52.628, 112.802, 206.758", \
            "105.422, 133.050, 204.845" \
          ) ;
        }
      }
    }
    pin (outn) {
      direction : output ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      function : "!inp" ;
      max_capacitance : 20.0000 ;
      timing () {
        related_pin : "inp" ;
        timing_sense : negative_unate ;
        cell_rise (imc_delay_3x3) {
          index_1 ("10.000, 80.000, 160.000") ;
          index_2 ("0.0000, 10.0000, 20.0000") ;
          values ( \
            "28.742, 62.840, 97.040", \
            "32.374, 62.893, 89.603", \
            "33.112, 68.856, 99.626" \
          ) ;
        }
        cell_fall (imc_delay_3x3) {
          index_1 ("10.000, 80.000, 160.000") ;
          index_2 ("0.0000, 10.0000, 20.0000") ;
          values ( \
            "29.471, 63.434, 98.094", \
            "32.596, 63.173, 90.284", \
            "33.265, 68.980, 100.041" \
          ) ;
        }
        rise_transition (imc_delay_3x3) {
          index_1 ("10.000, 80.000, 160.000") ;
          index_2 ("0.0000, 10.0000, 20.0000") ;
          values ( \
            "37.581, 94.558, 151.959", \
            "83.536, 115.553, 163.404", \
            "143.945, 162.202, 195.627" \
          ) ;
        }
        fall_transition (imc_delay_3x3) {
          index_1 ("10.000, 80.000, 160.000") ;
          index_2 ("0.0000, 10.0000, 20.0000") ;
          values ( \
            "51.935, 148.784, 241.930", \
            "53.726, 113.799, 207.796", \
            "106.123, 133.725, 205.584" \
          ) ;
        }
      }
    }
  }
}
