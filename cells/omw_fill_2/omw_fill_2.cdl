** omw_fill_2: filler, 2 site(s) wide: continues rails, bias tracks, wells and nBuLay.
.subckt omw_fill_2 VDD VSS VPW VNW
*.iopin VDD
*.iopin VSS
*.iopin VPW
*.iopin VNW
.ends
