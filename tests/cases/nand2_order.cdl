** NAND2, written gate order B before A on purpose: the converter must find the order.
.subckt nand2 A B Y VDD VSS VPW VNW
XM1 Y A n1a VPW sg13_lv_nmos
+ w=0.50u l=0.13u ng=1
XM2 n1a B VSS VPW sg13_lv_nmos w=0.50u l=0.13u ng=1
XM5 n1b B VSS VPW sg13_lv_nmos w=0.50u l=0.13u ng=1
XM6 Y A n1b VPW sg13_lv_nmos w=0.50u l=0.13u ng=1
XM3 Y B VDD VNW sg13_lv_pmos w=1.12u l=0.13u ng=1
XM4 VDD A Y VNW sg13_lv_pmos w=1.12u l=130n ng=1
.ends
