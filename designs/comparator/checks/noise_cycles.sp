* Comparator cycles at one input with noise sources sized by an earlier run, counted as ones and zeros

* The checks of the noise bench run this deck once for each input level, side by side: the erf check with the
* bench's noise currents at the inputs (seeded pwl records in place of these trnoise sources, written by anofit),
* the latch check with them silent and a noise voltage in series with
* each gate of the latch input pair, which anofit writes into the netlist as a pwl current across a noiseless
* 1 kOhm (ilatch_noise_p and ilatch_noise_n, anofit.checks.latch_netlist).
* Circuit, clock, source resistors and the counting rule are the noise bench's.
*
* What the two methods of the latch's share leave out. The bench's equation (LATCH_NOISE, anofit/noise.py
* latch_share) takes the input pair's channel noise integrated on the seed's latch node capacitance until the node
* has fallen by a PMOS threshold, behind the static case's gain; it leaves out the cross-coupled pair's, the latch
* tail's and the reset devices' noise, the noise during regeneration, the rise of the pair's source, and junction
* and wiring capacitance beyond the seed's factor. The latch check puts one device's input-referred density (from
* .noise on a lone device at the static case's gate voltage, source at ground, drain at vdd) on each gate of the
* pair during each evaluation and counts decisions at the block's input; it leaves out the same devices' noise,
* and holds that density through the whole integration, while the pair's g_m changes as its drains discharge.

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../comparator.spice

.param vdd=3.3
.param vcm=1.6
.param level=0
.param in_current=0
.param in_step=0.1n
.param cycles=200
.param max_step=2n
.options klu reltol=1e-4

vdd vdd 0 {vdd}
vss vss 0 0

* clock as in the noise bench, 10 MHz, rising at 50 ns
vddck vddck 0 {vdd}
vckin ckin 0 pulse({vdd} 0 50n 0.2n 0.2n 49.8n 100n)

* the input level, trip point included, split over the two inputs; the noise as a current across each noiseless
* 1 kOhm source resistor, as in the bench
vinp inp_src 0 dc {vcm + level / 2}
vinn inn_src 0 dc {vcm - level / 2}
rinp inp_src inp 1k noisy=0
rinn inn_src inn 1k noisy=0
inoise_p inp_src inp trnoise({in_current} {in_step} 0 0)
inoise_n inn_src inn trnoise({in_current} {in_step} 0 0)

* the counts and the step are read back by the control block from these sources' values
vcycles ncycles 0 dc {cycles}
vmaxstep nstep 0 dc {max_step}

xdut inp inn clk outp outn vdd vss comparator
xckn clk ckin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
xckp clk ckin vddck vddck sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5

.control
set num_threads=1
* tolerance, from the convergence study (reports/convergence.md); anofit's checks set their own
option reltol=1e-5
let half = @vdd[dc] / 2
let ncycles = @vcycles[dc]
let tstep = @vmaxstep[dc]
let stop = (ncycles + 1) * 100n
let level_mv = 1000 * (@vinp[dc] - @vinn[dc])
save outp outn
tran $&tstep $&stop 0 $&tstep

* a one is outp above and outn below vdd/2 1 ns before the evaluation ends; the first cycle after the operating
* point is left out, as in the bench
let ones = 0
let zeros = 0
let k = 2
while k <= ncycles + 1
  let at = k * 100n - 1n
  meas tran p_late find v(outp) at=$&at
  meas tran n_late find v(outn) at=$&at
  let ones = ones + ((p_late gt half) & (n_late lt half))
  let zeros = zeros + ((n_late gt half) & (p_late lt half))
  let k = k + 1
end
let undecided = ncycles - ones - zeros
echo "cycle_level_mv = $&level_mv"
echo "cycle_ones = $&ones"
echo "cycle_zeros = $&zeros"
echo "cycle_undecided = $&undecided"
.endc

.end
