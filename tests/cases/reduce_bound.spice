* reduction bound case: vss__a has 10 Ohm in parallel with 1001 Ohm, vss__b 10 Ohm in parallel with 999 Ohm
.subckt bound in out vdd vss
X0 out in vss__a vss__b sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
X1 out in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
Rw0 vss vss__a 10
Rw1 vss vss__a 1001
Rw2 vss vss__b 10
Rw3 vss vss__b 999
Cw0 out vss__a 1e-15
Cw1 in vss 2e-15
.ends bound
