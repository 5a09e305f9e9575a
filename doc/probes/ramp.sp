* Slow ramp through the trip point with a check for both outputs high
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice SECTION
.include ../../build/extracted/comparator.spice
.temp TEMP
vdd vdd 0 3.3
vclk clk 0 pulse(0 3.3 50n 0.2n 0.2n 49.8n 100n)
vd dif 0 pwl(0 -4m 2000n 4m)
einp inp c dif 0 0.5
einn inn c dif 0 -0.5
vc c 0 VCM
x1 inp inn clk outp outn vdd 0 comparator
.control
set num_threads=1
tran 0.05n 2000n
let k = 0
while k < 20
  let t0 = k*100n + 50.5n
  let t1 = k*100n + 99.5n
  let te = k*100n + 50n
  meas tran both max par('min(v(outp),v(outn))') from=$&t0 to=$&t1
  meas tran o find v(outp) at=$&t1
  meas tran d find v(dif) at=$&te
  echo "CYC $&k $&d $&o $&both"
  let k = k + 1
end
.endc
.end
