** omw_end: row end cell; its NWell column over nBuLay closes the p-well ring.
.subckt omw_end VDD VSS VPW VNW
*.iopin VDD
*.iopin VSS
*.iopin VPW
*.iopin VNW
.ends
