.subckt ticer_bad_negative a b
R1 a n 100
C2 a 0 -1f
.ends
