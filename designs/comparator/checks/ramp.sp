* Comparator trip point by a slow ramp of the differential input

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../comparator.spice

.param vdd=3.3
.param vcm=1.6
.param ramp_from=-1m
.param ramp_to=1m
.param ramp_cycles=60
.options klu reltol=1e-4

vdd vdd 0 {vdd}
vss vss 0 0
vddck vddck 0 {vdd}
vckin ckin 0 pulse({vdd} 0 50n 0.2n 0.2n 49.8n 100n)

* the ramp reaches ramp_from at the first rising clock edge and ramp_to one cycle after the last
vinp inp 0 pwl(0 {vcm+ramp_from/2} 50n {vcm+ramp_from/2} {50n+ramp_cycles*100n} {vcm+ramp_to/2})
vinn inn 0 pwl(0 {vcm-ramp_from/2} 50n {vcm-ramp_from/2} {50n+ramp_cycles*100n} {vcm-ramp_to/2})

xdut inp inn clk outp outn vdd vss comparator
xckn clk ckin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
xckp clk ckin vddck vddck sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5

.control
set num_threads=1
* tolerance and largest time steps, from the convergence study on the reduced extraction (reports/convergence-reduced.md)
option reltol=1e-5
let ramp_step = 5n
let half = @vdd[dc] / 2
let from = @vinp[pwl][1] - @vinn[pwl][1]
let to = @vinp[pwl][5] - @vinn[pwl][5]
let ncycles = floor((@vinp[pwl][4] - 50n) / 100n + 0.5)
let k = 1
let flips = 0
let first = 0
let previous = 0
let decision = 0
let input = 0
let first_flip = to
let last_flip = to
let stop_at = ncycles * 100n
tran 0.1n $&stop_at 0 $&ramp_step

* decision of cycle k near the end of its evaluation, input at its rising edge
* The first cycle after the operating point is left out, as in the offset bench.
while k <= ncycles
  let at = k * 100n - 1n
  meas tran outp_late find v(outp) at=$&at
  let decision = 0
  if outp_late > half
    let decision = 1
  end
  let input = from + (to - from) * (k - 1) / ncycles
  if k = 2
    let first = decision
  end
  if k > 2
    if decision <> previous
      let flips = flips + 1
      let last_flip = input - (to - from) / ncycles / 2
      if flips = 1
        let first_flip = last_flip
      end
    end
  end
  let previous = decision
  let k = k + 1
end

* Near the trip point a decision can follow the last one for a few cycles, so take the middle of all flips
let trip_mv = 1000 * (first_flip + last_flip) / 2
let flip_span_mv = 1000 * abs(last_flip - first_flip)
let first_decision = first
echo "trip_mv = $&trip_mv"
echo "flip_span_mv = $&flip_span_mv"
echo "flips = $&flips"
echo "first_decision = $&first_decision"
.endc

.end
