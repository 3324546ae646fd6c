** omw_senselatch_1: clocked sense latch (double tail). CLK low: precharge, Q = QN = 1.
** CLK rising: Q = (INP > INN), QN = !Q, held while CLK is high.
** First stage: the clocked tail XM1/XM2 and the input pair XM3/XM4 discharge dn/dp, which
** XM17/XM18 precharge to VDD. Second stage: the founding document's cross-coupled pair
** XM11/XM12 on net4, whose tail XM10 mirrors the diode XM9 fed by IBIAS (1:1); the PMOS
** pair XM19/XM20 on the clocked tail XM21 regenerates; XM5/XM6 hold LOP/LON low until
** dn/dp fall. Once resolved, the mirrored tail holds the losing side low.
** Stacked NMOS are written twice, once per isolated p-well half (ta/tb, net4a/net4b).
** XM32-XM34 are gate capacitors to VDD (source = drain = VDD): the canvas runs a gate's
** poly through the PMOS row, and these give the NMOS-only gates INP, INN and IBIAS a poly
** path between the two halves (and filter the mirror's gate).
.subckt omw_senselatch_1 CLK INP INN IBIAS Q QN VDD VSS VPW VNW
*.ipin CLK
*.ipin INP
*.ipin INN
*.ipin IBIAS
*.opin Q
*.opin QN
** first stage: a narrow tail (0.30 per half) integrates slowly, so dn/dp part further
** before the second stage decides (0.62 left a 7 to 20 mV offset from the layout)
XM1 ta CLK VSS VPW sg13_lv_nmos w=0.30u l=0.13u ng=1
XM2 tb CLK VSS VPW sg13_lv_nmos w=0.30u l=0.13u ng=1
XM3 dn INP ta VPW sg13_lv_nmos w=0.62u l=0.13u ng=1
XM7 dn INP tb VPW sg13_lv_nmos w=0.62u l=0.13u ng=1
XM4 dp INN ta VPW sg13_lv_nmos w=0.62u l=0.13u ng=1
XM8 dp INN tb VPW sg13_lv_nmos w=0.62u l=0.13u ng=1
XM17 dn CLK VDD VNW sg13_lv_pmos w=1.12u l=0.13u ng=1
XM18 dp CLK VDD VNW sg13_lv_pmos w=1.12u l=0.13u ng=1
XM33 VDD INP VDD VNW sg13_lv_pmos w=1.12u l=0.13u ng=1
XM34 VDD INN VDD VNW sg13_lv_pmos w=1.12u l=0.13u ng=1
** second stage: LOP/LON held low while dn/dp are high
XM5 LOP dn VSS VPW sg13_lv_nmos w=0.60u l=0.13u ng=2
XM6 LON dp VSS VPW sg13_lv_nmos w=0.60u l=0.13u ng=2
** the founding pair on the mirrored tail
XM9 IBIAS IBIAS VSS VPW sg13_lv_nmos w=1.24u l=0.13u ng=2
XM32 VDD IBIAS VDD VNW sg13_lv_pmos w=1.12u l=0.13u ng=1
XM10 net4a IBIAS VSS VPW sg13_lv_nmos w=0.62u l=0.13u ng=1
XM25 net4b IBIAS VSS VPW sg13_lv_nmos w=0.62u l=0.13u ng=1
XM11 LOP LON net4a VPW sg13_lv_nmos w=0.62u l=0.13u ng=1
XM26 LOP LON net4b VPW sg13_lv_nmos w=0.62u l=0.13u ng=1
XM12 LON LOP net4a VPW sg13_lv_nmos w=0.62u l=0.13u ng=1
XM27 LON LOP net4b VPW sg13_lv_nmos w=0.62u l=0.13u ng=1
XM19 LOP LON sp VNW sg13_lv_pmos w=2.24u l=0.13u ng=1
XM20 LON LOP sp VNW sg13_lv_pmos w=2.24u l=0.13u ng=1
XM21 sp clkb VDD VNW sg13_lv_pmos w=2.24u l=0.13u ng=2
** clkb = !CLK
XM15 clkb CLK VSS VPW sg13_lv_nmos w=0.60u l=0.13u ng=2
XM22 clkb CLK VDD VNW sg13_lv_pmos w=1.12u l=0.13u ng=1
** outputs: Q = !LON, QN = !LOP
XM13 Q LON VSS VPW sg13_lv_nmos w=0.60u l=0.13u ng=2
XM23 Q LON VDD VNW sg13_lv_pmos w=1.12u l=0.13u ng=1
XM14 QN LOP VSS VPW sg13_lv_nmos w=0.60u l=0.13u ng=2
XM24 QN LOP VDD VNW sg13_lv_pmos w=1.12u l=0.13u ng=1
.ends
