* Behavioural stand-in for the comparator with a linear preamplifier of known noise, to test the noise bench
* ap and an follow the inputs with a differential gain of 5 through 10 kOhm and 1 pF each (a 15.9 MHz pole), so
* .noise sees only the thermal noise of the two 10 kOhm resistors. The outputs follow the sign of
* v(inp) - v(inn) - offset while clk is high (sense = -1 swaps them) and rise through 1 kOhm and 1 pF.
.subckt comparator inp inn clk outp outn vdd vss offset=0 sense=1
bap ap_source vss v = 1.65 + 2.5 * (v(inp) - v(inn))
ban an_source vss v = 1.65 - 2.5 * (v(inp) - v(inn))
rap ap_source ap 10k
cap ap vss 1p
ran an_source an 10k
can an vss 1p
bp target_p vss v = v(vdd) * u(v(clk) - v(vdd) / 2) * u(sense * (v(inp) - v(inn) - offset))
bn target_n vss v = v(vdd) * u(v(clk) - v(vdd) / 2) * u(sense * (v(inn) - v(inp) + offset))
rp target_p outp 1k
cp outp vss 1p
rn target_n outn 1k
cn outn vss 1p
.ends comparator
