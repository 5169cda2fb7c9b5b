.subckt rc_stuck A VGND VNB VPB VPWR Y
R1 Y VGND 5k
Cin A VGND 2f
.ends
