* a subckt that is never closed
.subckt bad A Y VDD VSS VPW VNW
XM1 Y A VSS VPW sg13_lv_nmos w=0.74u l=0.13u ng=1
