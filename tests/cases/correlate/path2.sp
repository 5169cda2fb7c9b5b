* Path from a[0] v to sum[3] ^
.include "models.sp"
.include "path2.sp_1.subckt"
.tran 1e-13 2e-09

.print tran v(a[0]) v(adder\[0\].fa/A) v(adder\[0\].fa/COUT) v(adder\[1\].fa/CIN) v(adder\[1\].fa/COUT) v(adder\[2\].fa/CIN) v(adder\[2\].fa/COUT) v(adder\[3\].fa/CIN) v(adder\[3\].fa/SUM) v(sum[3])

**************
* Input source
**************

v1 a[0] 0 pwl(
+0.000e+00 1.700e+00
+8.855e-11 0.000e+00
+2.003e-09 0.000e+00
+)

*****************
* Stage instances
*****************

xstage1 a[0] adder\[0\].fa/A stage1
xstage2 adder\[0\].fa/A adder\[0\].fa/COUT adder\[1\].fa/CIN stage2
xstage3 adder\[1\].fa/CIN adder\[1\].fa/COUT adder\[2\].fa/CIN stage3
xstage4 adder\[2\].fa/CIN adder\[2\].fa/COUT adder\[3\].fa/CIN stage4
xstage5 adder\[3\].fa/CIN adder\[3\].fa/SUM sum[3] stage5

***************
* Stage subckts
***************

.subckt stage1 a[0] adder\[0\].fa/A
* Net a[0]
* Net has no parasitics.
R1 a[0] adder\[0\].fa/A 1.000e-04
.ends

.subckt stage2 adder\[0\].fa/A adder\[0\].fa/COUT adder\[1\].fa/CIN
* Gate adder\[0\].fa A -> COUT
xadder\[0\].fa adder\[0\].fa/A adder\[0\].fa/B adder\[0\].fa/CIN adder\[0\].fa/VGND adder\[0\].fa/VNB adder\[0\].fa/VPB adder\[0\].fa/VPWR adder\[0\].fa/COUT adder\[0\].fa/SUM sky130_fd_sc_hd__fa_2
v1 adder\[0\].fa/B 0 0.000
v2 adder\[0\].fa/CIN 0 1.700
v3 adder\[0\].fa/VGND 0 0.000
v4 adder\[0\].fa/VNB 0 0.000
v5 adder\[0\].fa/VPB 0 1.700
v6 adder\[0\].fa/VPWR 0 1.700

* Load pins
* Net carry[1]
* Net has no parasitics.
R1 adder\[0\].fa/COUT adder\[1\].fa/CIN 1.000e-04
.ends

.subckt stage3 adder\[1\].fa/CIN adder\[1\].fa/COUT adder\[2\].fa/CIN
* Gate adder\[1\].fa CIN -> COUT
xadder\[1\].fa adder\[1\].fa/A adder\[1\].fa/B adder\[1\].fa/CIN adder\[1\].fa/VGND adder\[1\].fa/VNB adder\[1\].fa/VPB adder\[1\].fa/VPWR adder\[1\].fa/COUT adder\[1\].fa/SUM sky130_fd_sc_hd__fa_2
v1 adder\[1\].fa/A 0 1.700
v2 adder\[1\].fa/B 0 0.000
v3 adder\[1\].fa/VGND 0 0.000
v4 adder\[1\].fa/VNB 0 0.000
v5 adder\[1\].fa/VPB 0 1.700
v6 adder\[1\].fa/VPWR 0 1.700

* Load pins
* Net carry[2]
* Net has no parasitics.
R1 adder\[1\].fa/COUT adder\[2\].fa/CIN 1.000e-04
.ends

.subckt stage4 adder\[2\].fa/CIN adder\[2\].fa/COUT adder\[3\].fa/CIN
* Gate adder\[2\].fa CIN -> COUT
xadder\[2\].fa adder\[2\].fa/A adder\[2\].fa/B adder\[2\].fa/CIN adder\[2\].fa/VGND adder\[2\].fa/VNB adder\[2\].fa/VPB adder\[2\].fa/VPWR adder\[2\].fa/COUT adder\[2\].fa/SUM sky130_fd_sc_hd__fa_2
v1 adder\[2\].fa/A 0 1.700
v2 adder\[2\].fa/B 0 0.000
v3 adder\[2\].fa/VGND 0 0.000
v4 adder\[2\].fa/VNB 0 0.000
v5 adder\[2\].fa/VPB 0 1.700
v6 adder\[2\].fa/VPWR 0 1.700

* Load pins
* Net carry[3]
* Net has no parasitics.
R1 adder\[2\].fa/COUT adder\[3\].fa/CIN 1.000e-04
.ends

.subckt stage5 adder\[3\].fa/CIN adder\[3\].fa/SUM sum[3]
* Gate adder\[3\].fa CIN -> SUM
xadder\[3\].fa adder\[3\].fa/A adder\[3\].fa/B adder\[3\].fa/CIN adder\[3\].fa/VGND adder\[3\].fa/VNB adder\[3\].fa/VPB adder\[3\].fa/VPWR adder\[3\].fa/COUT adder\[3\].fa/SUM sky130_fd_sc_hd__fa_2
v1 adder\[3\].fa/A 0 0.000
v2 adder\[3\].fa/B 0 0.000
v3 adder\[3\].fa/VGND 0 0.000
v4 adder\[3\].fa/VNB 0 0.000
v5 adder\[3\].fa/VPB 0 1.700
v6 adder\[3\].fa/VPWR 0 1.700

* Load pins
x_20_ _20_/A _20_/B _20_/VGND _20_/VNB _20_/VPB _20_/VPWR _20_/Y sky130_fd_sc_hd__nand2_1
v7 _20_/B 0 0.000
v8 _20_/VGND 0 0.000
v9 _20_/VNB 0 0.000
v10 _20_/VPB 0 1.700
v11 _20_/VPWR 0 1.700

* Net sum[3]
* Net has no parasitics.
R1 adder\[3\].fa/SUM sum[3] 1.000e-04
R2 adder\[3\].fa/SUM _20_/A 1.000e-04
.ends

.end
