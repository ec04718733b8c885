* imc_bias: NMOS mirror reference for the SCL tails (immuneclock library
* specification, section 4, cell 1). Schematic written from the circuit, not
* from the layout. MR is a replica of the SCL load (gate at VSS, in triode);
* its current is the reference that MD turns into VBN, so the tail current
* follows the load's resistance over the corners and the swing holds.
* MS, a long NMOS from VBN to VSS with its gate at VDD, takes less of MR's
* current at slow and sf and more at fast and fs, so the swing holds at every
* corner (the project's bias study, docs/bias-study.md).
* Port order: vbn VDD VSS
.subckt imc_bias vbn VDD VSS
XMR vbn VSS VDD VDD sg13_lv_pmos w=0.89u l=0.35u ng=2
XMS vbn VDD VSS VSS sg13_lv_nmos w=0.3u l=1.2u ng=1
XMD vbn vbn VSS VSS sg13_lv_nmos w=3.6u l=0.5u ng=2
.ends imc_bias
