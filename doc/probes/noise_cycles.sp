* Cost probe, run before the noise bench was built: 10 clock cycles at the trip point with trnoise on each input

* Run by doc/probes/cost.py, which times it. The noise bench runs 5 levels of 60 cycles, 30 times the
* cycles here. Each input is driven through 1 kOhm as in the dynamic bench, and the noise is a trnoise current
* across that resistor (0.2 uA, so 0.2 mV rms at the input, at a 4.8 ns step). At tt and 1.6 V the .noise probe of
* the schematic (doc/probes/noise_static.sp) gave a differential preamplifier gain of 6.77 with a 13.7 MHz corner
* (23 ns for one pole), and a noise bandwidth of 104 MHz (4.8 ns) from the squared gain integrated to 10 GHz, where
* a floor of input feedthrough (gain 0.62 at 1 GHz) dominates the integral. The finer of the two steps is taken.
*
* The noise must not come from a voltage source in series with the DC source, which made the extracted runs about
* a hundred times slower. On the extracted netlist of commit 49f1ba6 at tt and 1.6 V such a deck had simulated under
* 15 ns after 9 minutes, with the trnoise at 4.8 ns, at 23 ns and at 0 V. On that of commit 11c9a4f, in
* uncommitted copies of this deck that changed only the input sources, three or four runs side by side, a plain
* 0 V source in series reached 6 ns in 80 s, against 300 ns in 34 s with the DC source alone and in 36 s with the
* current source used here.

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

* each input from its own source through 1 kOhm, the noise as a current across the resistor
vinp inp_src 0 dc {vcm + trip / 2}
vinn inn_src 0 dc {vcm - trip / 2}
rinp inp_src inp 1k
rinn inn_src inn 1k
inoise_p inp_src inp trnoise(0.2u 4.8n 0 0)
inoise_n inn_src inn trnoise(0.2u 4.8n 0 0)

xdut inp inn clk outp outn vdd vss comparator
xckn clk ckin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
xckp clk ckin vddck vddck sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5

.control
set num_threads=1
let half = @vdd[dc] / 2
tran 0.1n 1050n 0 0.05n

* cycles in which outp is high at the end of evaluation
let ones = 0
let k = 0
while k < 10
  let at = 100n + k * 100n
  meas tran level find v(outp) at=$&at
  let ones = ones + (level gt half)
  let k = k + 1
end
echo "ones = $&ones"
.endc

.end
