* Comparator offset by binary search

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../comparator.spice

.param vdd=3.3
.param vcm=1.6
.options klu reltol=1e-4

vdd vdd 0 {vdd}
vss vss 0 0

* clock from the same fixed inverter as the dynamic bench, rising at 5 and 105 ns and falling at 55 and 155 ns
vddck vddck 0 {vdd}
vckin ckin 0 pulse({vdd} 0 5n 0.2n 0.2n 49.8n 100n)

vinp inp 0 dc {vcm}
vinn inn 0 dc {vcm}

xdut inp inn clk outp outn vdd vss comparator
xckn clk ckin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
xckp clk ckin vddck vddck sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5

.control
set num_threads=1
* tolerance and largest time steps, from the convergence study on the reduced extraction (reports/convergence-reduced.md)
option reltol=1e-5
let search_step = 5n
let vc = @vinp[dc]
let half = @vdd[dc] / 2
let lo = -0.1
let hi = 0.1
* binary search of 13 steps over -100 to +100 mV, which resolves 24 uV. Each step reads the decision at the end of
* the second evaluation phase: the first, from the settled operating point, differs from it by up to 1.8 mV.
let step = 0
while step < 13
  let mid = (lo + hi) / 2
  alter vinp dc = vc + mid / 2
  alter vinn dc = vc - mid / 2
  tran 0.1n 155n 0 $&search_step
  let last = length(time) - 1
  if v(outp)[last] > half
    let hi = mid
  else
    let lo = mid
  end
  let step = step + 1
end
let offset_mv = 1000 * (lo + hi) / 2

* an end that never moved means no bracket: print that end, which fails both offset rows
if hi > 0.0999
  let offset_mv = 100
end
if lo < -0.0999
  let offset_mv = -100
end
echo "offset_mv = $&offset_mv"
.endc

.end
