** omw_inv_8: inverter, Y = !A, four fingers.
.subckt omw_inv_8 A Y VDD VSS VPW VNW
*.ipin A
*.opin Y
XM1 Y A VSS VPW sg13_lv_nmos w=4.96u l=0.13u ng=8
XM2 Y A VDD VNW sg13_lv_pmos w=8.96u l=0.13u ng=4
.ends
