** omw_inv_1: inverter, Y = !A. Hand-written; the layout is generated from it.
** NMOS: two 0.37 um fingers, one in each isolated p-well half; PMOS: one tall finger.
.subckt omw_inv_1 A Y VDD VSS VPW VNW
*.ipin A
*.opin Y
*.iopin VDD
*.iopin VSS
*.iopin VPW
*.iopin VNW
XM1 Y A VSS VPW sg13_lv_nmos w=0.74u l=0.13u ng=2
XM2 Y A VDD VNW sg13_lv_pmos w=1.12u l=0.13u ng=1
.ends
