.subckt ticer_t_mirror 1 2
R1 1 n 300
R2 n 2 100
C1 n 0 2f
.ends
