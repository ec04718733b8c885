* Damaged case: imc_sclbuf_x1 cut in the middle of its second device line, no
* .ends: ngspice cannot read it.
.subckt imc_sclbuf_x1 inp inn outp outn vbn VDD VSS
XM1 outn inp tail VSS sg13_lv_nmos w=2.5u l=0.13u ng=2
XM2 outp inn tail 
