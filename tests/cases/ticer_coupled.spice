.subckt ticer_coupled in out
R1 in m 100
R2 m out 100
C1 m 0 1f
C2 m other 1f
C3 other 0 2f
.ends
