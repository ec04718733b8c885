* imc_sclbuf_x1: SCL buffer, drive 1 (immuneclock library specification,
* section 4, cell 2). Schematic written from the circuit, not from the layout.
* M1/M2 the NMOS differential pair, M3/M4 the PMOS loads in triode (gates at
* VSS), MT the mirror tail on VBN (mirrors imc_bias MD, 7.58:10). Sizes: the
* sizing model's proposal for X1 (section 5).
* outp follows inp (positive unate), outn is its complement.
* Port order: inp inn outp outn vbn VDD VSS
.subckt imc_sclbuf_x1 inp inn outp outn vbn VDD VSS
XM1 outn inp tail VSS sg13_lv_nmos w=2.5u l=0.13u ng=2
XM2 outp inn tail VSS sg13_lv_nmos w=2.5u l=0.13u ng=2
XM3 outn VSS VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1
XM4 outp VSS VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1
XMT tail vbn VSS VSS sg13_lv_nmos w=7.58u l=0.5u ng=2
.ends imc_sclbuf_x1
