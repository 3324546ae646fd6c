** omw_inv_1: inverter, Y = !A. Hand-written; the layout is generated from it.
** NMOS folds into both isolated p-well halves (0.37 um each); PMOS is one tall finger.
.subckt omw_inv_1 A Y VDD VSS VPW VNW
*.ipin A
*.opin Y
*.iopin VDD
*.iopin VSS
*.iopin VPW
*.iopin VNW
XM1 Y A VSS VPW sg13_lv_nmos w=0.74u l=0.13u ng=1
XM2 Y A VDD VNW sg13_lv_pmos w=1.12u l=0.13u ng=1
.ends
