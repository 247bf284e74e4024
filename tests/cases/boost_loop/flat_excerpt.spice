* excerpt in the form of a flat Magic extraction of the biquad, one cell's booster and its fold nodes
.subckt biquad vdd vss inp inn bpp bpn lpp lpn vcp vcn vcm
X2 xgm1_b2 xgm1_f2 xgm1_bt vss sky130_fd_pr__nfet_g5v0d10v5 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=4
X23 xgm1_bt xgm1_f1 xgm1_b1 vss sky130_fd_pr__nfet_g5v0d10v5 ad=2.32 pd=16.58
+ as=2.32 ps=16.58 w=8 l=4
X38 xgm1_f1 xgm1_g11 bpn vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=4
X18 bpp xgm1_g12 xgm1_f2 vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=4
X40 xgm1_f1 vbp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 ad=1.9 pd=13.7 as=1.9 ps=13.7 w=6.42 l=12
X41 vss xgm1_f2 vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=1.3 pd=9.6 as=1.3 ps=9.6 w=4.5 l=4.5
X50 xgm1_d1 vcn xgm1_f1 vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.12 pd=1.4 as=0.12 ps=1.4 w=0.42 l=16
Cw1 xgm1_b1 xgm1_f1 1.15e-15
Cw2 xgm1_f2 xgm1_g12 0.2e-15
.ends
