* Static noise of the preamplifier: gain, corner and noise bandwidth with clk held low

* clk low holds the latch in reset and the preamplifier on. The deck runs without .options klu: ngspice 45 stops
* a noise analysis under klu ("Noise simulation is not (yet) supported with 'option KLU'"). Run from the
* repository root after make netlist:  ngspice -b doc/probes/noise_static.sp  (PDK_ROOT and SPICE_USERINIT_DIR set)

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/designs/comparator/comparator.spice

.param vdd=3.3
.param vcm=1.6

vdd vdd 0 {vdd}
vss vss 0 0
vddck vddck 0 {vdd}
vckin ckin 0 dc {vdd}

vinp inp 0 dc {vcm} ac 0.5
vinn inn 0 dc {vcm} ac -0.5

xdut inp inn clk outp outn vdd vss comparator
xckn clk ckin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
xckp clk ckin vddck vddck sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5

.control
set num_threads=1
ac dec 50 1k 10G
let gain = mag(v(xdut.ap) - v(xdut.an))
meas ac gain_dc find gain at=1k
let target = gain_dc / sqrt(2)
meas ac corner_hz when gain = $&target fall=1
meas ac gain_100meg find gain at=100meg
meas ac gain_1g find gain at=1g
* noise bandwidth: the integral of the squared gain over the squared gain at 1 kHz
let power = gain * gain / (gain_dc * gain_dc)
let bandwidth_hz = integ(power)
let last = length(bandwidth_hz) - 1
let enbw_hz = bandwidth_hz[last]
let step_s = 1 / (2 * enbw_hz)
echo "gain_dc = $&gain_dc"
echo "corner_hz = $&corner_hz"
echo "gain_100meg = $&gain_100meg"
echo "gain_1g = $&gain_1g"
echo "enbw_hz = $&enbw_hz"
echo "trnoise_step_s = $&step_s"
.endc

.end
