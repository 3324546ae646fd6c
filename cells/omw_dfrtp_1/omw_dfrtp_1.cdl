** omw_dfrtp_1: D flip-flop, rising edge, asynchronous active-low reset (RESET_B = 0: Q = 0).
** Master and slave loops of clocked inverters, each closed by a NAND2 with RESET_B, so the
** reset forces the same value in both clock phases. Each NMOS stack is written twice, once
** per isolated p-well half.
.subckt omw_dfrtp_1 CLK D RESET_B Q VDD VSS VPW VNW
*.ipin CLK
*.ipin D
*.ipin RESET_B
*.opin Q
** clkb = !CLK
XM1 clkb CLK VSS VPW sg13_lv_nmos w=0.60u l=0.13u ng=2
XM2 clkb CLK VDD VNW sg13_lv_pmos w=1.12u l=0.13u ng=1
** Db = !D
XM3 Db D VSS VPW sg13_lv_nmos w=0.60u l=0.13u ng=2
XM4 Db D VDD VNW sg13_lv_pmos w=1.12u l=0.13u ng=1
** master input: m = !Db while CLK is low
XM5 m clkb n1a VPW sg13_lv_nmos w=0.30u l=0.13u ng=1
XM6 n1a Db VSS VPW sg13_lv_nmos w=0.30u l=0.13u ng=1
XM7 m clkb n1b VPW sg13_lv_nmos w=0.30u l=0.13u ng=1
XM8 n1b Db VSS VPW sg13_lv_nmos w=0.30u l=0.13u ng=1
XM9 m CLK p1 VNW sg13_lv_pmos w=1.12u l=0.13u ng=1
XM10 p1 Db VDD VNW sg13_lv_pmos w=1.12u l=0.13u ng=1
** mb = !(m & RESET_B)
XM11 mb m n2a VPW sg13_lv_nmos w=0.30u l=0.13u ng=1
XM12 n2a RESET_B VSS VPW sg13_lv_nmos w=0.30u l=0.13u ng=1
XM13 mb m n2b VPW sg13_lv_nmos w=0.30u l=0.13u ng=1
XM14 n2b RESET_B VSS VPW sg13_lv_nmos w=0.30u l=0.13u ng=1
XM15 mb m VDD VNW sg13_lv_pmos w=1.12u l=0.13u ng=1
XM16 mb RESET_B VDD VNW sg13_lv_pmos w=1.12u l=0.13u ng=1
** master feedback: m = !mb while CLK is high
XM17 m CLK n3a VPW sg13_lv_nmos w=0.30u l=0.13u ng=1
XM18 n3a mb VSS VPW sg13_lv_nmos w=0.30u l=0.13u ng=1
XM19 m CLK n3b VPW sg13_lv_nmos w=0.30u l=0.13u ng=1
XM20 n3b mb VSS VPW sg13_lv_nmos w=0.30u l=0.13u ng=1
XM21 m clkb p3 VNW sg13_lv_pmos w=1.12u l=0.13u ng=1
XM22 p3 mb VDD VNW sg13_lv_pmos w=1.12u l=0.13u ng=1
** slave input: s = !mb while CLK is high
XM23 s CLK n4a VPW sg13_lv_nmos w=0.30u l=0.13u ng=1
XM24 n4a mb VSS VPW sg13_lv_nmos w=0.30u l=0.13u ng=1
XM25 s CLK n4b VPW sg13_lv_nmos w=0.30u l=0.13u ng=1
XM26 n4b mb VSS VPW sg13_lv_nmos w=0.30u l=0.13u ng=1
XM27 s clkb p4 VNW sg13_lv_pmos w=1.12u l=0.13u ng=1
XM28 p4 mb VDD VNW sg13_lv_pmos w=1.12u l=0.13u ng=1
** y = !(s & RESET_B)
XM29 y s n5a VPW sg13_lv_nmos w=0.30u l=0.13u ng=1
XM30 n5a RESET_B VSS VPW sg13_lv_nmos w=0.30u l=0.13u ng=1
XM31 y s n5b VPW sg13_lv_nmos w=0.30u l=0.13u ng=1
XM32 n5b RESET_B VSS VPW sg13_lv_nmos w=0.30u l=0.13u ng=1
XM33 y s VDD VNW sg13_lv_pmos w=1.12u l=0.13u ng=1
XM34 y RESET_B VDD VNW sg13_lv_pmos w=1.12u l=0.13u ng=1
** slave feedback: s = !y while CLK is low
XM35 s clkb n6a VPW sg13_lv_nmos w=0.30u l=0.13u ng=1
XM36 n6a y VSS VPW sg13_lv_nmos w=0.30u l=0.13u ng=1
XM37 s clkb n6b VPW sg13_lv_nmos w=0.30u l=0.13u ng=1
XM38 n6b y VSS VPW sg13_lv_nmos w=0.30u l=0.13u ng=1
XM39 s CLK p6 VNW sg13_lv_pmos w=1.12u l=0.13u ng=1
XM40 p6 y VDD VNW sg13_lv_pmos w=1.12u l=0.13u ng=1
** Q = !y
XM41 Q y VSS VPW sg13_lv_nmos w=0.74u l=0.13u ng=2
XM42 Q y VDD VNW sg13_lv_pmos w=1.12u l=0.13u ng=1
.ends
