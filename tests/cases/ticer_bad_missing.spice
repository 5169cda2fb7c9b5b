.subckt ticer_bad_missing a b
R1 a n 100
C1 n 0 1f
R3 a b
.ends
