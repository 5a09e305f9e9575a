* reduction case that colour refinement cannot settle: twelve pieces of vss that touch only resistors, each
* with 100 Ohm to vss and 50 Ohm to two others, six of them in a ring and six in two triangles
.subckt regular in out vdd vss
X0 out in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
X1 out in vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
Rw0 vss__r0 vss__r1 50
Rw1 vss__r1 vss__r2 50
Rw2 vss__r2 vss__r3 50
Rw3 vss__r3 vss__r4 50
Rw4 vss__r4 vss__r5 50
Rw5 vss__r5 vss__r0 50
Rw6 vss__t00 vss__t01 50
Rw7 vss__t01 vss__t02 50
Rw8 vss__t02 vss__t00 50
Rw9 vss__t10 vss__t11 50
Rw10 vss__t11 vss__t12 50
Rw11 vss__t12 vss__t10 50
Rw12 vss vss__r0 100
Rw13 vss vss__r1 100
Rw14 vss vss__r2 100
Rw15 vss vss__r3 100
Rw16 vss vss__r4 100
Rw17 vss vss__r5 100
Rw18 vss vss__t00 100
Rw19 vss vss__t01 100
Rw20 vss vss__t02 100
Rw21 vss vss__t10 100
Rw22 vss vss__t11 100
Rw23 vss vss__t12 100
Cw0 out vss 1e-15
.ends regular
