/*
 * imc_sclbuf_x1__typ_1p20V_25C: Liberty view of imc_sclbuf_x1 at corner typ_1p20V_25C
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
 * - cell_leakage_power: the static power, VDD x the X1's own VDD current in a
 *   settled state (a DC operating point of one bias cell and two X1 on it, each
 *   X1 on its own supply, inputs at the settled levels above): 97.4074 uA
 *   with inp high, 97.4074 uA with inp low; the greater of the two is
 *   written. SCL steers its tail current all the time, so the cell draws this
 *   power whether it switches or not: it is the cell's static power, written
 *   as Liberty's cell_leakage_power.
 * OpenSTA ignores complementary_pin: the pair is timed from the true input
 * inp only; inn carries capacitance.
 */
library (imc_sclbuf_x1__typ_1p20V_25C) {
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
    cell_leakage_power : 116888.89 ;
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
      capacitance : 9.1890 ;
      rise_capacitance : 9.1838 ;
      fall_capacitance : 9.1890 ;
    }
    pin (inn) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 9.1874 ;
      rise_capacitance : 9.1831 ;
      fall_capacitance : 9.1874 ;
    }
    pin (vbn) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 84.6502 ;
      rise_capacitance : 84.6334 ;
      fall_capacitance : 84.6502 ;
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
            "17.431, 39.815, 63.056", \
            "19.760, 42.414, 61.847", \
            "20.087, 45.607, 68.412" \
          ) ;
        }
        cell_fall (imc_delay_3x3) {
          index_1 ("10.000, 80.000, 160.000") ;
          index_2 ("0.0000, 10.0000, 20.0000") ;
          values ( \
            "17.431, 39.814, 63.017", \
            "19.761, 42.418, 61.842", \
            "20.087, 45.620, 68.433" \
          ) ;
        }
        rise_transition (imc_delay_3x3) {
          index_1 ("10.000, 80.000, 160.000") ;
          index_2 ("0.0000, 10.0000, 20.0000") ;
          values ( \
            "20.382, 59.134, 98.056", \
            "72.413, 88.406, 114.671", \
            "134.477, 137.142, 154.301" \
          ) ;
        }
        fall_transition (imc_delay_3x3) {
          index_1 ("10.000, 80.000, 160.000") ;
          index_2 ("0.0000, 10.0000, 20.0000") ;
          values ( \
            "22.851, 87.719, 150.257", \
            "48.310, 69.569, 123.593", \
            "97.239, 113.763, 137.816" \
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
            "17.431, 39.814, 63.017", \
            "19.761, 42.418, 61.842", \
            "20.087, 45.620, 68.433" \
          ) ;
        }
        cell_fall (imc_delay_3x3) {
          index_1 ("10.000, 80.000, 160.000") ;
          index_2 ("0.0000, 10.0000, 20.0000") ;
          values ( \
            "17.431, 39.815, 63.056", \
            "19.760, 42.414, 61.847", \
            "20.087, 45.607, 68.412" \
          ) ;
        }
        rise_transition (imc_delay_3x3) {
          index_1 ("10.000, 80.000, 160.000") ;
          index_2 ("0.0000, 10.0000, 20.0000") ;
          values ( \
            "20.382, 59.134, 98.057", \
            "72.393, 88.373, 114.691", \
            "134.327, 136.922, 154.135" \
          ) ;
        }
        fall_transition (imc_delay_3x3) {
          index_1 ("10.000, 80.000, 160.000") ;
          index_2 ("0.0000, 10.0000, 20.0000") ;
          values ( \
            "22.849, 87.707, 150.207", \
            "48.309, 69.577, 123.593", \
            "97.242, 113.767, 137.833" \
          ) ;
        }
      }
    }
  }
}
