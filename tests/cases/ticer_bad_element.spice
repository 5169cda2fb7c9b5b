.subckt ticer_bad_element a b
R1 a n 100
L1 n b 1n
.ends
