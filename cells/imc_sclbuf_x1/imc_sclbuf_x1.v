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
//   typ_1p20V_25C: load 9.2201 fF (inp 9.2246, inn 9.2156); input transition rising 101.536 ps, falling 101.102 ps
//   slow_1p08V_125C: load 8.8729 fF (inp 8.8789, inn 8.8669); input transition rising 166.975 ps, falling 166.220 ps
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
    specparam tpr = 63.22, tpf = 63.21, tnr = 63.21, tnf = 63.22;
`else
    specparam tpr = 41.84, tpf = 41.83, tnr = 41.83, tnf = 41.84;
`endif
    (inp => outp) = (tpr, tpf);
    (inp => outn) = (tnr, tnf);
  endspecify
endmodule
`endcelldefine
