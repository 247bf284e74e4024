* pair, a schematic for the extraction tests
.subckt pair vdd vss in out
XM1 out in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4
XM2 out gate vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4
.ends pair
