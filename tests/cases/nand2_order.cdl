** NAND2, written gate order B before A on purpose: the converter must find the order.
.subckt nand2 A B Y VDD VSS VPW VNW
XM1 Y A net1 VPW sg13_lv_nmos
+ w=0.74u l=0.13u ng=1
XM2 net1 B VSS VPW sg13_lv_nmos w=0.74u l=0.13u ng=1
XM3 Y B VDD VNW sg13_lv_pmos w=1.12u l=0.13u ng=1
XM4 VDD A Y VNW sg13_lv_pmos w=1.12u l=130n ng=1
.ends
