** omw_tiehi: HI = 1 through a PMOS whose gate a diode-connected NMOS holds low.
.subckt omw_tiehi HI VDD VSS VPW VNW
*.opin HI
XM1 net1 net1 VSS VPW sg13_lv_nmos w=0.60u l=0.13u ng=2
XM2 HI net1 VDD VNW sg13_lv_pmos w=1.12u l=0.13u ng=1
.ends
