** omw_dlhq_1: D latch, transparent while GATE is high; Q = D then, held while GATE is low.
** Clocked-inverter latch. Each NMOS stack is written twice, once per isolated p-well half.
.subckt omw_dlhq_1 D GATE Q VDD VSS VPW VNW
*.ipin D
*.ipin GATE
*.opin Q
** GATE_B = !GATE
XM1 GATE_B GATE VSS VPW sg13_lv_nmos w=0.60u l=0.13u ng=2
XM2 GATE_B GATE VDD VNW sg13_lv_pmos w=1.12u l=0.13u ng=1
** input clocked inverter: qint = !D while GATE is high
XM3 qint GATE n1a VPW sg13_lv_nmos w=0.30u l=0.13u ng=1
XM4 n1a D VSS VPW sg13_lv_nmos w=0.30u l=0.13u ng=1
XM5 qint GATE n1b VPW sg13_lv_nmos w=0.30u l=0.13u ng=1
XM6 n1b D VSS VPW sg13_lv_nmos w=0.30u l=0.13u ng=1
XM7 qint GATE_B p1 VNW sg13_lv_pmos w=1.12u l=0.13u ng=1
XM8 p1 D VDD VNW sg13_lv_pmos w=1.12u l=0.13u ng=1
** qint_b = !qint
XM9 qint_b qint VSS VPW sg13_lv_nmos w=0.60u l=0.13u ng=2
XM10 qint_b qint VDD VNW sg13_lv_pmos w=1.12u l=0.13u ng=1
** feedback clocked inverter: qint = !qint_b while GATE is low
XM11 qint GATE_B n2a VPW sg13_lv_nmos w=0.30u l=0.13u ng=1
XM12 n2a qint_b VSS VPW sg13_lv_nmos w=0.30u l=0.13u ng=1
XM13 qint GATE_B n2b VPW sg13_lv_nmos w=0.30u l=0.13u ng=1
XM14 n2b qint_b VSS VPW sg13_lv_nmos w=0.30u l=0.13u ng=1
XM15 qint GATE p2 VNW sg13_lv_pmos w=1.12u l=0.13u ng=1
XM16 p2 qint_b VDD VNW sg13_lv_pmos w=1.12u l=0.13u ng=1
** Q = !qint
XM17 Q qint VSS VPW sg13_lv_nmos w=0.74u l=0.13u ng=2
XM18 Q qint VDD VNW sg13_lv_pmos w=1.12u l=0.13u ng=1
.ends
