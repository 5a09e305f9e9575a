* Comparator offset by binary search

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../comparator.spice

.param vdd=3.3
.param vcm=1.6
.options klu

vdd vdd 0 {vdd}
vss vss 0 0

* clock from the same fixed inverter as the dynamic bench
vddck vddck 0 {vdd}
vckin ckin 0 pulse({vdd} 0 50n 0.2n 0.2n 49.8n 100n)

vinp inp 0 dc {vcm}
vinn inn 0 dc {vcm}

xdut inp inn clk outp outn vdd vss comparator
xckn clk ckin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
xckp clk ckin vddck vddck sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5

.control
set num_threads=1
let vc = @vinp[dc]
let half = @vdd[dc] / 2
let lo = -0.1
let hi = 0.1
let step = 0
while step < 16
  let mid = (lo + hi) / 2
  alter vinp dc = vc + mid / 2
  alter vinn dc = vc - mid / 2
  tran 0.1n 200n 0 0.1n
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
