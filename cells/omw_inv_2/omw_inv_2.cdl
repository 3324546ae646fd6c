** omw_inv_2: inverter, Y = !A, one column at full half-width.
.subckt omw_inv_2 A Y VDD VSS VPW VNW
*.ipin A
*.opin Y
XM1 Y A VSS VPW sg13_lv_nmos w=1.24u l=0.13u ng=2
XM2 Y A VDD VNW sg13_lv_pmos w=2.24u l=0.13u ng=1
.ends
