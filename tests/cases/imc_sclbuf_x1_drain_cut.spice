* Damaged case: imc_sclbuf_x1 with the drain of the inp-side pair device moved
* to a net of its own (an inner node cut): outn never falls.
.subckt imc_sclbuf_x1 inp inn outp outn vbn VDD VSS
XM1 cut_drain1 inp tail VSS sg13_lv_nmos w=2.5u l=0.13u ng=2
XM2 outp inn tail VSS sg13_lv_nmos w=2.5u l=0.13u ng=2
XM3 outn VSS VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1
XM4 outp VSS VDD VDD sg13_lv_pmos w=0.75u l=0.13u ng=1
XMT tail vbn VSS VSS sg13_lv_nmos w=7.58u l=0.5u ng=2
.ends imc_sclbuf_x1
