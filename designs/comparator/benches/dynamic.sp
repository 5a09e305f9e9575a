* Comparator decision time, energy and kickback at 1 mV overdrive, also after large inputs, and its recovery
* from 1 V to a quarter of that overdrive

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../comparator.spice

.param vdd=3.3
.param vcm=1.6
.options klu reltol=1e-4

vdd vdd 0 {vdd}
vss vss 0 0

* clock from a fixed inverter on its own supply, so the clk pin's load is paid for in energy_pj
vddck vddck 0 {vdd}
vckin ckin 0 pulse({vdd} 0 50n 0.2n 0.2n 49.8n 100n)

* each input from its own source through 1 kOhm
vinp inp_src 0 pwl(0 {vcm} 1u {vcm} 2u {vcm} 3u {vcm} 4u {vcm} 5u {vcm} 6u {vcm} 7u {vcm} 8u {vcm} 9u {vcm} 10u {vcm}
+ 11u {vcm} 12u {vcm} 13u {vcm} 14u {vcm} 15u {vcm} 16u {vcm} 17u {vcm} 18u {vcm} 19u {vcm} 20u {vcm} 21u {vcm}
+ 22u {vcm} 23u {vcm} 24u {vcm} 25u {vcm} 26u {vcm} 27u {vcm} 28u {vcm} 29u {vcm} 30u {vcm} 31u {vcm} 32u {vcm}
+ 33u {vcm} 34u {vcm} 35u {vcm} 36u {vcm} 37u {vcm} 38u {vcm} 39u {vcm} 40u {vcm} 41u {vcm} 42u {vcm} 43u {vcm}
+ 44u {vcm} 45u {vcm} 46u {vcm} 47u {vcm} 48u {vcm} 49u {vcm} 50u {vcm} 51u {vcm} 52u {vcm} 53u {vcm} 54u {vcm}
+ 55u {vcm} 56u {vcm} 57u {vcm} 58u {vcm} 59u {vcm})
vinn inn_src 0 pwl(0 {vcm} 1u {vcm} 2u {vcm} 3u {vcm} 4u {vcm} 5u {vcm} 6u {vcm} 7u {vcm} 8u {vcm} 9u {vcm} 10u {vcm}
+ 11u {vcm} 12u {vcm} 13u {vcm} 14u {vcm} 15u {vcm} 16u {vcm} 17u {vcm} 18u {vcm} 19u {vcm} 20u {vcm} 21u {vcm}
+ 22u {vcm} 23u {vcm} 24u {vcm} 25u {vcm} 26u {vcm} 27u {vcm} 28u {vcm} 29u {vcm} 30u {vcm} 31u {vcm} 32u {vcm}
+ 33u {vcm} 34u {vcm} 35u {vcm} 36u {vcm} 37u {vcm} 38u {vcm} 39u {vcm} 40u {vcm} 41u {vcm} 42u {vcm} 43u {vcm}
+ 44u {vcm} 45u {vcm} 46u {vcm} 47u {vcm} 48u {vcm} 49u {vcm} 50u {vcm} 51u {vcm} 52u {vcm} 53u {vcm} 54u {vcm}
+ 55u {vcm} 56u {vcm} 57u {vcm} 58u {vcm} 59u {vcm})
rinp inp_src inp 1k
rinn inn_src inn 1k

xdut inp inn clk outp outn vdd vss comparator
* each output drives the 5 fF that the README's port table allows, the SAR logic's input and its wiring
coutp outp 0 5f
coutn outn 0 5f
xckn clk ckin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
xckp clk ckin vddck vddck sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5

.control
set num_threads=1
* tolerance and largest time steps, from the convergence study on the reduced extraction (reports/convergence-reduced.md)
option reltol=1e-5
let search_step = 1n
let cycle_step = 1n
let vc = @vinp[pwl][1]
let half = @vdd[dc] / 2
let points = length(@vinp[pwl])
let ncycles = 30
let timed = 26

* input of each cycle about the trip point: 2 of warm-up and 8 alternating at 1 mV, then each large input of
* each sign followed by 1 mV of the other sign, and last the 4 recovery cycles, 1 V of each sign followed by
* 0.25 mV of the other sign. The vector holds all 30 cycles' levels whatever ncycles runs: with ncycles = 10 the
* loop below once wrote past the vector's end (valgrind: invalid write after a block of 11 doubles), and ngspice
* aborted with a corrupted heap once in CI.
let level = vector(31)
let k = 1
while k <= 10
  let level[k] = 1m - 2m * (k % 2 = 0)
  let k = k + 1
end
let large = vector(4)
let large[0] = 1
let large[1] = 250m
let large[2] = 60m
let large[3] = 15m
let j = 0
while j < 4
  let level[11 + 4 * j] = large[j]
  let level[12 + 4 * j] = -1m
  let level[13 + 4 * j] = -large[j]
  let level[14 + 4 * j] = 1m
  let j = j + 1
end
let level[27] = 1
let level[28] = -0.25m
let level[29] = -1
let level[30] = 0.25m

* trip point: binary search of 13 steps over -100 to +100 mV (24 uV), as in the offset bench: the clock's first
* rising edge moves to 5 ns, and each step reads the decision at the end of the second evaluation phase, 155 ns
let clock = @vckin[pulse]
let delay = clock[2]
let clock[2] = 5n
alter @vckin[pulse] = clock
let lo = -0.1
let hi = 0.1
let step = 0
while step < 13
  let mid = (lo + hi) / 2
  let wave = @vinp[pwl]
  let wave[1] = vc + mid / 2
  let index = 3
  while index < points
    let wave[index] = wave[1]
    let index = index + 2
  end
  alter @vinp[pwl] = wave
  let wave = 2 * vc - wave
  let index = 0
  while index < points
    let wave[index] = @vinp[pwl][index]
    let index = index + 2
  end
  alter @vinn[pwl] = wave
  tran 0.1n 155n 0 $&search_step
  let last = length(time) - 1
  if v(outp)[last] > half
    let hi = mid
  else
    let lo = mid
  end
  let step = step + 1
