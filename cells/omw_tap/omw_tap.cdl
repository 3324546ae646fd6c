** omw_tap: ties both isolated p-well halves to VPW (ptap) and the NWell to VNW (ntap).
.subckt omw_tap VDD VSS VPW VNW
*.iopin VDD
*.iopin VSS
*.iopin VPW
*.iopin VNW
.ends
