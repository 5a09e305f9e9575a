# No l in group input_n

[group.input_n]
device = "nfet_g5v0d10v5"
w = 9.0
count = 4
method = "hand calculation"
calculation = "4 units of 9 x 1 um a side, W L = 36 um^2 a device: sqrt(2) x 8.2 mV um / sqrt(36 um^2) = 1.93 mV, inside the 2.05 mV share of the 2.9 mV target (W L of at least 32 um^2)"

[group.input_p]
device = "pfet_g5v0d10v5"
w = 9.0
l = 2.0
count = 4
method = "hand calculation"
calculation = "4 units of 9 x 2 um a side, W L = 72 um^2 a device: sqrt(2) x 12 mV um / sqrt(72 um^2) = 2.00 mV, inside the 2.05 mV share of the 2.9 mV target (W L of at least 69 um^2)"

[group.tail_n]
device = "nfet_g5v0d10v5"
w = 0.42
l = 14.0
count = 1
method = "hand calculation"
calculation = "energy: 0.42 x 8 um carried 9.0 uA at V_GS 3.3 V and V_DS 1 V (tt, 27 C), so 14 um gives 0.7 to 6 uA from 0.8 to 2.4 V common mode; the preamplifier then draws 6.2 to 7.4 uA (tt), at most 7.4 uA x 3.3 V x 100 ns = 2.4 pJ of the 3.2 pJ target"

[group.tail_p]
device = "pfet_g5v0d10v5"
w = 0.42
l = 8.0
count = 1
method = "hand calculation"
calculation = "energy: 0.42 x 8 um carried 2.9 uA at V_SG 3.3 V and V_SD 1 V (tt, 27 C); the folded branch costs twice its tail, 2 x 3.2 uA at 0.8 V common mode, inside the same 2.4 pJ"

[group.fold_n]
device = "nfet_g5v0d10v5"
w = 2.0
l = 6.0
count = 1
method = "hand calculation"
calculation = "offset: W L = 12 um^2, 8.2 mV um / sqrt(12 um^2) = 2.37 mV a device; behind the g_m ratio 9.4 uS / 27.5 uS to the PMOS pair at 0.8 V (tt) the diode and mirror add sqrt(2) x 2.37 mV x 0.34 = 1.14 mV at the input"

[group.load_p]
device = "pfet_g5v0d10v5"
w = 2.5
l = 8.0
count = 1
method = "hand calculation"
calculation = "gain: W/L = 2.5/8 keeps g_m/I_D at 2.8 against 17 for the PMOS pair at 0.8 V (tt), gain 27.5 uS / 5.6 uS = 4.9; offset: 12 mV um / sqrt(20 um^2) = 2.68 mV a device, sqrt(2) x 2.68 mV / 4.9 = 0.78 mV at the input"

[group.equalize_p]
device = "pfet_g5v0d10v5"
w = 2.0
l = 0.5
count = 1
method = "hand calculation"
calculation = "on only while the preamplifier is off: R_on near 1 / (40 uA/V^2 x 4 x 1 V) = 6 kOhm on 32 fF outputs, 0.2 ns against the 48 ns after a decision; 2 um wide for four routing slots over the device"

[group.equalize_n]
device = "nfet_g5v0d10v5"
w = 2.0
l = 0.5
count = 1
method = "hand calculation"
calculation = "on only while the preamplifier is off: R_on near 1 / (120 uA/V^2 x 4 x 1.3 V) = 1.6 kOhm on 30 fF folding nodes, 0.05 ns; 2 um wide for four routing slots over the device"

[group.latch_tail]
device = "nfet_g5v0d10v5"
w = 2.0
l = 0.5
count = 1
method = "hand calculation"
calculation = "4 x 0.5 um drew 1.51 mA full on (tt, -40 C), so 2 x 0.5 um draws about 0.75 mA and pulls a 12 fF latch node down 1 V in 12 fF x 1 V / 0.75 mA = 16 ps"

[group.latch_in]
device = "nfet_g5v0d10v5"
w = 4.0
l = 1.0
count = 1
method = "hand calculation"
calculation = "offset behind the preamplifier: W L = 4 um^2, sqrt(2) x 8.2 mV um / 2 um = 5.8 mV, divided by the gain of 4.9 at 0.8 V (tt) = 1.18 mV at the input"

[group.latch_n]
device = "nfet_g5v0d10v5"
w = 2.0
l = 0.5
count = 1
method = "hand calculation"
calculation = "regeneration: g_m near 0.3 mS at 50 uA on 12 fF gives tau = 40 ps, and 1 mV grows to 1.65 V in ln(1650) x 40 ps = 0.3 ns, far inside the 12 ns target"

[group.latch_p]
device = "pfet_g5v0d10v5"
w = 2.0
l = 0.5
count = 1
method = "hand calculation"
calculation = "the same 2 x 0.5 um as the NMOS cross pair, so the PMOS half restores the high node within the same regeneration time"

