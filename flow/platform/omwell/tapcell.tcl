# End cells close every isolated p-well ring at the row ends; taps tie VPW/VNW at
# most 15 um apart (LU.a/LU.b ask 20 um from any Activ to a tap).
tapcell -distance 15 -tapcell_master omw_tap -endcap_master omw_end
