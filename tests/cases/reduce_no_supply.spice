* reduction case without the supply net vdd
.subckt nosupply in out vss
X0 out in vss__a vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
Rw0 vss vss__a 10
.ends nosupply
