/*
 * imc_sclbuf_x1__typ_1p20V_25C: Liberty view of imc_sclbuf_x1 at corner typ_1p20V_25C
 * (immuneclock library specification, section 6). Written by
 * immuneclock.liberty from ngspice measurements (immuneclock.characterize).
 *
 * Corner: models mos_tt, VDD 1.200 V, 25 C.
 * Netlist source: pex (imc_bias.pex.spice, imc_sclbuf_x1.pex.spice).
 * Settled output levels at this corner (fourth stage of a four-stage X1 chain,
 * DC operating point): high 1.1978 V, low 0.8592 V,
 * swing per side 0.3387 V.
 *
 * The input edges are the edges an X1 really makes, driving X1 inputs. Row i
 * of every table: a driver of m X1 in parallel (one X1 sized m times), loaded
 * on each side by the row's X1 under test (one per load of index_2) and by
 * m x fanout receiver X1. Every row's driver is driven by one pre-driver
 * chain of 6 stages, each 24 X1 in parallel (the sum of the rows' m, so
 * each stage drives as many X1 inputs as it has X1), the first fed by linear
 * ramps of 20 ps (20-80 %): an X1's delay depends on its input edge's
 * shape, not only on its transition, and an edge settles to the shape a chain
 * of X1 makes over these stages.
 * Rows (m, fanout): (12, 0), (4, 0), (4, 1), (4, 3).
 * Row (4, 0) at a load of one X1 input is an X1 in a chain of X1: driven
 * by an X1 that drives one X1 input, loading one X1 input that drives an X1.
 * Every receiver X1 drives one more X1, whose outputs carry 8 fF each.
 * Every X1 of these benches sits on one imc_bias cell 24 wide (24 copies
 * of a bias cell, each with its chain of 6 pre-driver X1 and a share of the
 * rows' X1, about as many X1 as a chain of X1 has on its bias cell).
 *
 * How each figure is measured (the thresholds below are percentages of the
 * differential signal's settled swing, from -swing to +swing):
 * - index_1, input transition: the measured 20-80 % time of the input pair's
 *   differential signal inp - inn at the X1 under test, on the edge of inp the
 *   table describes. Tables of inp's rising edge (outp cell_rise and
 *   rise_transition, outn cell_fall and fall_transition) and of its falling
 *   edge (the other four) each carry their own index_1; the template's
 *   index_1 is the rising edge's.
 * - index_2, output load on each of outp and outn (both loaded equally): the
 *   inputs of n receiver X1 and a grounded capacitor; its value is n times
 *   the Liberty capacitance of an X1 input (the mean of inp's and inn's
 *   below) plus the capacitor, as OpenSTA adds a pin's capacitance to a net.
 *   Loads (n, capacitor fF): (0, 0), (1, 0), (1, 8), (1, 20).
 * - cell_rise, cell_fall: from the crossing of inp and inn to the crossing of
 *   outp and outn (differential crossings: the 50 % thresholds). outp rises
 *   when inp rises (positive_unate); outn rises when inp falls
 *   (negative_unate), so outn's cell_rise is the same crossing as outp's
 *   cell_fall and outn's cell_fall the same as outp's cell_rise.
 * - rise_transition, fall_transition: 20-80 % time of the output pair's
 *   differential signal outp - outn, the measure of index_1, so an X1's
 *   output transition is the next X1's input transition. outp's
 *   rise_transition and outn's fall_transition are the same edge, as are
 *   outp's fall_transition and outn's rise_transition.
 * - capacitance of inp and inn: charge delivered into the pin by the row's
 *   driver over one whole switching edge and its settling (until the next
 *   edge), divided by the swing, at row 1 and load 1;
 *   rise_capacitance on the pin's rising edge, fall_capacitance on its falling
 *   edge, capacitance the greater of the two.
 * - max_transition of inp and inn (and default_max_transition): the least of
 *   the tables' last input-transition index, so no table is read past its
 *   last row.
 * - max_capacitance of outp and outn: the greatest load at which every row of
 *   the pin's rise_transition and fall_transition tables (read linearly
 *   between points) stays within that max_transition.
 * - capacitance of vbn: charge delivered into vbn over a +10 mV (rise) and a
 *   -10 mV (fall) step on top of the bias cell's VBN, divided by the step,
 *   inputs held in one settled state, outputs open; capacitance the greater
 *   of the two.
 * - area: SIZE of the cell's LEF (imc_sclbuf_x1.lef).
 * - cell_leakage_power: the static power, VDD x the X1's own VDD current in a
 *   settled state (a DC operating point of one bias cell and two X1 on it, each
 *   X1 on its own supply, inputs at the settled levels above): 99.7737 uA
 *   with inp high, 99.7737 uA with inp low; the greater of the two is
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
  default_max_transition : 169.110 ;
  lu_table_template (imc_delay) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("67.980, 81.691, 107.923, 169.371") ;
    index_2 ("0.0000, 6.3094, 14.3094, 26.3094") ;
  }
  cell (imc_sclbuf_x1) {
    area : 48.9888 ;
    dont_touch : true ;
    cell_leakage_power : 119728.38 ;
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
      capacitance : 6.3101 ;
      rise_capacitance : 6.3018 ;
      fall_capacitance : 6.3101 ;
      max_transition : 169.110 ;
    }
    pin (inn) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 6.3087 ;
      rise_capacitance : 6.3087 ;
      fall_capacitance : 6.3045 ;
      max_transition : 169.110 ;
    }
    pin (vbn) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 40.8449 ;
      rise_capacitance : 40.8449 ;
      fall_capacitance : 40.8423 ;
    }
    pin (outp) {
      direction : output ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      function : "inp" ;
      max_capacitance : 16.9032 ;
      timing () {
        related_pin : "inp" ;
        timing_sense : positive_unate ;
        cell_rise (imc_delay) {
          index_1 ("67.980, 81.691, 107.923, 169.371") ;
          index_2 ("0.0000, 6.3094, 14.3094, 26.3094") ;
          values ( \
            "15.606, 30.156, 48.880, 76.076", \
            "15.717, 31.095, 50.459, 78.115", \
            "15.871, 32.584, 53.091, 81.871", \
            "16.018, 34.942, 57.455, 88.741" \
          ) ;
        }
        cell_fall (imc_delay) {
          index_1 ("67.785, 81.481, 107.690, 169.110") ;
          index_2 ("0.0000, 6.3094, 14.3094, 26.3094") ;
          values ( \
            "15.607, 30.154, 48.883, 76.099", \
            "15.717, 31.094, 50.464, 78.138", \
            "15.872, 32.586, 53.100, 81.896", \
            "16.019, 34.948, 57.471, 88.774" \
          ) ;
        }
        rise_transition (imc_delay) {
          index_1 ("67.980, 81.691, 107.923, 169.371") ;
          index_2 ("0.0000, 6.3094, 14.3094, 26.3094") ;
          values ( \
            "53.501, 73.820, 103.358, 156.226", \
            "62.366, 82.608, 110.450, 160.934", \
            "79.260, 99.321, 124.893, 171.557", \
            "120.756, 138.709, 160.449, 201.191" \
          ) ;
        }
        fall_transition (imc_delay) {
          index_1 ("67.785, 81.481, 107.690, 169.110") ;
          index_2 ("0.0000, 6.3094, 14.3094, 26.3094") ;
          values ( \
            "53.328, 73.625, 103.145, 155.985", \
            "62.179, 82.398, 110.220, 160.672", \
            "79.046, 99.091, 124.639, 171.269", \
            "120.492, 138.437, 160.153, 200.856" \
          ) ;
        }
      }
    }
    pin (outn) {
      direction : output ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      function : "!inp" ;
      max_capacitance : 16.9032 ;
      timing () {
        related_pin : "inp" ;
        timing_sense : negative_unate ;
        cell_rise (imc_delay) {
          index_1 ("67.785, 81.481, 107.690, 169.110") ;
          index_2 ("0.0000, 6.3094, 14.3094, 26.3094") ;
          values ( \
            "15.607, 30.154, 48.883, 76.099", \
            "15.717, 31.094, 50.464, 78.138", \
            "15.872, 32.586, 53.100, 81.896", \
            "16.019, 34.948, 57.471, 88.774" \
          ) ;
        }
        cell_fall (imc_delay) {
          index_1 ("67.980, 81.691, 107.923, 169.371") ;
          index_2 ("0.0000, 6.3094, 14.3094, 26.3094") ;
          values ( \
            "15.606, 30.156, 48.880, 76.076", \
            "15.717, 31.095, 50.459, 78.115", \
            "15.871, 32.584, 53.091, 81.871", \
            "16.018, 34.942, 57.455, 88.741" \
          ) ;
        }
        rise_transition (imc_delay) {
          index_1 ("67.785, 81.481, 107.690, 169.110") ;
          index_2 ("0.0000, 6.3094, 14.3094, 26.3094") ;
          values ( \
            "53.328, 73.625, 103.145, 155.985", \
            "62.179, 82.398, 110.220, 160.672", \
            "79.046, 99.091, 124.639, 171.269", \
            "120.492, 138.437, 160.153, 200.856" \
          ) ;
        }
        fall_transition (imc_delay) {
          index_1 ("67.980, 81.691, 107.923, 169.371") ;
          index_2 ("0.0000, 6.3094, 14.3094, 26.3094") ;
          values ( \
            "53.501, 73.820, 103.358, 156.226", \
            "62.366, 82.608, 110.450, 160.934", \
            "79.260, 99.321, 124.893, 171.557", \
            "120.756, 138.709, 160.449, 201.191" \
          ) ;
        }
      }
    }
  }
}
