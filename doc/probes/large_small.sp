* Large input followed by a small one of the other sign
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice SECTION
.include ../../build/extracted/comparator.spice
.temp TEMP
vdd vdd 0 3.3
vclk clk 0 pulse(0 3.3 50n 0.2n 0.2n 49.8n 100n)
vd dif 0 pwl(0 1 99n 1 100n LOW 199n LOW 200n -1 299n -1 300n HIGH 399n HIGH 400n 1 499n 1 500n LOW 599n LOW 600n -1 699n -1 700n HIGH 800n HIGH)
einp inp c dif 0 0.5
einn inn c dif 0 -0.5
vc c 0 VCM
x1 inp inn clk outp outn vdd 0 comparator
.control
set num_threads=1
tran 0.1n 800n
let k = 0
while k < 8
  let t1 = k*100n + 99n
  let te = k*100n + 50n
  meas tran o find v(outp) at=$&t1
  meas tran n find v(outn) at=$&t1
  meas tran d find v(dif) at=$&te
  echo "CYC $&k $&d $&o $&n"
  let k = k + 1
end
.endc
.end
