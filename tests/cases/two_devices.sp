* One device of each kind at one operating point

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt

vdn dn 0 1.5
vgn gn 0 1.2
vdp dp 0 1.8
vgp gp 0 2.1
vdd vdd 0 {vdd}
xn dn gn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1
xp dp gp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=9 l=2

.control
set num_threads=1
op
let id_n = -i(vdn)
let id_p = i(vdp)
echo "id_n = $&id_n"
echo "id_p = $&id_p"
let vth_n = @m.xn.msky130_fd_pr__nfet_g5v0d10v5[vth]
let vth_p = @m.xp.msky130_fd_pr__pfet_g5v0d10v5[vth]
echo "vth_n = $&vth_n"
echo "vth_p = $&vth_p"
.endc

.end
