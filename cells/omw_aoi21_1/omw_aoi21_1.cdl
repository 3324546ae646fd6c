** omw_aoi21_1: Y = !((A1 & A2) | B1).
** The A1-A2 NMOS stack is written twice, once per isolated p-well half (nets n1a, n1b).
.subckt omw_aoi21_1 A1 A2 B1 Y VDD VSS VPW VNW
*.ipin A1
*.ipin A2
*.ipin B1
*.opin Y
XM1 Y A1 n1a VPW sg13_lv_nmos w=0.50u l=0.13u ng=1
XM2 n1a A2 VSS VPW sg13_lv_nmos w=0.50u l=0.13u ng=1
XM3 Y A1 n1b VPW sg13_lv_nmos w=0.50u l=0.13u ng=1
XM4 n1b A2 VSS VPW sg13_lv_nmos w=0.50u l=0.13u ng=1
XM5 Y B1 VSS VPW sg13_lv_nmos w=0.74u l=0.13u ng=2
XM6 net2 A1 VDD VNW sg13_lv_pmos w=1.68u l=0.13u ng=1
XM7 net2 A2 VDD VNW sg13_lv_pmos w=1.68u l=0.13u ng=1
XM8 Y B1 net2 VNW sg13_lv_pmos w=1.68u l=0.13u ng=1
.ends
