* reduction case with a device pin on a piece of vss that no resistor joins to vss
.subckt cut in out vdd vss
X0 out in vss__a vss__b sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
X1 out in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
Rw0 vss vss__a 10
Cw0 vss__b vss 1e-15
.ends cut
