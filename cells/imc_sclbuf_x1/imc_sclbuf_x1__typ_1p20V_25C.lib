/*
 * immuneclock_typ_1p20V_25C: Liberty view of imc_sclbuf_x1 at corner typ_1p20V_25C
 * (immuneclock library specification, section 6). Written by
 * immuneclock.liberty from ngspice measurements (immuneclock.characterize).
 *
 * Corner: models mos_tt, VDD 1.200 V, 25 C.
 * Netlist source: pex (imc_bias.pex.spice, imc_sclbuf_x1.pex.spice).
 * Every bench has one imc_bias cell driving the X1's vbn.
 * Settled output levels at this corner (fourth stage of a four-stage X1 chain,
 * DC operating point): high 1.1991 V, low 0.8693 V,
 * swing per side 0.3298 V. The benches drive inp and inn between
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
      capacitance : 10.1934 ;
      rise_capacitance : 10.1882 ;
      fall_capacitance : 10.1934 ;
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
            "19.069, 41.418, 64.635", \
            "21.573, 43.789, 63.017", \
            "22.064, 47.319, 69.891" \
          ) ;
        }
        cell_fall (imc_delay_3x3) {
          index_1 ("10.000, 80.000, 160.000") ;
          index_2 ("0.0000, 10.0000, 20.0000") ;
          values ( \
            "18.695, 41.117, 64.324", \
            "21.454, 43.666, 62.853", \
            "21.982, 47.248, 69.807" \
          ) ;
        }
        rise_transition (imc_delay_3x3) {
          index_1 ("10.000, 80.000, 160.000") ;
          index_2 ("0.0000, 10.0000, 20.0000") ;
          values ( \
            "22.936, 61.663, 100.598", \
            "74.423, 90.605, 117.182", \
            "135.238, 138.721, 156.654" \
          ) ;
        }
        fall_transition (imc_delay_3x3) {
          index_1 ("10.000, 80.000, 160.000") ;
          index_2 ("0.0000, 10.0000, 20.0000") ;
          values ( \
            "27.298, 92.653, 155.056", \
            "48.688, 72.342, 127.917", \
            "97.644, 114.566, 140.398" \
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
            "18.695, 41.117, 64.324", \
            "21.454, 43.666, 62.853", \
            "21.982, 47.248, 69.807" \
          ) ;
        }
        cell_fall (imc_delay_3x3) {
          index_1 ("10.000, 80.000, 160.000") ;
          index_2 ("0.0000, 10.0000, 20.0000") ;
          values ( \
            "19.069, 41.418, 64.635", \
            "21.573, 43.789, 63.017", \
            "22.064, 47.319, 69.891" \
          ) ;
        }
        rise_transition (imc_delay_3x3) {
          index_1 ("10.000, 80.000, 160.000") ;
          index_2 ("0.0000, 10.0000, 20.0000") ;
          values ( \
            "24.632, 62.955, 101.817", \
            "74.225, 90.785, 117.729", \
            "135.558, 138.945, 156.252" \
          ) ;
        }
        fall_transition (imc_delay_3x3) {
          index_1 ("10.000, 80.000, 160.000") ;
          index_2 ("0.0000, 10.0000, 20.0000") ;
          values ( \
            "28.596, 93.888, 156.375", \
            "49.114, 72.664, 128.365", \
            "98.032, 114.841, 140.486" \
          ) ;
        }
      }
    }
  }
}
