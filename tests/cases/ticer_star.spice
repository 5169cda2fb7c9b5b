.subckt ticer_star p1 p2 p3 p4 p5 p6 p7 p8 p9
R1 p1 c 100
R2 p2 c 200
R3 p3 c 300
R4 p4 c 400
R5 p5 c 500
R6 p6 c 600
R7 p7 c 700
R8 p8 c 800
R9 p9 c 900
C1 c 0 1f
.ends
