** omw_fill_1: filler, 1 site(s) wide: continues rails, bias tracks, wells and nBuLay.
.subckt omw_fill_1 VDD VSS VPW VNW
*.iopin VDD
*.iopin VSS
*.iopin VPW
*.iopin VNW
.ends
