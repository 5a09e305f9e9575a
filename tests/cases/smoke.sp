* Comparator smoke test at +10 mV and -10 mV

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/designs/comparator/comparator.spice

.param vdd=3.3
.param vcm=1.6
.temp 27
.options seed=1

* supplies and clock, low first so the first cycle resets
vdd vdd 0 {vdd}
vss vss 0 0
vclk clk 0 pulse(0 {vdd} 50n 0.2n 0.2n 49.8n 100n)

* differential input, +10 mV in odd cycles and -10 mV in even ones
* Change the input just after each falling clock edge, so the preamplifier has the whole reset phase to settle.
vinp inp 0 pulse({vcm+5m} {vcm-5m} 105n 1n 1n 99n 200n)
vinn inn 0 pulse({vcm-5m} {vcm+5m} 105n 1n 1n 99n 200n)

xdut inp inn clk outp outn vdd vss comparator

.tran 0.1n 400n

* sample the input at each rising edge and the outputs near the end of each phase
.meas tran input_edge1 find par('v(inp)-v(inn)') at=50n
.meas tran outp_reset1 find v(outp) at=48n
.meas tran outn_reset1 find v(outn) at=48n
.meas tran outp_eval1 find v(outp) at=98n
.meas tran outn_eval1 find v(outn) at=98n
.meas tran input_edge2 find par('v(inp)-v(inn)') at=150n
.meas tran outp_reset2 find v(outp) at=148n
.meas tran outn_reset2 find v(outn) at=148n
.meas tran outp_eval2 find v(outp) at=198n
.meas tran outn_eval2 find v(outn) at=198n
.meas tran input_edge3 find par('v(inp)-v(inn)') at=250n
.meas tran outp_reset3 find v(outp) at=248n
.meas tran outn_reset3 find v(outn) at=248n
.meas tran outp_eval3 find v(outp) at=298n
.meas tran outn_eval3 find v(outn) at=298n
.meas tran input_edge4 find par('v(inp)-v(inn)') at=350n
.meas tran outp_reset4 find v(outp) at=348n
.meas tran outn_reset4 find v(outn) at=348n
.meas tran outp_eval4 find v(outp) at=398n
.meas tran outn_eval4 find v(outn) at=398n

* Leave run out of this block, because ngspice -b runs the analysis after it and would run it twice.
.control
set num_threads=1
.endc

.end
