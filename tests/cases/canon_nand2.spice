* A small extracted-style netlist (written for the canonical-form tests, kpex's syntax):
* a NAND2 with its stack node unnamed (\$7), sub-nodes of named nets, resistors and
* capacitors, asymmetric source and drain areas.
.SUBCKT toy_nand2 VNW VPW Y A VDD B VSS
X$1 \$7 A.P0.GatPoly Y.P0.nSD VPW sg13_lv_nmos w=5e-07 l=1.3e-07 as=1.7e-13
+ ad=9.5e-14 ps=1.68e-06 pd=8.8e-07
X$2 VSS.P0.nSD B.P0.GatPoly \$7 VPW sg13_lv_nmos w=5e-07 l=1.3e-07 as=9.5e-14
+ ad=3.599e-13 ps=8.8e-07 pd=3.08e-06
X$3 Y.P0.pSD A.P1.GatPoly VDD.P0.pSD VNW sg13_lv_pmos w=1.12e-06 l=1.3e-07
+ as=3.808e-13 ad=2.128e-13 ps=2.92e-06 pd=1.5e-06
X$4 VDD.P1.pSD B.P1.GatPoly Y.P0.pSD VNW sg13_lv_pmos w=1.12e-06 l=1.3e-07
+ as=2.128e-13 ad=3.808e-13 ps=1.5e-06 pd=2.92e-06
Cext_1 \$7 VPW 0.00469724f
Cext_2 \$7 Y 0.00846739f
Cext_3 A Y 0.0530959f
Cext_4 A.$0.GatPoly B.P1.GatPoly 0.0125555f
Cext_5 A.$0.GatPoly VNW 0.0601724f
Cext_6 B.$0.GatPoly VPW 0.0292389f
Cext_7 Y.$0.Metal1 VSS 0.00426595f
Rext_1 A A.$0.GatPoly 15
Rext_2 A.$0.GatPoly A.P0.GatPoly 32.3076923077
Rext_3 A.$0.GatPoly A.P1.GatPoly 84
Rext_4 B B.$0.GatPoly 15
Rext_5 B.$0.GatPoly B.P0.GatPoly 32.3076923077
Rext_6 B.$0.GatPoly B.P1.GatPoly 84
Rext_7 VDD VDD.P0.pSD 17
Rext_8 VDD VDD.P1.pSD 17
Rext_9 VSS VSS.P0.nSD 17
Rext_10 Y Y.$0.Metal1 0.2165625
Rext_11 Y.$0.Metal1 Y.P0.nSD 17
Rext_12 Y Y.P0.pSD 17
.ENDS toy_nand2
