* excerpt in the form of a flat Magic extraction of the biquad, with continuation lines
.subckt biquad vdd vss inp inn bpp bpn lpp lpn vcp vcn vcm
X10 vss xcma_z cmfba vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=8
X324 vdd xcma_x cmfba vdd sky130_fd_pr__pfet_g5v0d10v5 ad=0.1218 pd=1.42
+ as=0.1218 ps=1.42 w=0.42 l=8
X304 vss cmfba net_1 vss sky130_fd_pr__nfet_g5v0d10v5 ad=1.7574 pd=12.7 as=1.7574 ps=12.7 w=6.06 l=12
X12 bpn cmfba sky130_fd_pr__cap_mim_m3_1 l=3.35 w=3.35
X29 cmfba vss sky130_fd_pr__cap_mim_m3_1 l=3.35 w=3.35
X40 cmfbb xcmb_z vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=8
X41 net_2 cmfbb vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=1.7574 pd=12.7 as=1.7574 ps=12.7 w=6.06 l=12
C0 cmfba vss 12.5f
C1 cmfbb bpp 0.3f
.ends
