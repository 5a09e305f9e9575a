* Behavioural stand-in for the comparator, to test the benches' measurements
* Outputs rise through an RC after clk passes vdd/2, crossing vdd/2 after rise_p or rise_n. sense = 1 decides as
* the comparator must, -1 decides the wrong way, 0 never decides and 2 raises both outputs. A constant current
* draws a known supply energy, and a current pulse pulls inp below its source in every reset phase.
.subckt comparator inp inn clk outp outn vdd vss offset=0 rise_p=3n rise_n=6n sense=1 supply=10u kick=5u
bp target_p vss v = v(vdd) * u(v(clk) - v(vdd) / 2) * ((sense == 2) + (sense == 1) * u(v(inp) - v(inn) - offset) + (sense == -1) * u(v(inn) - v(inp) + offset))
bn target_n vss v = v(vdd) * u(v(clk) - v(vdd) / 2) * ((sense == 2) + (sense == 1) * u(v(inn) - v(inp) + offset) + (sense == -1) * u(v(inp) - v(inn) - offset))
rp target_p outp {rise_p / (1p * ln(2))}
cp outp vss 1p
rn target_n outn {rise_n / (1p * ln(2))}
cn outn vss 1p
isupply vdd vss dc {supply}
ikick inp vss pulse(0 {kick} 10n 1n 1n 10n 100n)
.ends comparator
