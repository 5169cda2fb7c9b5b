.subckt rc_inverter A VGND VNB VPB VPWR Y
B1 n1 VGND V = V(VPWR) - V(A)
R1 n1 Y 5k
C1 Y VGND 4f
Cin A VGND 2f
.ends
