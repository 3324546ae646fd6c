** omw_inv_4: inverter, Y = !A, two fingers sharing the output.
.subckt omw_inv_4 A Y VDD VSS VPW VNW
*.ipin A
*.opin Y
XM1 Y A VSS VPW sg13_lv_nmos w=2.48u l=0.13u ng=4
XM2 Y A VDD VNW sg13_lv_pmos w=4.48u l=0.13u ng=2
.ends
