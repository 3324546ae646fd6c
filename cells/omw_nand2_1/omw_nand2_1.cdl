** omw_nand2_1: Y = !(A & B).
** The NMOS stack is written twice, once per isolated p-well half (nets n1a, n1b).
.subckt omw_nand2_1 A B Y VDD VSS VPW VNW
*.ipin A
*.ipin B
*.opin Y
XM1 Y A n1a VPW sg13_lv_nmos w=0.50u l=0.13u ng=1
XM2 n1a B VSS VPW sg13_lv_nmos w=0.50u l=0.13u ng=1
XM3 Y A n1b VPW sg13_lv_nmos w=0.50u l=0.13u ng=1
XM4 n1b B VSS VPW sg13_lv_nmos w=0.50u l=0.13u ng=1
XM5 Y A VDD VNW sg13_lv_pmos w=1.12u l=0.13u ng=1
XM6 Y B VDD VNW sg13_lv_pmos w=1.12u l=0.13u ng=1
.ends
