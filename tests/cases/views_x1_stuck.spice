* Damaged copy of cells/imc_sclbuf_x1/imc_sclbuf_x1.spice for the views tests:
* the pair's gates are tied to VSS instead of inp and inn: the outputs never
* switch, so the edge measurements find no crossing.
* imc_sclbuf_x1: SCL buffer, drive 1 (immuneclock library specification,
* section 4, cell 2). Schematic written from the circuit, not from the layout.
* M1/M2 the NMOS differential pair, M3/M4 the PMOS loads in triode (gates at
* VSS), MT the mirror tail on VBN (mirrors imc_bias MD 8:5).
* outp follows inp (positive unate), outn is its complement.
* Port order: inp inn outp outn vbn VDD VSS
.subckt imc_sclbuf_x1 inp inn outp outn vbn VDD VSS
XM1 outn VSS tail VSS sg13_lv_nmos w=4u l=0.13u ng=2
XM2 outp VSS tail VSS sg13_lv_nmos w=4u l=0.13u ng=2
XM3 outn VSS VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1
XM4 outp VSS VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1
XMT tail vbn VSS VSS sg13_lv_nmos w=16u l=0.5u ng=8
.ends imc_sclbuf_x1
