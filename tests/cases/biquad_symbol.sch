v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {biquad.sym} 0 0 0 0 {name=x1}
C {iopin.sym} 0 -80 1 1 {name=p1 lab=vdd}
C {iopin.sym} 0 80 3 1 {name=p2 lab=vss}
C {ipin.sym} -80 -40 0 0 {name=p3 lab=inp}
C {ipin.sym} -80 -20 0 0 {name=p4 lab=inn}
C {opin.sym} 80 -30 0 1 {name=p5 lab=bpp}
C {opin.sym} 80 -10 0 1 {name=p6 lab=bpn}
C {opin.sym} 80 10 0 1 {name=p7 lab=lpp}
C {opin.sym} 80 30 0 1 {name=p8 lab=lpn}
C {ipin.sym} -80 0 0 0 {name=p9 lab=vcp}
C {ipin.sym} -80 20 0 0 {name=p10 lab=vcn}
C {ipin.sym} -80 40 0 0 {name=p11 lab=vcm}
