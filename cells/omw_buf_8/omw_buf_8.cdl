** omw_buf_8: buffer, X = A.
.subckt omw_buf_8 A X VDD VSS VPW VNW
*.ipin A
*.opin X
XM1 net1 A VSS VPW sg13_lv_nmos w=1.24u l=0.13u ng=2
XM2 net1 A VDD VNW sg13_lv_pmos w=2.24u l=0.13u ng=1
XM3 X net1 VSS VPW sg13_lv_nmos w=4.96u l=0.13u ng=8
XM4 X net1 VDD VNW sg13_lv_pmos w=8.96u l=0.13u ng=4
.ends
