.subckt ticer_total_kept 1 2 VNB
R1 1 a 120
R2 a b 80
R3 b c 150
R4 c 2 60
C1 a VNB 1.5f
C2 b VNB 0.7f
C3 c VNB 2.2f
C4 a 2 0.3f
C5 1 VNB 4f
.ends
