* reduction mirror case: vss__m1 and vss__m2 touch only resistors and mirror each other, and the two 2 kOhm taps
* from vss__b are each removable alone (0.60 %) but not both (1.13 %)
.subckt mirror inp inn outp outn vdd vss
X0 ap inp vss__a vss__b sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
X1 an inn vss__a vss__b sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1
X2 outp an__x vdd__p vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
X3 outn ap__x vdd__p vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
Rw0 vss vss__a 5
Rw1 vss vss__b 10
Rw2 vss__a vss__m1 1
Rw3 vss__a vss__m2 1
Rw4 vss vss__m1 5
Rw5 vss vss__m2 5
Rw6 vss__b vss__m1 2000
Rw7 vss__b vss__m2 2000
Rw8 vdd vdd__p 20
Rw9 ap ap__x 30
Rw10 an an__x 30
Cw0 ap vss 3e-15
Cw1 an vss 3e-15
Cw2 ap__x an__x 1e-16
Cw3 outp vss__a 2e-16
Cw4 outn vss__a 2e-16
.ends mirror
