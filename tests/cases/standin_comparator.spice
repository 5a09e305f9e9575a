* Behavioural stand-in for the comparator, to test the benches' measurements
* Outputs rise through an RC after clk passes vdd/2, crossing vdd/2 after rise_p or rise_n. Each output's
* resistor is sized for its 1 pF and the 5 fF that the dynamic bench puts on it. sense = 1 decides as
* the comparator must, -1 decides the wrong way, 0 never decides and 2 raises both outputs. A constant current
* draws a known supply energy, and a current pulse pulls inp below its source in every reset phase.
* hist is the input difference through a 100 ns low-pass. memory adds memory x hist to the input, so a large input
* carries into the next cycles. lag stretches both rise times by the factor 1 + lag x |hist| / 1 V, and early by 1 + early
* before 1.05 us. A stop of 1 shorts clk to vss from 1.5 us on, so the later clock edges are missing.
.subckt comparator inp inn clk outp outn vdd vss offset=0 rise_p=3n rise_n=6n sense=1 supply=10u kick=5u memory=0 lag=0 early=0 stop=0
bh hist_in vss v = v(inp) - v(inn)
rh hist_in hist 100k
ch hist vss 1p
bp target_p vss v = v(vdd) * u(v(clk) - v(vdd) / 2) * ((sense == 2) + (sense == 1) * u(v(inp) - v(inn) - offset + memory * v(hist)) + (sense == -1) * u(v(inn) - v(inp) + offset - memory * v(hist)))
bn target_n vss v = v(vdd) * u(v(clk) - v(vdd) / 2) * ((sense == 2) + (sense == 1) * u(v(inn) - v(inp) + offset - memory * v(hist)) + (sense == -1) * u(v(inp) - v(inn) - offset + memory * v(hist)))
rp target_p outp r = {rise_p / (1.005p * ln(2)) * (1 + lag * abs(v(hist)) + early * v(first)))}
cp outp vss 1p
rn target_n outn r = {rise_n / (1.005p * ln(2)) * (1 + lag * abs(v(hist)) + early * v(first)))}
cn outn vss 1p
isupply vdd vss dc {supply}
ikick inp vss pulse(0 {kick} 10n 1n 1n 10n 100n)
vfirst first vss pwl(0 1 1.05u 1 1.051u 0)
vstop stop vss pwl(0 0 1.5u 0 1.501u {stop})
sstop clk vss stop vss stopswitch
.model stopswitch sw vt=0.5 vh=0 ron=1 roff=1g
.ends comparator
