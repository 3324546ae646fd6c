** omw_fill_4: filler, 4 site(s) wide: continues rails, bias tracks, wells and nBuLay.
.subckt omw_fill_4 VDD VSS VPW VNW
*.iopin VDD
*.iopin VSS
*.iopin VPW
*.iopin VNW
.ends
