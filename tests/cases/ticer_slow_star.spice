.subckt ticer_slow_star 1 2 VNB
C1 1 n 1f
C2 n 2 3f
R1 n VNB 1meg
.ends
