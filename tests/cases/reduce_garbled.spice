* reduction case with a garbled resistor value
.subckt garbled in out vdd vss
X0 out in vss__a vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
X1 out in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
Rw0 vss vss__a 1O.5
.ends garbled
