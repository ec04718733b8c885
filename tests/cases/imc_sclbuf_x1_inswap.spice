* Damaged case (immuneclock library specification, section 9): imc_sclbuf_x1
* with inp and inn swapped at the pair's gates; the .subckt line is unchanged.
.subckt imc_sclbuf_x1 inp inn outp outn vbn VDD VSS
XM1 outn inn tail VSS sg13_lv_nmos w=2.5u l=0.13u ng=2
XM2 outp inp tail VSS sg13_lv_nmos w=2.5u l=0.13u ng=2
XM3 outn VSS VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1
XM4 outp VSS VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1
XMT tail vbn VSS VSS sg13_lv_nmos w=7.58u l=0.5u ng=2
.ends imc_sclbuf_x1
