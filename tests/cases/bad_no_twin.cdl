.subckt bad A Y VDD VSS VPW VNW
XM1 Y A VSS VPW sg13_lv_nmos w=0.37u l=0.13u ng=1
XM2 Y A VDD VNW sg13_lv_pmos w=1.12u l=0.13u ng=1
.ends
