** omw_nor2_1: Y = !(A | B).
.subckt omw_nor2_1 A B Y VDD VSS VPW VNW
*.ipin A
*.ipin B
*.opin Y
XM1 Y A VSS VPW sg13_lv_nmos w=0.74u l=0.13u ng=2
XM2 Y B VSS VPW sg13_lv_nmos w=0.74u l=0.13u ng=2
XM3 net1 A VDD VNW sg13_lv_pmos w=1.68u l=0.13u ng=1
XM4 Y B net1 VNW sg13_lv_pmos w=1.68u l=0.13u ng=1
.ends
