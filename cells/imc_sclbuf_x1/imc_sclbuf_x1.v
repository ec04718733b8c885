// imc_sclbuf_x1: behavioural model with Liberty delays (immuneclock library
// specification, section 6). Written by immuneclock.verilog from the Liberty
// files imc_sclbuf_x1__typ_1p20V_25C.lib, imc_sclbuf_x1__slow_1p08V_125C.lib.
// outp follows inp (positive unate), outn is its complement (negative unate);
// as in the Liberty view the pair is timed from the true input inp, and inn,
// vbn, VDD, VSS carry no logic here.
// Delays: each Liberty table at the chain's own operating point, interpolated
// bilinearly: load = the mean of the next X1's inp and inn capacitances on both
// outputs (the tables hold equal loads, and a delay is the pair's crossing);
// input transition = the chain's own: the fixed point s = H(one output's
// rise_transition(s), the other's fall_transition(s)) at those loads, H the
// harmonic mean (the two sides of a differential edge cross with the sum of
// their slopes; the tables hold the pair's transition, the same for both).
// Corner by define: `IMC_TYP_1P20V_25C, `IMC_SLOW_1P08V_125C; typ_1p20V_25C when none is given.
//   typ_1p20V_25C: load 6.3094 fF (inp 6.3101, inn 6.3087); input transition rising 84.218 ps, falling 84.007 ps
//   slow_1p08V_125C: load 6.1081 fF (inp 6.1094, inn 6.1067); input transition rising 133.665 ps, falling 133.145 ps
`timescale 1ps/10fs
`celldefine
module imc_sclbuf_x1 (inp, inn, outp, outn, vbn, VDD, VSS);
  input inp, inn;
  output outp, outn;
  input vbn;
  inout VDD, VSS;
  buf (outp, inp);
  not (outn, inp);
  specify
`ifdef IMC_SLOW_1P08V_125C
    specparam tpr = 47.66, tpf = 47.67, tnr = 47.67, tnf = 47.66;
`else
    specparam tpr = 31.24, tpf = 31.24, tnr = 31.24, tnf = 31.24;
`endif
    (inp => outp) = (tpr, tpf);
    (inp => outn) = (tnr, tnf);
  endspecify
endmodule
`endcelldefine
