** omw_buf_1: buffer, X = A.
.subckt omw_buf_1 A X VDD VSS VPW VNW
*.ipin A
*.opin X
XM1 net1 A VSS VPW sg13_lv_nmos w=0.60u l=0.13u ng=2
XM2 net1 A VDD VNW sg13_lv_pmos w=1.12u l=0.13u ng=1
XM3 X net1 VSS VPW sg13_lv_nmos w=0.74u l=0.13u ng=2
XM4 X net1 VDD VNW sg13_lv_pmos w=1.12u l=0.13u ng=1
.ends