[group.latch_reset]
device = "pfet_g5v0d10v5"
w = 1.0
l = 0.5
count = 1
method = "hand calculation"
calculation = "precharge: R_on near 1 / (40 uA/V^2 x 2 x 2.3 V) = 5.4 kOhm charges 12 fF in 5 tau = 0.33 ns of the 50 ns reset"

[group.out_n]
device = "nfet_g5v0d10v5"
w = 1.0
l = 0.5
count = 1
method = "hand calculation"
calculation = "1 x 0.5 um with the 2 x 0.5 um PMOS: about 3 fF of gate on each latch node, edges under 1 ns into 20 fF"

[group.out_p]
device = "pfet_g5v0d10v5"
w = 2.0
l = 0.5
count = 1
method = "hand calculation"
calculation = "2 x 0.5 um, twice the NMOS width for the lower PMOS mobility: about 3 fF of gate on each latch node, edges under 1 ns into 20 fF"

[group.clk_n]
device = "nfet_g5v0d10v5"
w = 1.0
l = 0.5
count = 1
method = "hand calculation"
calculation = "the first stage's gates are all that loads clk, about 3 fF; the second stage drives about 15 fF of tail and precharge gates in under 1 ns"

[group.clk_p]
device = "pfet_g5v0d10v5"
w = 2.0
l = 0.5
count = 1
method = "hand calculation"
calculation = "2 x 0.5 um, twice the NMOS width: about 3 fF on clk, and the second stage drives 15 fF of tail and precharge gates in under 1 ns"

[group.enable_n]
device = "nfet_g5v0d10v5"
w = 1.0
l = 0.5
count = 1
method = "hand calculation"
calculation = "the NOR's NMOS and the inverter's NMOS switch the tail and equalizer gates, about 40 fF on en; 1 x 0.5 um turns the preamplifier off within about 1 ns of a decision"

[group.enable_p]
device = "pfet_g5v0d10v5"
w = 2.0
l = 0.5
count = 1
method = "hand calculation"
calculation = "the inverter's PMOS, 2 x 0.5 um, twice the NMOS width; it pulls the PMOS tail gate high within about 1 ns of a decision"

[group.nor_p]
device = "pfet_g5v0d10v5"
w = 2.0
l = 0.5
count = 1
method = "hand calculation"
calculation = "the NOR's two PMOS stand in series, so 2 x 0.5 um each, and en rises within about 1 ns of reset"

[group.delay_p]
device = "pfet_g5v0d10v5"
w = 0.42
l = 6.0
count = 1
method = "hand calculation"
calculation = "delay: a 0.42 x 6 um PMOS charges about 13 fF of equalizer gate and wiring at near 5 uA (0.5 x 30 uA/V^2 x 0.07 x 2.2 V^2), so the gate passes 1 V about 3 ns into reset, after the latch has recharged its nodes"

[group.delay_n]
device = "nfet_g5v0d10v5"
w = 1.0
l = 0.5
count = 1
method = "hand calculation"
calculation = "1 x 0.5 um pulls the equalizer gate low within a fraction of a ns of a decision"


[group.hold_n]
device = "nfet_g5v0d10v5"
w = 2.0
l = 0.5
count = 1
method = "hand calculation"
calculation = "the detector's pull-down, gate on eqd, in series with the diode: 2 x 0.5 um pulls hold down within about 1 ns once eqd passes the diode's and its own threshold; 2 um wide for the routing slots over it, because at 1 um the NMOS latch band needs one more under slot"

[group.hold_p]
device = "pfet_g5v0d10v5"
w = 2.0
l = 0.5
count = 1
method = "hand calculation"
calculation = "sets hold at a decision: I_sat near 0.5 x 40 uA/V^2 x 4 x 2.3^2 = 420 uA charges hold (about 18 fF of wiring, extracted, and 2 um^2 of gates) within 0.3 ns; its gate is on en, so it is off in reset; 2 um wide for the routing slots over it, because at 1 um the PMOS latch band needs one more under slot"

[group.holdb_n]
device = "nfet_g5v0d10v5"
w = 2.0
l = 0.5
count = 1
method = "hand calculation"
calculation = "pulls holdb and the output equalizer's gate low at a decision; its gate is on enb, so it is off in reset while holdb rises, and 2 um wide for the routing slots over it"

[group.holdb_p]
device = "pfet_g5v0d10v5"
w = 1.0
l = 0.5
count = 1
method = "hand calculation"
calculation = "raises holdb as hold falls: I_sat near 0.5 x 40 uA/V^2 x 2 x 2.3^2 = 210 uA charges holdb (about 7 fF of wiring, extracted, and the output equalizer's 1 um^2 gate) in about 0.2 ns"

[group.hold_diode]
device = "nfet_g5v0d10v5"
w = 2.0
l = 3.0
count = 1
method = "hand calculation"
calculation = "a diode under the detector's pull-down, its source on enb so that the pair conducts only in reset: the threshold on eqd becomes two NMOS thresholds plus the diode's overdrive, so the same ramp holds longer; at ff, -40 C, 3.6 V and 0.8 V the hold ended 6.88, 7.44 and 7.97 ns into reset with a 2 um wide diode 1, 2 and 3 um long (extracted netlist, nominal wiring)"
