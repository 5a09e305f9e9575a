* Cost of the coming noise bench: 60 clock cycles at the trip point with trnoise on each input

* Run by doc/probes/cost.py, which times it. The noise bench of the plan runs 5 levels of 60 cycles; this deck runs
* one level at the differential input trip (0 V unless set) at the dynamic bench's 0.05 ns largest step. Each input
* carries its own trnoise source of 0.2 mV rms at a 4.8 ns step. At tt and 1.6 V the .noise probe of the
* schematic (doc/probes/noise_static.sp) gave a differential preamplifier gain of 6.77 with a 13.7 MHz corner
* (23 ns for one pole), and a noise bandwidth of 104 MHz (4.8 ns) from the squared gain integrated to 10 GHz, where
* a floor of input feedthrough (gain 0.62 at 1 GHz) dominates the integral. The finer of the two steps is taken.
*
* It could not time the noise bench. On the extracted netlist of commit 49f1ba6 at tt and 1.6 V, shortened to 10
* cycles, the deck had simulated under 15 ns after 9 minutes, with the trnoise sources at 4.8 ns, at 23 ns, and
* with both set to 0 V, against 2 us in 63 s for the offset bench; its operating point needed source stepping. On
* the schematic the 10 cycles took 20 to 23 s at 23 ns and silent, and the run at 4.8 ns stopped at 587 ns with
* "tran simulation(s) aborted". The cause is not found yet.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../designs/comparator/comparator.spice

.param vdd=3.3
.param vcm=1.6
.param trip=0
.options klu

vdd vdd 0 {vdd}
vss vss 0 0

vddck vddck 0 {vdd}
vckin ckin 0 pulse({vdd} 0 50n 0.2n 0.2n 49.8n 100n)

vinp inp_dc 0 dc {vcm + trip / 2}
vinn inn_dc 0 dc {vcm - trip / 2}
vnoise_p inp inp_dc dc 0 trnoise(0.2m 4.8n 0 0)
vnoise_n inn inn_dc dc 0 trnoise(0.2m 4.8n 0 0)

xdut inp inn clk outp outn vdd vss comparator
xckn clk ckin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
xckp clk ckin vddck vddck sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5

.control
set num_threads=1
let half = @vdd[dc] / 2
tran 0.1n 6050n 0 0.05n

* cycles in which outp is high at the end of evaluation
let ones = 0
let k = 0
while k < 60
  let at = 100n + k * 100n
  meas tran level find v(outp) at=$&at
  let ones = ones + (level gt half)
  let k = k + 1
end
echo "ones = $&ones"
.endc

.end
