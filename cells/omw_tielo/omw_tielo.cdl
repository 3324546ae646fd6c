** omw_tielo: LO = 0 through an NMOS whose gate a diode-connected PMOS holds high.
.subckt omw_tielo LO VDD VSS VPW VNW
*.opin LO
XM1 LO net1 VSS VPW sg13_lv_nmos w=0.74u l=0.13u ng=2
XM2 net1 net1 VDD VNW sg13_lv_pmos w=1.12u l=0.13u ng=1
.ends
