.subckt ticer_mesh p1 p2 p3
R1 p1 a 120
R2 a b 250
R3 b p2 90
R4 a c 400
R5 c b 310
R6 c p3 75
R7 c d 220
R8 d p3 180
R9 b 0 5k
C1 a 0 1.5f
C2 b 0 0.8f
C3 c 0 2.2f
C4 d 0 0.4f
C5 a d 0.3f
.ends
