.subckt ticer_t_equal 1 2
R1 1 n 1k
R2 n 2 1k
C1 n 0 0.2p
.ends
