.subckt bad A Y VDD VSS VPW VNW
XM1 Y A VSS VPW sg13_lv_nmos w= l=0.13u ng=1
.ends
