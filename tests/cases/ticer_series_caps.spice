.subckt ticer_series_caps a b
C1 a n 1f
C2 n b 3f
.ends