end
let trip = (lo + hi) / 2
let offset_mv = 1000 * trip
let clock[2] = delay
alter @vckin[pulse] = clock

* no bracket: print the end that never moved, and run the cycles about 0 V
if hi > 0.0999
  let offset_mv = 100
  let trip = 0
end
if lo < -0.0999
  let offset_mv = -100
  let trip = 0
end
echo "offset_mv = $&offset_mv"

* input of cycle k set 5 ns after the evaluation of cycle k - 1 ends
let wave = @vinp[pwl]
let wave[0] = 0
let wave[1] = vc + (trip + level[1]) / 2
let k = 2
let index = 2
while k <= ncycles
  let wave[index] = (k - 1) * 100n + 5n
  let wave[index + 1] = wave[index - 1]
  let wave[index + 2] = (k - 1) * 100n + 6n
  let wave[index + 3] = vc + (trip + level[k]) / 2
  let index = index + 4
  let k = k + 1
end
while index < points
  let wave[index] = wave[index - 2] + 1u
  let wave[index + 1] = wave[index - 1]
  let index = index + 2
end
alter @vinp[pwl] = wave
let wave = 2 * vc - wave
let index = 0
while index < points
  let wave[index] = @vinp[pwl][index]
  let index = index + 2
end
alter @vinn[pwl] = wave
tran 0.1n 3010n 0 $&cycle_step

* decision time of each cycle after the 2 warm-up cycles. A cycle at 1 mV is timed, and a large input is only
* judged. A cycle counts as 50 ns when the asked output does not rise before clk falls, when the other output
* passes vdd/2, when either output was not low at the edge, or when its clock edges are missing. The recovery
* cycles after cycle 26 are judged the same way but not timed: each one that counts as 50 ns, the 1 V inputs
* among them too, counts in failed_recovery and in no other figure.
let t_p = 0
let t_n = 0
let t_after = 0
let t_alternating = 0
let failed = 0
let failed_after = 0
let failed_recovery = 0
let missing = 0
let k = 3
while k <= ncycles
  let t = 50n
  let edge = -1
  let edge_end = -1
  meas tran edge when v(clk)=$&half rise=$&k
  meas tran edge_end when v(clk)=$&half fall=$&k
  if edge < 0 | edge_end < edge
    let missing = missing + 1
  else
    meas tran p_start find v(outp) at=$&edge
    meas tran n_start find v(outn) at=$&edge
    meas tran p_max max v(outp) from=$&edge to=$&edge_end
    meas tran n_max max v(outn) from=$&edge to=$&edge_end
    let low = (p_start lt half) & (n_start lt half)
    if level[k] > 0
      if low & p_max > half & n_max < half
        meas tran rise_at when v(outp)=$&half rise=1 from=$&edge
        let t = rise_at - edge
      end
    else
      if low & n_max > half & p_max < half
        meas tran rise_at when v(outn)=$&half rise=1 from=$&edge
        let t = rise_at - edge
      end
    end
  end
  let small = abs(level[k]) lt 1.5m
  if small = 0 & t lt 50n
    let t = 0
  end
  if k > timed
    let failed_recovery = failed_recovery + (t ge 50n)
    let t = 0
  end
  if level[k] > 0
    if t > t_p
      let t_p = t
    end
  else
    if t > t_n
      let t_n = t
    end
  end
  let failed = failed + (t ge 50n)
  if k <= 10 & t > t_alternating
    let t_alternating = t
  end
  if k > 10
    let failed_after = failed_after + (t ge 50n)
    if t > t_after
      let t_after = t
    end
  end
  let k = k + 1
end
let t_dec_p_ns = 1e9 * t_p
let t_dec_n_ns = 1e9 * t_n
let t_dec_ns = t_dec_p_ns
if t_dec_n_ns > t_dec_p_ns
  let t_dec_ns = t_dec_n_ns
end
let t_dec_after_large_ns = 1e9 * t_after
let t_dec_alternating_ns = 1e9 * t_alternating
echo "t_dec_p_ns = $&t_dec_p_ns"
echo "t_dec_n_ns = $&t_dec_n_ns"
echo "t_dec_ns = $&t_dec_ns"
echo "t_dec_after_large_ns = $&t_dec_after_large_ns"
echo "t_dec_alternating_ns = $&t_dec_alternating_ns"
echo "failed_cycles = $&failed"
echo "failed_after_large = $&failed_after"
echo "missing_cycles = $&missing"
echo "failed_recovery = $&failed_recovery"

* energy over the 8 cycles after warm-up, both supplies
let power = -(v(vdd) * i(vdd) + v(vddck) * i(vddck))
meas tran energy integ power from=200n to=1000n
let energy_pj = 1e12 * energy / 8
echo "energy_pj = $&energy_pj"

* kickback: largest deviation of either input pin from its source
let kick_p = abs(v(inp) - v(inp_src))
let kick_n = abs(v(inn) - v(inn_src))
meas tran kick_p_max max kick_p from=200n to=1000n
meas tran kick_n_max max kick_n from=200n to=1000n
let kickback_mv = 1000 * kick_p_max
if kick_n_max > kick_p_max
  let kickback_mv = 1000 * kick_n_max
end
echo "kickback_mv = $&kickback_mv"
.endc

.end
