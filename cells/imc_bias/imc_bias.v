// imc_bias: behavioural model (immuneclock library specification, section 6).
// Written by immuneclock.verilog from the Liberty files
// imc_bias__typ_1p20V_25C.lib, imc_bias__slow_1p08V_125C.lib.
// imc_bias has no logic and no timing arcs (its Liberty files have none; its
// stated DC test stands instead of timing). vbn is an analog bias
// voltage: the model drives it with a constant 1'b1 ("bias present"), so a
// gate-level simulation sees a defined value on every bias net (a net left
// without a bias cell stays z). Bias cells sharing a net drive the same value.
// The imc_sclbuf_x1 model ignores vbn. VDD and VSS carry no logic here.
// From the Liberty files:
//   typ_1p20V_25C: static power (cell_leakage_power) 84829.39 nW
//   slow_1p08V_125C: static power (cell_leakage_power) 43811.86 nW
`timescale 1ps/10fs
`celldefine
module imc_bias (vbn, VDD, VSS);
  output vbn;
  inout VDD, VSS;
  assign vbn = 1'b1;
endmodule
`endcelldefine
