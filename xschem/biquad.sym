v {xschem version=3.4.7 file_version=1.2
* biquad symbol, written by tenon-sizer views from the subcircuit's ports; do not edit
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_primitive=true
}
V {}
S {}
E {}
P 4 5 -60 -60 60 -60 60 60 -60 60 -60 -60 {}
L 4 0 -80 0 -60 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
T {vdd} 0 -57 0 0 0.2 0.2 {hcenter=true}
L 4 0 80 0 60 {}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {vss} 0 45 0 0 0.2 0.2 {hcenter=true}
L 4 -80 -40 -60 -40 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=inp dir=in}
T {inp} -55 -46 0 0 0.2 0.2 {}
L 4 -80 -20 -60 -20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=inn dir=in}
T {inn} -55 -26 0 0 0.2 0.2 {}
L 4 80 -30 60 -30 {}
B 5 77.5 -32.5 82.5 -27.5 {name=bpp dir=out}
T {bpp} 55 -36 0 1 0.2 0.2 {}
L 4 80 -10 60 -10 {}
B 5 77.5 -12.5 82.5 -7.5 {name=bpn dir=out}
T {bpn} 55 -16 0 1 0.2 0.2 {}
L 4 80 10 60 10 {}
B 5 77.5 7.5 82.5 12.5 {name=lpp dir=out}
T {lpp} 55 4 0 1 0.2 0.2 {}
L 4 80 30 60 30 {}
B 5 77.5 27.5 82.5 32.5 {name=lpn dir=out}
T {lpn} 55 24 0 1 0.2 0.2 {}
L 4 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=vcp dir=in}
T {vcp} -55 -6 0 0 0.2 0.2 {}
L 4 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=vcn dir=in}
T {vcn} -55 14 0 0 0.2 0.2 {}
L 4 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=vcm dir=in}
T {vcm} -55 34 0 0 0.2 0.2 {}
T {@symname} 0 -8 0 0 0.3 0.3 {hcenter=true}
T {@name} 65 -75 0 0 0.2 0.2 {}
