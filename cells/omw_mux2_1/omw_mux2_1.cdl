** omw_mux2_1: X = S ? A1 : A0 (AOI mux with an S inverter and an output inverter).
** Each NMOS stack is written twice, once per isolated p-well half (suffixes a, b).
.subckt omw_mux2_1 A0 A1 S X VDD VSS VPW VNW
*.ipin A0
*.ipin A1
*.ipin S
*.opin X
XM1 Sb S VSS VPW sg13_lv_nmos w=0.60u l=0.13u ng=2
XM2 Sb S VDD VNW sg13_lv_pmos w=1.12u l=0.13u ng=1
XM3 net6 A0 n1a VPW sg13_lv_nmos w=0.50u l=0.13u ng=1
XM4 n1a Sb VSS VPW sg13_lv_nmos w=0.50u l=0.13u ng=1
XM5 net6 A0 n1b VPW sg13_lv_nmos w=0.50u l=0.13u ng=1
XM6 n1b Sb VSS VPW sg13_lv_nmos w=0.50u l=0.13u ng=1
XM7 net6 A1 n3a VPW sg13_lv_nmos w=0.50u l=0.13u ng=1
XM8 n3a S VSS VPW sg13_lv_nmos w=0.50u l=0.13u ng=1
XM9 net6 A1 n3b VPW sg13_lv_nmos w=0.50u l=0.13u ng=1
XM10 n3b S VSS VPW sg13_lv_nmos w=0.50u l=0.13u ng=1
XM11 net6 A0 net4 VNW sg13_lv_pmos w=1.12u l=0.13u ng=1
XM12 net4 S VDD VNW sg13_lv_pmos w=1.12u l=0.13u ng=1
XM13 net6 A1 net5 VNW sg13_lv_pmos w=1.12u l=0.13u ng=1
XM14 net5 Sb VDD VNW sg13_lv_pmos w=1.12u l=0.13u ng=1
XM15 X net6 VSS VPW sg13_lv_nmos w=0.74u l=0.13u ng=2
XM16 X net6 VDD VNW sg13_lv_pmos w=1.12u l=0.13u ng=1
.ends
