.subckt ticer_t_network 1 2
R1 1 n 100
R2 n 2 300
C1 n 0 2f
.ends
