** omw_decap_4: decoupling capacitor. A cross-coupled pair holds hi high and lo low;
** NMOS gates on hi and PMOS gates on lo are the capacitors (no gate sits on a rail).
.subckt omw_decap_4 VDD VSS VPW VNW
*.iopin VDD
*.iopin VSS
*.iopin VPW
*.iopin VNW
XM1 lo hi VSS VPW sg13_lv_nmos w=0.60u l=0.13u ng=2
XM2 hi lo VDD VNW sg13_lv_pmos w=1.12u l=0.13u ng=1
XM3 VSS hi VSS VPW sg13_lv_nmos w=2.48u l=0.13u ng=4
XM4 VDD lo VDD VNW sg13_lv_pmos w=2.48u l=0.13u ng=2
.ends
