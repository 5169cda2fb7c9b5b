.subckt ticer_t_ground 1 2 VNB
R1 1 n 200
R2 n 2 600
C1 n VNB 3f
C2 n 1 0.5f
.ends
