/*
 * imc_sclbuf_x1__slow_1p08V_125C: Liberty view of imc_sclbuf_x1 at corner slow_1p08V_125C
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
 * - cell_leakage_power: the static power, VDD x the X1's own VDD current in a
 *   settled state (a DC operating point of one bias cell and two X1 on it, each
 *   X1 on its own supply, inputs at the settled levels above): 56.2915 uA
 *   with inp high, 56.2915 uA with inp low; the greater of the two is
 *   written. SCL steers its tail current all the time, so the cell draws this
 *   power whether it switches or not: it is the cell's static power, written
 *   as Liberty's cell_leakage_power.
 * OpenSTA ignores complementary_pin: the pair is timed from the true input
 * inp only; inn carries capacitance.
 */
library (imc_sclbuf_x1__slow_1p08V_125C) {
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
    cell_leakage_power : 60794.83 ;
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
      capacitance : 8.8491 ;
      rise_capacitance : 8.8458 ;
      fall_capacitance : 8.8491 ;
    }
    pin (inn) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 8.8465 ;
      rise_capacitance : 8.8450 ;
      fall_capacitance : 8.8465 ;
    }
    pin (vbn) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 75.6896 ;
      rise_capacitance : 75.6695 ;
      fall_capacitance : 75.6896 ;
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
            "26.577, 60.747, 95.467", \
            "29.809, 61.192, 88.150", \
            "30.141, 66.442, 97.884" \
          ) ;
        }
        cell_fall (imc_delay_3x3) {
          index_1 ("10.000, 80.000, 160.000") ;
          index_2 ("0.0000, 10.0000, 20.0000") ;
          values ( \
            "26.578, 60.711, 94.984", \
            "29.812, 61.203, 87.888", \
            "30.148, 66.504, 97.748" \
          ) ;
        }
        rise_transition (imc_delay_3x3) {
          index_1 ("10.000, 80.000, 160.000") ;
          index_2 ("0.0000, 10.0000, 20.0000") ;
          values ( \
            "31.034, 88.381, 145.831", \
            "80.127, 110.597, 157.433", \
            "142.128, 159.519, 190.556" \
          ) ;
        }
        fall_transition (imc_delay_3x3) {
          index_1 ("10.000, 80.000, 160.000") ;
          index_2 ("0.0000, 10.0000, 20.0000") ;
          values ( \
            "41.218, 138.447, 232.048", \
            "52.701, 105.713, 198.852", \
            "104.817, 130.212, 198.275" \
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
            "26.578, 60.711, 94.984", \
            "29.812, 61.203, 87.888", \
            "30.148, 66.504, 97.748" \
          ) ;
        }
        cell_fall (imc_delay_3x3) {
          index_1 ("10.000, 80.000, 160.000") ;
          index_2 ("0.0000, 10.0000, 20.0000") ;
          values ( \
            "26.577, 60.747, 95.467", \
            "29.809, 61.192, 88.150", \
            "30.141, 66.442, 97.884" \
          ) ;
        }
        rise_transition (imc_delay_3x3) {
          index_1 ("10.000, 80.000, 160.000") ;
          index_2 ("0.0000, 10.0000, 20.0000") ;
          values ( \
            "31.034, 88.381, 145.833", \
            "80.032, 110.535, 157.862", \
            "141.607, 158.888, 191.110" \
          ) ;
        }
        fall_transition (imc_delay_3x3) {
          index_1 ("10.000, 80.000, 160.000") ;
          index_2 ("0.0000, 10.0000, 20.0000") ;
          values ( \
            "41.208, 138.280, 231.506", \
            "52.706, 105.789, 198.681", \
            "104.835, 130.293, 198.403" \
          ) ;
        }
      }
    }
  }
}
