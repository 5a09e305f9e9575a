* Trip point of the cycle after a large input
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice SECTION
.include NETLIST
.temp TEMP
.options klu
vdd vdd 0 3.3
vclk clk 0 pulse(0 3.3 50n 0.2n 0.2n 49.8n 100n)
* each input from its own source, because controlled sources slow klu down on the extracted netlist
vinp inp 0 pwl(0 VCM 105n VCM 106n VCM SWITCH VCM SWITCH1 VCM 300n VCM)
vinn inn 0 pwl(0 VCM 105n VCM 106n VCM SWITCH VCM SWITCH1 VCM 300n VCM)
x1 inp inn clk outp outn vdd 0 comparator
.control
set num_threads=1
* tolerance and largest step of the dynamic bench's cycles, from the convergence study (reports/convergence.md)
option reltol=1e-5
let vc = VCM
let large = AMP
let lo = -0.02
let hi = 0.02
let step = 0
let input = vector(6)
while step < 15
  if step < 14
    let mid = (lo + hi) / 2
  else
* nodes at the end of the reset after the large input, with 0 V in the cycle after it
    let mid = 0
  end
  let input[0] = mid
  let input[1] = mid
  let input[2] = large
  let input[3] = large
  let input[4] = mid
  let input[5] = mid
  let wave = @vinp[pwl]
  let index = 0
  while index < 6
    let wave[2 * index + 1] = vc + input[index] / 2
    let index = index + 1
  end
  alter @vinp[pwl] = wave
  let index = 0
  while index < 6
    let wave[2 * index + 1] = vc - input[index] / 2
    let index = index + 1
  end
  alter @vinn[pwl] = wave
  tran 0.1n 300n 0 2n
  if step < 14
    let last = length(time) - 1
    if v(outp)[last] > 1.65
      let hi = mid
    else
      let lo = mid
    end
  end
  let step = step + 1
end
let trip_mv = 500 * (lo + hi)
echo "MEM AMP $&trip_mv"
PROBES
.endc
.end
