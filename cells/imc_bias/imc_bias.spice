* imc_bias: NMOS mirror reference for the SCL tails (immuneclock library
* specification, section 4, cell 1). Schematic written from the circuit, not
* from the layout. MR is a replica of the SCL load (gate at VSS, in triode);
* its current is the reference that MD turns into VBN, so the tail current
* follows the load's resistance over the corners and the swing holds.
* Sizes: the sizing model's proposal for the shared bias (section 5).
* Port order: vbn VDD VSS
.subckt imc_bias vbn VDD VSS
XMR vbn VSS VDD VDD sg13_lv_pmos w=1.16u l=0.2u ng=2
XMD vbn vbn VSS VSS sg13_lv_nmos w=10u l=0.5u ng=2
.ends imc_bias
