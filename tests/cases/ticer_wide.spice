.subckt ticer_wide A Y VPWR VGND VNB
X0 Y m VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X1 Y m VPWR VPWR sky130_fd_pr__pfet_01v8_hvt
+ w=1 l=0.15
R1 A n1 150
R2 n1 m 220
R3 n1 m 220
C1 n1 VNB 0.7f
C2 n1 0 0
C3 m VNB 1.1f
R4 Y n2 80
C4 n2 VNB 0.5f
C5 n2 A 0.2f
.ends
