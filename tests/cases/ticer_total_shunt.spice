.subckt ticer_total_shunt 1 2 VNB
R1 1 n 120
R2 n 2 360
R3 n VNB 2k
C1 n VNB 2f
.ends
