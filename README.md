# anofit

anofit sizes analog blocks on the sky130 process and carries each one from its specification to a signed-off layout. Every size it writes carries a record of the method that chose it.

The first block is the comparator of the 3.3 V SAR converters. For now its sizes come from a hand calculation, and anofit writes the schematic netlist and the layout from them. The offset, dynamic and noise benches measure the extracted layout through signoff, on anofit's reduction of Magic's netlist. The refinement is not built yet.

## The comparator

The comparator is a clock-gated complementary preamplifier followed by a StrongARM latch and output inverters. Every device is an nfet_g5v0d10v5 or a pfet_g5v0d10v5. The supply is 3.3 V and the clock runs at 10 MHz.

| Port | Direction | Function |
|---|---|---|
| inp, inn | input | differential input, common mode 0.8 V to 2.4 V |
| clk | input | rail-to-rail clock, high evaluates and low resets |
| outp, outn | output | outp rises when inp is above inn at the clock edge. Both are low in reset. Each output drives at most 5 fF. |
| vdd | supply | 3.3 V. The rows hold at 3.3 V. At 3.0 V the comparator fails at a 2.4 V common mode at sf and -40 C: the NMOS pair's tail runs out of headroom while the PMOS pair is off, so the preamplifier has no gain left and the comparator stops deciding. At 3.6 V, ff and -40 C every cycle decides with the input settling at the window's end, at 4.95 to 5.14 pJ a comparison (doc/probes/window.sh). |
| vss | ground | 0 V |

The specification is signoff/comparator.limits.toml. It is a locked copy and must never be edited.

### Circuit

The preamplifier has an NMOS pair and a PMOS pair in parallel, so that one of them has headroom at every common mode from 0.8 V to 2.4 V. The NMOS pair draws its current from diode-connected PMOS loads on the outputs ap and an. The PMOS pair's current is folded onto the same outputs by NMOS diodes and mirrors (nodes fp and fn). Each pair's tail is a long limiter with its gate on a supply, which sets the current as the common mode moves, in series with a short switch next to the pair. The enable nets then charge only the small gates of the switches.

The preamplifier is on during reset and until the latch decides. A NOR of outp and outn (en) opens both tail switches once an output rises. At the same time the hold closes two equalizing switches, one across ap and an and one across fp and fn, and keeps them closed into the next reset until the input has settled. The input step of a SAR converter couples through the input pairs onto these nodes, and with the switches closed across it the step leaves no differential behind. The hold is timed by eqd, which falls at a decision and rises in reset through a weak 0.42 x 6 um pull-up. A detector, a pull-down on eqd over a diode whose source is on enb, clears hold once eqd passes two NMOS thresholds and the diode's overdrive, and holdb, its complement for the PMOS switch, follows. Each pull-up of the hold logic is off while its pull-down works, so no current flows through it while eqd ramps. At 0.8 V on the reduced extraction of today's layout, with its nominal wiring, the hold ends 7.72 ns after clk falls at ff, -40 C and 3.6 V, the fastest point, 8.69 ns at ff_cold, 11.64 ns at tt and 15.46 ns at ss_hot (doc/probes/hold_end.py). At the fastest point an input that settles at the window's end needs the hold to last more than 1.16 ns beyond it, and today's lasts about 1.8 ns beyond it (doc/probes/window.sh, case SR9 in doc/design_review.rst). The preamplifier's outputs start to grow only when the hold ends: at ss_hot and 0.8 V its gain is 4.6 and its pole lies at 4.9 MHz, a time constant of 32 ns, against 24 ns at tt (doc/probes/preamp_pole.py), so at the clock edge its outputs have not settled and the latch's own offset counts for more there. The latch's input pair is 5 um wide for that reason. The PMOS tail switch closes at once. The NMOS tail switch follows eqd, because a switch that closed at once onto the limiter's discharged node would kick tn, and through the pair both inputs. The StrongARM latch takes ap and an on its input pair, and its two nodes lp and ln drive the output inverters. clk drives only the first inverter of a two-stage clock buffer.

The input window follows from the hold. The input may change from the falling clock edge on, and it must have settled 6 ns into reset. An input that changes later than that is not cleared before the next decision.

| Group | Devices |
|---|---|
| input_n, input_p | the input pairs, each side repeated as four units |
| tail_n, tail_p | the pairs' tail limiters |
| fold_n, load_p | folding diodes and mirrors, diode loads |
| equalize_p, equalize_n | the switches across ap and an, and across fp and fn |
| latch_tail, latch_in, latch_n, latch_p, latch_reset | the StrongARM latch |
| out_n, out_p, clk_n, clk_p, enable_n, enable_p, nor_p | output inverters, clock buffer, tail enable logic and the tail switches |
| delay_n, delay_p | the hold ramp eqd: its pull-down at a decision and its weak pull-up |
| hold_n, hold_diode, hold_p | the hold detector's pull-down, its diode, and the pull-up that sets hold at a decision |
| holdb_n, holdb_p | holdb, the complement of hold for the switch across ap and an |

The comparator does not yet meet its decision_time row everywhere. It decides every cycle within 1.50 to 2.46 ns at 24 of the 25 points, and at ss_hot and 0.8 V one 1 mV cycle after a large input still decides for the previous input (signoff run of 2026-12-27 on today's layout). The hold clears the part of the memory that follows the input's sign. What is left follows its size: after a large input of either sign the PMOS pair's tail node recovers slowly through its limiter and holds the preamplifier's common mode away from where it was after a small one. At ss_hot and 0.8 V the trip point after 1 V of either sign lies 1.43 to 1.45 mV from where it lies after 0 V (doc/probes/memory_table.sh on today's extraction), so a 1 mV cycle of the other sign goes wrong. The same cycles fail when the input changes 1 ns into reset or during the evaluation before it. The recovery cycles miss at 5 points (`make check-recovery`). The measurements, the cause and the three layouts drawn are in doc/design_review.rst (case SR2).

The noise row is met at all 15 points, with noise_mv from 0.092 to 0.359 mV (signoff run of 2026-12-27 on today's layout; doc/design_review.rst, note DR4, gives the figures of the layout of commit ec1376e). The bench's sources carry the 1/f part of .noise's spectrum as 1/f noise, from 1 / 6.1 us up. The latch's share in noise_mv comes from an equation that reads twice the simulated share at tt and 1.6 V (`make check-noise-latch`, a listed miss), so noise_mv errs high; the bench's fitted sigma agrees with an erf fit of 1,800 cycles (`make check-noise-erf`). The scatter over 20 runs in reports/noise-scatter.md is of the bench before its 1/f terms.

The netlist is written by `anofit netlist comparator` from the topology in anofit/comparator.py and the sizes in designs/comparator/sizes.toml.

### Layout

`anofit layout comparator` writes a Magic script, build/layout/comparator.tcl, and Magic draws every transistor with the kit's own device generator. The layout code has two layers. anofit/layout/geometry.py, cells.py, primitives.py, routing.py and magic.py know no block: device cells from the generator (each named by its sizes, such as nfet_g5v0d10v5_w2_l0p5_nf1_top), rows on tap rails, tap rings, the common-centroid pair block with its dummies, metal2 tracks over and under the devices, gate channels, metal3 columns, supplies, ports and the Magic run. anofit/layout/comparator.py is the comparator's floorplan: it names the bands, the rows, the pair blocks and the mirrored nets, and calls the generic layer. A later block adds a floorplan of its own.

The pair band sits in the middle of the floorplan. The PMOS input pair is at the left in an n-tap ring on vdd inside its n-well, and the NMOS pair at the right in a p-tap ring on vss. Each pair has two rows of unit devices, ABBA in the lower row and BAAB in the upper one, with a dummy at both ends of every row tied to its ring. The gates of both rows face a shared channel that carries inp and inn across both pairs. A pair block is at least 15.2 um wide, so that the columns that join its rows and leave it always fit.

Above the pair band are the NMOS and PMOS rows of the latch, centred on the NMOS pair and drawn as mirror images about its centre line, with the output inverters at their ends. The long devices (the two tail limiters, their switches and the slow pull-up of eqd) stand in rows of their own on rails of their own at the left end of these bands, and the clock buffer and the enable logic sit between them and the latch, on positions shared by both rows, with the hold's pull-up at a decision first among them. The hold detector's pull-down stands between those positions and the NMOS latch, and its diode, holdb's pull-down and holdb's pull-up stand after the latch groups, where the bands have room. The block is 2,496.7 um^2 by signoff, 0.13 % under the area row, and each um added to the PMOS long row widens it by 1 um. The bottom band holds the folding diodes, mirrors and their equalizer centred under the PMOS pair, and the diode loads centred under the NMOS pair. Each row stands on a tap rail, and each rail or ring reaches a vss or vdd column at the left or right edge. Sources and drains connect to metal2 tracks over the devices, gates to metal2 tracks in a channel above the row, and metal3 columns join the rows.

Rows and channels are sized from what they hold. A row is as long as its devices, with 0.45 um between neighbours and 1.1 um next to a diffusion narrower than 0.47 um, whose thick-oxide marker the kit grows beyond the diffusion. A gate channel gets as many slots as its nets take. A source or drain net that finds no slot over its devices, because a device is too narrow, takes a slot under the devices, between the rail and the diffusion, reached by its strips extended down in metal1. The placement adds under slots and channel slots pass by pass, and stops with the net that did not fit after 16 passes.

Inside each ring the routing is mirror-symmetric about the pair's centre line: the gate stubs, the tail and drain tracks, and the columns that join the two rows each have a mirror image on the same net. The input tracks run straight across both pairs. The two nets of each mirrored pair (ap and an, fp and fn, lp and ln, xp and xn, outp and outn) leave the pair or the latch through columns placed as mirror images of each other, while the tails tn and tp leave through one column each. In the gate channels over the mirrored groups, the nets of each mirrored pair nest around a net that serves the whole group (the clock over the latch), so that each runs beside the mirror image of its partner's neighbour, and without such a net an empty slot parts the innermost pair. Every gate stub of a nest rises to the nest's top track, so each net's stubs cross under the mirror images of the tracks that its partner's stubs cross under. A track whose mirror partner would run beside it, in the next slot over the devices or under them, takes another free slot where there is one, and over each row of a pair block the two drain tracks stand up to four slots apart: a coupling between the two nets of a pair counts twice for a differential signal. Ports are labelled on metal in the top cell: clk, outp, outn and vdd on metal3 at the top edge, vss on metal3 at the bottom left, and inp and inn on metal2 at the left edge.

designs/comparator/bounds.toml gives the range of every size that the refinement may choose, with the reason for each end. It holds the sizes of sizes.toml and of the seed. The layout command, the seed's placement and the refinement stop with the group's name when a size lies outside its range. `.venv/bin/python doc/probes/bounds.py WORKERS` draws 112 cases (each size of each group alone at either end, every group at once at either end, today's sizes and the seed's) and runs signoff's drc, lvs and pex on each; reports/layout-bounds.md is its table.

Signoff judges the layout. The Magic DRC count that anofit prints is only a quick look.

### Extraction

signoff extracts the layout with Magic, wiring resistance and capacitance included, into build/extracted/comparator.spice (`make extract`). Each supply net comes out as a dense mesh. On the layout of commit ec1376e vdd holds 868 resistors between 101 nodes and vss 1,472 between 95, from 0.1 Ohm to 1e11 Ohm, so the supplies hold 2,340 of the netlist's 2,721 resistors. Magic also numbers the pieces of a net differently from one build to the next: three builds of that layout in one checkout gave three digests, with the same devices in the same order and the same values.

`anofit reduce comparator` (`make reduce`, part of `make views`) writes build/reduced/comparator.spice from Magic's netlist, and signoff simulates the reduced netlist. The [[cell]] entry of signoff/comparator.toml names it as `extracted`, and signoff's own checks hold it to the schematic and to Magic's capacitance. `make extract` runs signoff extract with that entry set empty (`-D extracted=`), so that it writes Magic's own netlist for the reduction to read.

1. Names. Every net keeps the name that signoff's extraction gives its main node (the ports, and inner nets such as ap and an that the benches probe). Its other pieces are named NET__0, NET__1 and so on by colour refinement. A piece starts from its device pins and its capacitors, then takes in its neighbours' names with the values of the resistors and capacitors to them, until the classes no longer split. Pieces that refinement cannot tell apart are tried in turn, and the naming that gives the smallest netlist text is taken. The devices keep Magic's names and order, because the order sets which mismatch draw each device gets. Resistors and capacitors are written in the order of their end nodes and numbered in that order.
2. Reduction. The resistors of vdd and of vss are tried largest first, and those of equal value in the order of their end nodes. A resistor is removed only when, without it, the effective resistance between every two nodes of its net stays within 1 % of the value in Magic's netlist, computed from the net's conductance matrix. Otherwise it stays, and the next one is tried. The bound holds against Magic's values, not against the previous step's, so removals cannot add up past it. Every device and capacitor stays.

The header gives the digest of Magic's netlist after the naming, the resistors removed from each supply net and the largest change of an effective resistance. Two builds of one layout therefore give one file, byte for byte, whatever numbering Magic chose. A garbled value, a missing file, a netlist without vdd or vss, a resistor between two nets, or a device pin on a piece that no resistor joins to its net stops the command with an error.

On today's layout the reduction removes 402 of vdd's 856 resistors and 954 of vss's 1,661, with a largest change of 0.992 % and 1.000 %. tests/test_reduce.py holds the bound and the naming on small meshes in tests/cases (a resistor that moves an effective resistance by 0.999 % is removed and one that moves it by 1.001 % stays; two mirrored taps of which either may go but not both; twelve pieces that refinement cannot tell apart; permuted and reordered copies of each, and of Magic's netlist of today's layout, give one file). It also runs the benches on both netlists at one point: the offset search at tt, 0.8 V and sample 1 must agree within 0.01 mV, the dynamic bench's search and first ten cycles at ss_hot and 0.8 V within 1 % on t_dec_ns and 0.5 % on energy_pj, and the noise bench's static case at tt and 1.6 V within 1 % on its gain and density.

## Benches

Each bench is a plain ngspice deck in designs/comparator/benches. It instantiates the comparator by name, feeds it from the parameters vdd and vcm, and prints its figures as "name = number". signoff runs the decks on the reduced extraction (see [Extraction](#extraction)) at every corner and common mode of the specification, drops their .lib and .include lines and supplies its own models, temperature and mismatch seed. anofit runs the same decks with a header of its own (anofit/runner.py). In both benches the clock comes from a fixed inverter of kit devices (W/L 1/0.5 and 2/0.5 um) on its own supply, so the bench sees a real clock edge.

| Bench | Figure | Row |
|---|---|---|
| offset | offset_mv | offset_sigma, offset_3sigma |
| dynamic | t_dec_ns | decision_time |
| dynamic | energy_pj | energy |
| dynamic | kickback_mv | kickback (stretch) |
| dynamic | failed_recovery | none, held at zero by `make check-recovery` |
| dynamic | offset_mv | none, read by `make check-offset-corners` |
| dynamic | t_dec_p_ns, t_dec_n_ns, t_dec_alternating_ns, failed_cycles | none, printed for diagnosis |
| noise | noise_mv | noise |
| noise | noise_fit_mv, noise_se_mv, noise_latch_mv, noise_pred_mv, noise_flicker_pct and the static case's figures | none, printed for diagnosis |

offset_mv is the differential input (inp minus inn) at which the decision changes, so a positive offset means that inp must exceed inn by that much for outp to rise. A binary search runs 13 steps between -100 and +100 mV, which resolves 24 uV. Each step starts a transient from the operating point with the input applied, the clock rising at 5 and 105 ns, and reads outp at the end of the second evaluation phase, at 155 ns. The first decision, made from the settled operating point, is not used: on the extracted netlist it differed from the second by up to 1.8 mV (ss_hot, 0.8 V). The dynamic bench searches its trip point the same way, with its clock moved to 5 ns for the search only. An end of the range that the search never left means that the decision did not change inside the range, and the bench prints that end (100 or -100 mV), which fails both offset rows.

The dynamic bench drives each input from its own source through 1 kOhm and searches the trip point in the same way. It then runs 30 clock cycles, with the input of each cycle changed 5 ns after the previous evaluation ends and settled 1 ns later, at the end of the input window. The first 10 alternate between the trip point plus 1 mV and minus 1 mV, and the first 2 of them are warm-up. The next 16 follow each large input of each sign (1 V, 0.25 V, 60 mV and 15 mV from the trip point) with the trip point plus or minus 1 mV of the other sign, the sequence of a SAR conversion after a large residue. The last 4 are the recovery cycles, 1 V of each sign followed by the trip point plus or minus 0.25 mV of the other sign, a quarter of the timed overdrive. All 28 cycles after the warm-up are judged. The cycles at 1 mV are timed, and a large input is only judged for its decision. The recovery cycles are judged the same way but not timed, and count only in failed_recovery.

| Figure | Definition |
|---|---|
| t_dec_ns | the worse of t_dec_p_ns and t_dec_n_ns |
| t_dec_p_ns, t_dec_n_ns | the longest time, over the cycles that ask for outp (or outn), from clk rising through vdd/2 to that output rising through vdd/2. A cycle counts as 50 ns when the asked output does not rise before clk falls, when the other output passes vdd/2, when either output was not low at the clock edge, or when the cycle's clock edges are missing. |
| t_dec_after_large_ns | the same over the 16 cycles from the first large input on |
| t_dec_alternating_ns | the same over the 8 alternating cycles after warm-up |
| failed_cycles | the number of cycles up to cycle 26 that counted as 50 ns |
| failed_after_large | the number of those from the first large input on |
| failed_recovery | the number of the 4 recovery cycles, the 1 V inputs among them, that would count as 50 ns |
| missing_cycles | the number of cycles, the recovery cycles too, whose clock edges are missing |
| energy_pj | the energy drawn from vdd and from the clock inverter's supply over the 8 alternating cycles after warm-up, divided by 8 |
| kickback_mv | the largest deviation of inp or inn from its source over the same 8 cycles |

Each output drives 5 fF in the bench, the load that the port table allows. With it energy_pj reads 3.45 to 3.98 pJ, at most 3.983 pJ at ff_cold and 1.6 V against the 4 pJ row, and the decided 1 mV cycles take 1.50 to 2.46 ns, at most 2.46 ns at ss_hot and 2.4 V (signoff run of 2026-12-27 on today's layout). Every fF more on an output costs about 11 fJ a comparison, since the output that rises charges it to 3.3 V once. When the search does not bracket a trip point, the cycles run about 0 V. Every run takes its tolerance and largest time steps from the convergence study (see [Tolerance and time steps](#tolerance-and-time-steps)). To run a bench alone, on the netlist that its .include line names (the committed schematic netlist), call ngspice from the bench's folder with PDK_ROOT and SPICE_USERINIT_DIR exported. Every committed deck names the kit's model library as `$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`, which ngspice expands from the environment, and `anofit kit` prints the root that anofit would use, and `anofit spinit`, run from the repository root, the folder of the kit's start-up file (see [The process kit](#the-process-kit)):

```
cd designs/comparator/benches
PDK_ROOT=$(../../../.venv/bin/anofit kit) SPICE_USERINIT_DIR=$(cd ../../.. && .venv/bin/anofit spinit) ngspice -b dynamic.sp
```

To run a bench through signoff at one corner, use `signoff sim signoff/comparator.toml dynamic --corner ff_cold` (add `--schematic` for the schematic netlist).

### Tolerance and time steps

Each deck sets its own transient tolerance and largest time steps at the top of its control block, in the lines `option reltol=...` and `let NAME = ...` (`.param max_step=` in designs/comparator/checks/noise_cycles.sp), and the static noise check takes its step and tolerance from anofit/checks.py. signoff's [spice] options in signoff/comparator.toml and anofit's runner header give reltol=1e-4 and KLU to every run, and a deck's own line overrides the tolerance. The accuracy comes from the tolerance, not from a small step: without a largest step ngspice takes the print step, so every transient names one.

| Deck or check | reltol | Largest steps |
|---|---|---|
| offset bench (designs/comparator/benches/offset.sp) | 1e-5 | search 5 ns |
| dynamic bench | 1e-5 | search 1 ns, cycles 1 ns |
| noise bench | 1e-5 | search 2 ns, cycles 2 ns |
| slow-ramp check (designs/comparator/checks/ramp.sp) | 1e-5 | ramp 5 ns |
| static noise check | 1e-4 | 2 ns |
| erf check (designs/comparator/checks/noise_cycles.sp) | 1e-5 | 2 ns |
| latch check (the same deck) | 1e-5 | 2 ns |

These settings come from the convergence study, `make convergence` (`anofit convergence comparator --out reports/convergence.md --reuse`), which runs outside CI. It runs each bench and each check that simulates on the netlist that it takes in CI (the reduced extraction for the benches and the slow ramp, the schematic netlist for the noise checks), at tt and ss_hot, 0.8 V and mismatch sample 1, at candidate settings and at a reference of reltol 1e-5 with 0.025 ns steps (0.02 ns for the dynamic bench's cycles). The cheapest candidate that agrees with the reference on every figure at both corners is taken. reports/convergence.md holds every run's figures, its CPU seconds and the verdict. Its cases ran on Magic's extraction of an earlier layout. The offset, dynamic and slow-ramp cases ran again on the reduced extraction of today's layout (`anofit convergence comparator --cases offset,dynamic,ramp --out reports/convergence-reduced.md`, on the layout of 2026-12-27, reduced netlist sha256 b855971687359863). There reltol 1e-4 moved the offset search's trip point at ss_hot by one or two 24 uV steps at every largest step from 1 to 5 ns and the slow ramp's by 20 to 40 uV, so both run at 1e-5. The dynamic bench's own search moved by one step at tt with a 2 ns step, so it takes 1 ns, as its cycles do. For the offset search 2 ns and 5 ns both agreed with the reference at both corners, and the study took 5 ns for costing 2 % less (24.7 against 25.3 CPU-s at tt), so the offset bench now takes 5 ns where it took 2 ns before. The noise bench keeps the first study's setting, which was not run again.

| Figure | Agrees when |
|---|---|
| trip point (offset_mv, noise_trip_mv, the ramp's trip_mv) | within 10 uV |
| t_dec_alternating_ns | within 1 % or 20 ps |
| energy_pj | within 0.5 % |
| kickback_mv | within 2 % |
| failed_cycles, the ramp's flips, the ones at each noise level | within one cycle |
| static_rms_mv of the static noise check | within 1 % |

trnoise does not repeat, so the noise cases replace each trnoise current with a pwl record of Gaussian samples at the trnoise step and white amplitude that the bench's static case gives (its 1/f part left out), drawn by numpy from a fixed seed, and every setting sees the same record. The latch check's noise is seeded already. The study's first runs (the trip point, the noise sizing and the levels) run at reltol 1e-4 with the reference's steps, and each setting then runs side by side, one process and one thread a run. `--reuse` takes a run's figures from its folder under build/runs/convergence when the same deck on the same netlist ran there, so an added candidate costs only its own runs. `--cases` runs some of the cases into another report.

In the test stage, `test_offset_search_step_against_reference` and `test_dynamic_cycles_step_against_reference` (tests/test_benches.py) run one short case on the reduced extraction at tt and 1.6 V, where the study did not run: the offset bench's search, then one step of the search at each end of its last 24 uV interval at the reference, which must decide as the bench did; and the dynamic bench's first ten cycles at its setting and at the reference, whose t_dec_alternating_ns, energy_pj and kickback_mv must agree as above. `test_decks_take_the_studied_settings` (tests/test_convergence.py) holds every deck and check to the settings that reports/convergence-reduced.md took for its cases and reports/convergence.md for the others.

### Noise bench

The noise bench (designs/comparator/benches/noise.sp) measures the input-referred noise in three steps, and its post script `anofit noise-fit comparator` (anofit/noise.py) does the fit and the sum. signoff runs the post script after each run of the deck, in the project's root, with the run folder in SIGNOFF_DIR and the corner in SIGNOFF_CORNER; it takes the gm/ID tables of that corner from build/tables and the sizes from designs/comparator/sizes.toml.

1. Static case. The clock is held low at the operating point, so the preamplifier is on and the latch is in reset, a true DC point. .noise (under ngspice's sparse solver: ngspice 45 runs no noise analysis under KLU) gives the output noise on the latch's inputs ap and an, and an .ac run the differential gain to them. The noise band runs from 1 / 6.1 us = 164 kHz, the inverse of one input level's run of 61 cycles, up to B, where that gain falls to 1. ngspice draws no 1/f noise slower than its run, and a conversion of 12 cycles lasts 1.2 us, so slower noise acts on it as offset and is left to the offset rows. The input-referred spectrum at 1 and 10 kHz, less its white floor (the least input-referred density in the band), gives the 1/f part K / f^alpha: alpha is the decade's ratio in log10, and noise_flicker_nv is its density at 1 kHz. noise_pred_mv is the root of .noise's output power over the band over the gain at 1 kHz. The trnoise step is NT = 1 / (2 B), and each input gets an independent trnoise current across its noiseless 1 kOhm source resistor with two parts. The white part, e / sqrt(2) / sqrt(2 NT) / 1 kOhm, carries the band's output power less the 1/f part's through the gain. The 1/f part takes exponent alpha and NAMP = sqrt(K / 2 (2 pi NT)^alpha / (2 NT)) / 1 kOhm, because ngspice draws it by Kasdin's method (N. J. Kasdin, "Discrete simulation of colored noise and stochastic processes and 1/f^alpha power law noise generation", Proceedings of the IEEE, 1995), whose density at low frequency is 2 NAMP^2 NT / (2 pi f NT)^alpha (anofit.noise.flicker_namp). The post script prints the 1/f share of .noise's output power from 1 kHz to 10 GHz (noise_flicker_pct) as a figure. Fully-on thick-oxide NMOS switches give .noise contributions that are not a number in this kit; ngspice leaves them out of the total, and the post script names them (noise_excluded counts them).
2. Cycles. The trip point comes from the offset bench's 13-step search with the noise silent. Then five transients of 61 clock cycles at 10 MHz, at the trip point and at plus and minus one and two noise_pred_mv from it, count the ones (outp above and outn below vdd/2, 1 ns before the evaluation ends) of the last 60 cycles; a cycle in which neither output decided is counted apart (noise_undecided). statsmodels fits a probit to the counts by maximum likelihood (binomial GLM with the probit link); noise_fit_mv is its sigma and noise_se_mv the sigma's standard error. Fewer than two inputs with mixed counts, a fit that does not converge, or ones that fall as the input rises print noise_fit_mv = noise_mv = 9.99, a failing figure.
3. Latch share. The trnoise sources carry what .noise sees with the latch in reset, so the latch's own noise is not in them. noise_latch_mv is the seed's latch-noise equation (LATCH_NOISE in anofit/equations.py): the latch input pair integrates its channel noise and the signal until the integration's charge Q has left the latch's nodes, so the variance at the latch's input is 4 k T gamma / (g_m/I_D Q), divided by the static case's gain squared. Q = C_X V_THN + (C_X + C_L) V_THP is the charge of the seed's integration stage (B. Razavi, "The StrongARM Latch", the section on the latch's operation): xp falls by an NMOS threshold before the cross-coupled NMOS conducts, and then xp and lp together by a PMOS threshold. C_X and C_L are the gates and gate overlaps on xp and lp, without the junctions and wiring that the post script does not place. g_m/I_D is the latch input's at the preamplifier's output common mode with its source at ground, and the thresholds come from the corner's tables. Both simplifications make the share larger. noise_mv is the root sum of squares of noise_fit_mv and noise_latch_mv, and the noise row judges it.

One run on the extracted netlist simulates about 31 us; its cost is in doc/design_review.rst (note DR8). trnoise does not repeat under a fixed seed in this ngspice, so two runs give different counts.

`make check-noise-static` (`anofit check noise-static comparator`) checks the trnoise sizing on the schematic netlist at tt and 1.6 V. It runs the bench's own static case, cut at the line where the bench's transients start (checks.noise_static_deck), holds clk low, turns the trnoise sources on with the bench's sizing and simulates 21 us. The spread of v(ap) - v(an) about its mean from 1 us on is set against .noise's output over the band from 1/(20 us) to B, and must lie within 10 %. While the row checks:noise_static stands in signoff/pending, a failure is printed as a listed miss; a pass with the row listed is an error.

`make check-noise-erf` (`anofit check noise-erf comparator`) compares the bench's noise_fit_mv with a fit of another kind, on the schematic netlist at tt and 1.6 V. It first runs the bench's static case and trip search alone (the bench cut at its counts, checks.noise_head_deck). Then, side by side, one ngspice process a level and one thread each, the whole bench runs as signoff would run it, and designs/comparator/checks/noise_cycles.sp counts 200 cycles at each of 9 inputs, the trip point plus -2 to +2 noise_pred_mv in steps of 0.5. Each input takes, in place of the bench's trnoise sources, a seeded record of the same current and step (Gaussian samples from numpy, linear between them, as trnoise draws them), so the 9 runs repeat. The records carry the white part only, while the bench's own run carries its 1/f part too, 4.7 % of .noise's output power at this point. With trnoise, two of the three .ci/run of commits 1c10295 and 7bbabae lost one of the 9 runs to a time step too small at a clock edge, a stop that cannot be made again. The bench's figures come from the post script's own function (noise.bench_figures). scipy's curve_fit fits an erf curve to the fraction of ones against the input by least squares, every level weighing the same, where the bench's probit weighs each count by its likelihood. The ratio noise_fit_mv / erf sigma must lie within 0.6 to 1.6, a width that both figures' scatter needs and that still catches a factor of 2. It prints both sigmas, the ratio, noise_pred_mv, the counts and the time that each part took.

`make check-noise-flicker` (`anofit check noise-flicker comparator`) checks the 1/f part of the bench's sources. It takes the point of the largest noise_flicker_pct in the finished signoff run, runs the bench's static case there on the schematic netlist, and then one source alone with its NAMP, exponent and step, 800 runs of one input level's 6.1 us in 8 ngspice processes side by side. The level of ngspice's draws differs from process to process (0.89 to 1.06 of the sized density in the runs so far), so the check prints each process's level too. The periodogram of its samples, averaged over the runs and over each octave from the band's lower edge to B, must lie within 10 % of the density K / 2 / f^alpha that sized it in every octave. It prints each octave's ratio. ngspice's noise does not repeat under a fixed seed, so the count of runs keeps the lowest octave's scatter near 3.5 %.

`make check-noise-latch` (`anofit check noise-latch comparator`) checks the bench's latch share, noise_latch_mv, by a second method at tt and 1.6 V on the schematic netlist. The same static case and trip search run with a probe beside the circuit: one latch input device alone, its gate at the static case's latch gate voltage, source at ground and drain at vdd through a noiseless 1 kOhm, whose input-referred density at 1 GHz (above its 1/f corner, about 17 MHz at this bias) .noise gives. checks.latch_netlist puts a noiseless 1 kOhm in series with each gate of the latch input pair and a noise current across it, so that each gate sees that density up to 10 GHz: Gaussian samples every 0.05 ns, drawn by numpy from the check's seed, linear between samples as trnoise's are, in a window from 1 ns before to 6 ns after each rising clock edge and zero in reset, when the latch carries no current. A trnoise source there forced 0.05 ns steps through the whole run (8 minutes for 120 cycles), and a trnoise voltage source in series with the gate stopped at the first clock edge. The inputs' own noise is silent. noise_cycles.sp then counts 80 cycles at each of 9 inputs, the trip point plus 0, +-0.25, +-0.5, +-1 and +-2 of the equation's share, so that a sigma from a tenth of the equation's to three times it meets two mixed levels, and the bench's probit gives the sigma at the block's input: the preamplifier's real gain in the cycles refers it back. It must agree with the equation within a factor of 1.6 either way. What each method leaves out: the equation leaves out the cross-coupled pair's, the latch tail's and the reset devices' noise, the noise of the regeneration phase, the rise of the pair's source, and the junction and wiring capacitance of xp and lp; the simulated method leaves out the same devices' noise, and holds the pair's density at one operating point through the whole integration, while the pair's g_m changes as its drains discharge.

Both checks print a failure as a listed miss while their rows (checks:noise_erf, checks:noise_latch) stand in signoff/pending, and stop on a pass with the row listed.

### Scatter of the noise figure

`anofit noise-scatter comparator --runs 20 --jobs 6 --out reports/noise-scatter.md` runs the noise bench 20 times through `signoff sim signoff/comparator.toml noise --corner tt --at vcm=1.6` on the reduced extraction, 6 at a time, each in its own copy of the project under build/noise_scatter/ (signoff sim empties its own folder, so two runs cannot share one). It writes every run's figures, the mean and standard deviation of noise_mv, and its margins to the 0.6 mV limit and to the 0.42 mV design target. trnoise does not repeat under a fixed seed in this ngspice, so the runs differ in their noise only. The study runs outside CI; it needs `make views` first.

### Offset Monte Carlo

`anofit montecarlo comparator --samples N --seed S` runs the offset bench N times at each common mode of the offset rows, at the typical corner, with the mismatch samples drawn by seeds S to S+N-1. Every sample is an ngspice process of its own, so it parses the models anew. The command writes the mean, the sigma and the 3-sigma bounds per common mode, against the 2.9 mV design target, into build/reports/montecarlo.md. It samples the schematic netlist unless you give `--netlist`. `make montecarlo-report` writes the committed reports/montecarlo.md from 60 samples of the reduced extraction that signoff simulates. With `--signoff build/signoff/comparator` the report also sets anofit's samples of seeds 1 to 30 at tt and 0.8 V beside signoff's samples 1 to 30 of the same point, read from the run logs of a finished signoff run, and the command fails when one differs by more than the search's step of 24.4 uV. anofit's runs read the kit's start-up file and signoff's runs a start-up file of signoff's own, with the same ngbehavior=hsa and ng_nomodcheck, and both give each device its mismatch draw in the order of the netlist, so a seed names the same sample in both only on that netlist. On the schematic netlist, whose devices and order differ, the samples are another draw of the same spread.

### Recovery and offset at every corner

Two checks read a finished signoff run in build/signoff/comparator and simulate nothing, and a third samples one point that signoff does not. `make check-recovery` (`anofit check recovery comparator`) reads failed_recovery from the dynamic bench's log at every corner and at every common mode of the dynamic rows, 25 points, and holds it at zero. The 0.25 mV of the recovery cycles is the plan's budget for what a 1 V input may leave at the next edge, so a memory that the 1 mV cycles still pass is caught.

signoff draws the offset rows' mismatch samples at tt only, while the rows hold at every corner. `make check-offset-sampled` (`anofit check offset-sampled comparator`) samples the offset bench itself where the spread grows most: at each point of designs/comparator/checks/offset_sampled.toml (today ss_hot at 0.8 V, where the preamplifier is slowest) it runs `signoff sim signoff/comparator.toml offset --corner CORNER --samples 30 --at vcm=VCM`, on the reduced extraction with signoff's seeds 1 to 30 (the offset_sigma row's count), reads every sample's offset_mv from the run logs, and holds the sigma within the offset_sigma row's 4 mV and the mean plus and minus 3 sigma within the offset_3sigma row's +-12 mV. Its mean and sigma must agree within 0.1 % of sigma with those that signoff sim writes for the same point in its spec/values.csv, and a sample at +-100 mV (the bench's no-bracket marker) fails its point. It removes build/checks/offset_sampled.csv when it starts and writes it again when every run has been read, with each point's mean and sigma, or no_bracket in both columns where a sample found no trip point; `make check-offset-corners` takes the figures of that file at its points and fails a point marked no_bracket. In the .ci/run of commit efcd5ca on 8 cores the stage took 79 s and 570 CPU-s.

`make check-offset-corners` (`anofit check offset-corners comparator --sampled build/checks/offset_sampled.csv`) covers the other points with an estimate: it takes tt's sampled mean and sigma at each offset common mode from spec/values.csv (the sigma from offset_sigma, the mean halfway between the two offset_3sigma values, which must lie 6 sigma apart), moves the mean by each corner's shift of the dynamic bench's offset_mv from tt's, and holds the mean plus and minus 3 sigma within the offset_3sigma row's limits at all 15 points. At a point that the sampled check drew, the sampled mean and sigma stand in place of the estimate, since the estimate keeps tt's sigma while the spread grows where the preamplifier is slow. A dynamic offset_mv of +-100 mV, the bench's mark of a search that never bracketed, fails its point.

The three print every point and the worst one. A missing run folder, log, figure or row, or a garbled value, stops the check whatever signoff/pending says. A miss is printed as a listed miss while the check's row (checks:recovery, checks:offset_sampled, checks:offset_corners) stands in signoff/pending, and a pass with the row still listed is an error. In the signoff run of 2026-12-27 on today's layout the recovery check misses at 5 points; the sampled check reads mean -0.40 mV and sigma 3.32 mV at ss_hot and 0.8 V, so mean minus 3 sigma is -10.35 mV, and the offset check holds all 15 points, the widest being that sampled point. On the layout of commit ec1376e the same 30 samples gave mean +4.58 mV and sigma 4.10 mV there (mean plus 3 sigma +16.86 mV), where the estimate had read +12.72 mV.

### Slow-ramp check

`make check-ramp` (`anofit check offset-ramp comparator`) compares the binary search with a second method on the reduced extraction at tt and 1.6 V, on the mismatch sample of seed 7. The offset bench runs twice, plain and with a +5 mV source in series with inp. Then the deck designs/comparator/checks/ramp.sp ramps the differential input through the planted trip point at 0.02 mV a cycle, once rising and once falling, and takes the middle of the inputs at which the decision changed. The check passes when the planted source moves the binary search by -5 mV within 0.2 mV, when the mean of the two ramps lies within 0.2 mV of the planted binary search, and when each ramp starts with the decision that its side of the trip point asks for (outn for the rising ramp). A swapped input or output sense therefore fails it. While the row checks:offset_ramp stands in signoff/pending, a failure is printed as a listed miss and the command exits 0. A pass with the row still listed is an error, so the row must then be removed.

## gm/ID tables

The seed sizes devices from gm/ID tables of nfet_g5v0d10v5 and pfet_g5v0d10v5. `make tables` (`anofit tables`) sweeps both devices in DC at every corner of signoff/comparator.limits.toml, with the corner's process section of the kit's library and its temperature, and writes one table per device and corner into build/tables (nfet_g5v0d10v5_tt.npz and so on). Each device and corner is one ngspice run in build/runs/tables, in which every length is its own instance of the kit's subcircuit on a shared gate source and drain source. id, gm, gds, cgg and vth are read from the BSIM4 device inside the subcircuit. `--limits` takes the corners from another specification and `--out` writes to another folder.

| Axis | Values |
|---|---|
| width | 10 um |
| length | 0.5, 0.6, 0.7, 0.8, 0.9, 1, 1.25, 1.5, 2, 2.5, 3, 4, 5, 6, 7, 8, 10, 11.5, 12, 14, 16 and 20 um |
| \|V_DS\| | 0.05, 0.1, 0.2, 0.3, 0.4, 0.6, 0.8, 1, 1.25, 1.65, 2, 2.5, 3 and 3.3 V |
| \|V_GS\| | 0 to 3.3 V in 5 mV steps |
| V_SB | 0 |

The PMOS is swept with the same magnitudes, and every table holds magnitudes. The width lies inside the kit's 7 to 15 um model bin, next to the 9 um units of the input pairs, and away from the narrow-width terms of the subcircuit. A device much narrower than 10 um is computed from another model bin, so its current and capacitance per um can differ from the table's. The lengths include every length of designs/comparator/sizes.toml and 20 um, the longest bin of the kit's models.

Body effect is not in the tables. The source and the body are tied in every sweep, so a device whose source sits above its body, such as the input pairs on their tails, has a higher threshold than the table gives.

build/tables/manifest.toml lists the grid, the corners, the width, the command, and the sha256 of the limits file, of every model file that the corners' library sections read and of every table. A table whose digest no longer matches is refused. Two runs of the same command write the same bytes.

### Looking up a point

```python
from anofit import tables

table = tables.load("nfet_g5v0d10v5", "tt")
point = table.at_gm_id(1.0, 1.65, 10.0)   # length in um, |V_DS| in V, gm/ID in 1/V
point = table.at_vgs(1.0, 1.65, 0.97)     # |V_GS| in V
```

table.lengths, table.vds and table.vgs are the axes, and table.id, table.gm, table.gds and table.cgg are arrays shaped (lengths, vds, vgs) in A, S, S and F at table.width. Both lookups return the same figures.

| Key | Unit | Meaning |
|---|---|---|
| gm_id | 1/V | gm / id |
| id_w | A/um | drain current per um of width |
| gds_id | 1/V | gds / id |
| cgg_w | F/um | gate capacitance per um of width |
| vgs | V | \|V_GS\| |
| ft | Hz | gm / (2 pi cgg) |

The quantities are interpolated linearly between grid lengths and drain voltages, and then linearly in the gate voltage. gds changes slope at the kit's length bins, so between grid lengths its error is larger than that of the current. at_gm_id uses the branch on which gm/ID falls monotonically as the gate voltage rises to 3.3 V, found by walking down from 3.3 V while gm/ID still rises. `table.gm_id_range(length, vds)` gives the least and the largest gm/ID of that branch. At tt and 1.65 V the branch runs from 0.56 to 18.7 1/V for the NMOS and from 0.61 to 22.4 1/V for the PMOS at L 1 um, and up to 18.3 and 21.7 1/V at L 20 um (`make tables`, then `gm_id_range`). The NMOS branch ends at a bump near 0.74 V. From 2 um up, the NMOS model reaches 27 to 33 1/V towards 0 V, but gm/ID dips slightly below the bump on the way (17.9 1/V at 0.64 V against 18.2 1/V at 0.72 V for L 20 um), so a gm/ID above the bump is refused for the NMOS at every length.

### Drain junctions

The same run sweeps the drain of two more devices, off and 10 and 1 um wide, from 0 to 3.3 V of reverse bias in 50 mV steps and reads the model's capbd. Each drain strip is drawn as the kit's device cells draw it and as Magic extracts them, ad = 0.29 W um^2 and pd = 2 (W + 0.29) um. The two widths give the junction capacitance of one strip as a straight line in the finger's width at each bias. `table.junction(width, low, high)` returns a strip's capacitance at one reverse bias, or its charge over a swing divided by the swing. At tt a strip 4.5 um wide at 1.63 V agrees with a separate operating point within 1 % for both devices (`test_junction_matches_operating_point`). A strip that two fingers share is counted once, at its full width.

A length, drain voltage, gate voltage, reverse bias or gm/ID outside the table, a missing or garbled table or manifest, and a device or corner that was not swept stop with an AnofitError that names the cause.

anofit does not use pygmid. Its Lookup class reads .mat files from the MATLAB starter kit or pickles from pygmid's own characterisation script, whose documentation says that the sweep is still in flux and undocumented. A pickle can run code when it is loaded, and that sweep would bypass anofit's corners, kit root and run folders. The lookup that the seed needs is a short interpolation over numpy arrays.

## Equation-based seed

`make seed` (`anofit seed comparator`) is the first of the tool's two sizing steps. It solves the equations of anofit/equations.py, written in sympy, with numbers from the gm/ID tables at the tt corner, and writes build/designs/comparator/seed.toml. The design targets are tighter than the limits (2.9 mV offset sigma, 0.42 mV noise, 3.2 pJ, a preamplifier gain of 5), so that a figure judged from 30 samples keeps a margin.

| Group | Equation that sets it |
|---|---|
| input_n, input_p | Pelgrom area of each pair for 2.05 mV alone, WL = 2 A_vt^2 / sigma^2, in 4 units a side no wider than 9 um, the length rounded up to 0.5 um |
| load_p | g_m of a fifth of the PMOS pair's, at the pair's current, and the shortest table length whose offset, referred through the g_m ratio, stays within its share |
| fold_n | the same g_m and share as the loads |
| latch_in | Pelgrom area for its share behind the gain of 5 |

The share of the loads, the folding mirror and the latch is sqrt((2.9^2 - 2.05^2) / 3) = 1.18 mV each. The preamplifier current is what the energy target leaves after the switched capacitance (twice the gate capacitance of the latch, clock and logic groups) over 50 ns of reset, and a quarter of it goes to the PMOS tail, because the folded branch costs that current twice. The other groups (tails, switches, latch, buffers and logic) are carried from designs/comparator/sizes.toml with their own records. The seed also writes its figures (offset, thermal noise over the output pole) and compares the static preamplifier with a dynamic integrator at the same noise. The static one is kept while it meets the energy target. Once its sizes are placed, it adds the energy and the decision time of those sizes at 1.6 V common mode, from each net's capacitance (see the seed check below).

seed.toml is a size file that every command reads (`anofit netlist comparator --sizes build/designs/comparator/seed.toml`). Each group has a table [group.NAME.size.w], .l and .count with the method that chose the size (seed, rounding or hand calculation) and the printed sympy equation with its numbers. [record] gives the command and the sha256 of the limits file, of sizes.toml and of the tables' manifest, never a time, so two runs write the same bytes. `make promote` copies it into designs/comparator, and the [[rebuilt]] entry of signoff/comparator.toml compares the committed copy with the one just built. A seed size moves into sizes.toml only when the benches show that the block still meets every row that it met before.

The layout module's placement gives the area and the wiring capacitance of a size file before Magic draws it. The area is the width and height of the placed bands. The wiring model takes the placed li, m1, m2 and m3 shapes, each drawn with its net, and the local interconnect and metal1 that every device cell draws over its source, drain and gate strips, and applies the kit's Magic extraction rules (nominal style):

- area and perimeter capacitance to substrate, with the fringe of an edge that faces another shape reduced by exp(-2 s / 8 um) at a separation s,
- sidewall coupling between facing edges of two nets on one layer, 50 aF x length / (s + 0.3 um) on metal2 and the same form on the other layers, the nearest shape hiding the ones behind it up to the 8 um side halo,
- the n-well's 120 aF/um^2 on vdd.

It leaves out the overlap capacitance between layers and counts a shape that overlaps another of its net on one layer twice. On two parallel metal2 wires 0.16, 1 and 4 um apart it gives Magic's coupling within 1 % and the capacitance to substrate within 3 % (`test_wiring_model_against_magic`). seed.toml records the placement of the seed's own sizes under [placement] and their area_um2 and wiring_ff figures.

### Seed check

`make check-seed` (`anofit check seed comparator`) evaluates the same equations at the signed-off sizes of sizes.toml, at tt and 1.6 V, and compares each figure with the finished signoff run in build/signoff/comparator (spec/values.csv, report.json and the dynamic bench's log). CI runs it after signoff. Each output line names the figure it compares with.

| Figure | Compared with | Bound |
|---|---|---|
| offset_sigma_mv | offset_sigma at tt and 1.6 V | within 30 % |
| decision_time_ns | decision_time at tt and 1.6 V, the longest decided 1 mV cycle | within a factor of 1.5 |
| energy_pj | energy at tt and 1.6 V | within 30 % |
| area_um2 | comparator.area_um2 | within 30 % |
| wiring_ff | comparator.wiring_fF | within a factor of 1.5 |

When a cycle at that point does not decide, the row reads 50 ns, and the check takes instead the longest of the bench's alternating 1 mV cycles from that point's log (t_dec_alternating_ns). It fails when those do not decide either.

The pair currents come from the tail limiters in the tables, with the tail node solved so that each pair carries its tail's current. Every net's capacitance is the sum of four parts: the gates that it drives (cgg averaged over a rail-to-rail gate swing), the gate overlap of each device whose drain or source it is (half of cgg with the gate at 0 V, per side), the junctions of the source and drain strips on it (from the tables' junction sweep, charge over the net's swing) and its wiring from the placement. The energy is the preamplifier's current over 50 ns plus C V^2 of every net that swings rail to rail. The decision time adds four stages:

| Stage | Equation |
|---|---|
| clock buffer, clk to ckb and ckb to ck | alpha-power law delay of each inverter, (1/2 - (1 - V_T / V_dd) / (1 + alpha)) t_in + C V_dd / (2 I), with the bench's 0.2 ns clock edge and then ckb's ramp C V_dd / I (Sakurai and Newton) |
| integration | the input devices' current I discharges xp by V_THN and then xp with lp by V_THP, (C_X V_THN + (C_X + C_L) V_THP) / I, plus the ck ramp's share as above (Razavi, "The StrongARM Latch") |
| regeneration | C_L / g_m ln(V_end / V_0) from V_0 = (g_m / I_D) V_THP A_v x 1 mV to V_end = V_dd - 2 V_THP, with the cross-coupled NMOS degenerated by the input device in triode, and the capacitance between lp and ln counted twice in C_L |
| output inverter | the alpha-power law delay of out_p with lp's ramp of 2 C_L / g_m |

Against the signoff run of 2026-12-27 on today's layout the offset (1.80 against 1.65 mV), the energy (3.16 against 3.68 pJ), the area (2397 against 2434 um^2) and the wiring (363 against 374 fF) agree. The decision time does not: 1.20 against 1.95 ns, a ratio of 0.616 where 0.667 is needed. It stands in the pending row checks:seed_equations, and doc/design_review.rst (note DR1) compares each stage with the extracted netlist's. A check that then passes fails the command until that row is removed.

## Tools

You need Python 3.11 or newer with its venv module, make, the sky130A kit, and these tools on your PATH:

| Tool | Used for |
|---|---|
| ngspice | simulation |
| Magic | drawing the layout, extraction |
| Netgen | LVS |
| KLayout | DRC with the kit's deck |
| signoff | the sign-off command |

### The process kit

anofit looks for the sky130A kit in the folder that PDK_ROOT names, or in /opt/pdk when PDK_ROOT is unset. `anofit kit` prints that folder. Every tool that anofit or the Makefile starts (Magic, ngspice and signoff) is given the same PDK_ROOT. When the folder holds no sky130A/libs.tech/combined/sky130.lib.spice or no sky130A/libs.tech/magic/sky130A.magicrc, the command stops before any tool runs, with an error that names PDK_ROOT and the path that was tried:

```
anofit: the sky130A kit is not found: no /home/me/kits/sky130A/libs.tech/combined/sky130.lib.spice (PDK_ROOT is /home/me/kits; set PDK_ROOT to the folder that holds sky130A)
```

Every ngspice run of anofit reads the kit's own start-up file, sky130A/libs.tech/ngspice/spinit, which sets `ngbehavior=hsa` and `ng_nomodcheck`. anofit copies it to build/ngspice/.spiceinit before its runs, again whenever the copy differs from the kit's file, and names that folder to ngspice in SPICE_USERINIT_DIR. The kit's models expect the HSPICE compatibility mode that hsa selects, and the mode also sets the order in which ngspice draws the kit's mismatch parameters. signoff's runs set the same mode in a start-up file of their own (build/signoff/comparator/spice/.spiceinit), which a mismatch seed needs to name the same sample in anofit's runs as in signoff's. With SPICE_USERINIT_DIR set, ngspice reads no .spiceinit from your home folder, but one in the run's working folder would be read in place of the kit's, so a run folder must hold none. `anofit spinit` writes the copy and prints its folder, for the probes in doc/probes and for runs by hand. When the kit has no spinit, the command stops before ngspice starts:

```
anofit: the sky130A kit has no ngspice start-up file: no /home/me/kits/sky130A/libs.tech/ngspice/spinit (PDK_ROOT is /home/me/kits; set PDK_ROOT to a complete sky130A kit)
```

### Cut-down model deck

ngspice spends several seconds of every run parsing the kit's combined library (see the `make bench` figures below), although anofit's circuits use only two of its devices, sky130_fd_pr__nfet_g5v0d10v5 and sky130_fd_pr__pfet_g5v0d10v5. `anofit models --section tt` writes a model deck that holds only what these two need from that section, and prints its path. You use it with `.include <path>` in place of the line `.lib <library> tt`, and `anofit.runner.prepare(..., models=path)` does the same for anofit's header. anofit's own runs, the Monte Carlo and the checks still load the full library.

The deck is generated from the kit each time it is missing. anofit reads the section as ngspice does, following every .include and .lib line, and keeps the following:

| Part | Kept |
|---|---|
| options | every .option line of the section (the 1 um scale among them) |
| parameters | those the two subcircuits reach, directly or through other parameters, in the order the section sets them, with MC_MM_SWITCH=0 and the mismatch constants |
| drawing parameters | every parameter that draws a random number where it is set (sw_func_nsd_pw_cj, sw_func_rdn and the like) |
| subcircuits | the two subcircuits, copied line for line with their binned models and temperature coefficients |

The drawing parameters are kept although the two devices do not use them, because ngspice draws a number from the seed's sequence each time such a parameter is set. Without them the same `.options seed` would give another mismatch sample than the full library. A later `.param MC_MM_SWITCH=1` turns mismatch on, as with the full library.

The deck goes into $XDG_CACHE_HOME/anofit, or ~/.cache/anofit when XDG_CACHE_HOME is unset, in a folder named by a digest of every kit file that the section read. A changed kit therefore gives a new folder, and an unchanged kit reuses the deck. The deck lies outside the repository and is never committed. The same kit always gives the same bytes. A kit file that is missing or unreadable, a section that the library lacks, a missing subcircuit, a parameter that is used but not set, or a statement that the generator does not know stops the command with one line that starts with "anofit: ", and no deck is written.

`make bench` runs ngspice on one operating point of each device, three times with the full library and three times with the deck, one process and one thread at a time, and prints both times and their ratio. It prints and does not judge. In one run of `make bench` on the tt section, with the deck already in the cache, the full library took a median of 4.698 s (4.199 to 4.916 s) and the deck 0.056 s (0.043 to 0.064 s), a ratio of 84.2. Both gave the same drain currents (84.9679 uA and 3.49617 uA).

tests/test_models.py compares the deck with the full library on the dynamic bench at tt (every printed figure and every cycle's decision delay, within 1 %), on the offset bench and on both devices with mismatch, and on both devices at every other corner of the specification.

### signoff

signoff judges what the project has built and builds nothing itself. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the list in signoff/pending, so the block is not signed off yet.

## Running

On a fresh machine you need two commands, run from the repository root:

```
make run
make test
```

`make run` creates the virtual environment .venv, installs anofit into it, writes the netlist and the layout, sweeps the gm/ID tables and writes the seed, and runs signoff over the whole configuration. `make test` runs the tests. The Makefile calls .venv/bin/anofit, so you do not have to activate the environment.

The tests check the size file's errors, the netlist, the kit root and its errors, the kit's start-up file and that a run reads it, the gm/ID tables, the seed's equations against hand calculations and its record, the layout command's errors, the runner, the benches' measurements, the slow-ramp check's judgement, the cut-down model deck and the decisions of the extracted netlist. tests/test_benches.py runs the real decks on a behavioural stand-in of the comparator (tests/cases/standin_comparator.spice) whose delays, supply current and input kick are known, so each figure is compared with a hand calculation. Parameters of the stand-in give it a memory of the last inputs, rise times that differ between the early and the late cycles, or a clock that stops, so that the bench's cycles after large inputs are tested too. A memory that leaves 0.50 mV after 1 V fails both recovery cycles while every 1 mV cycle decides, and one that leaves 0.20 mV fails neither. The noise bench runs on a second stand-in (tests/cases/standin_noise.spice), a linear preamplifier of gain 5 whose only noise is that of two 10 kOhm resistors behind a 15.9 MHz pole: its static case (band, step, predicted sigma, density and amplitude) is compared with a hand calculation, its counts must give back the sigma of the trnoise sources within a factor of 1.5, and with its outputs swapped the search finds no trip point and the counts give no fit. A third stand-in (tests/cases/standin_flicker.spice) loads each output with a 1 MOhm resistor whose model adds 1/f noise, so the bench's 1/f density, exponent and NAMP are compared with a hand calculation. tests/test_noise.py tests the fit, the reading of the deck's counts and .noise output, the latch share against a hand calculation and the failing 9.99. The file also runs the slow-ramp check once on the schematic netlist. tests/test_tables.py sweeps both devices on a short grid at a single corner and compares a lookup at gm/ID 10 with a separate operating point of each device, whose gm comes from the current at plus and minus 2 mV. The smoke test (tests/test_smoke.py with the deck tests/cases/smoke.sp) simulates four clock cycles of +10 mV and -10 mV on the schematic netlist at every corner of the specification and at 0.8, 1.6 and 2.4 V common mode, one test a point. It checks that the right output rises and that both are low in reset. It is a test of function, not a specification bench. The decisions of the extracted netlist at the same points are judged by signoff's dynamic bench (decision_time, which counts a wrong or missing decision as 50 ns). Set ANOFIT_SMOKE_NETLIST=extracted to run the smoke test on the extracted netlist; it then applies no wiring corner, and every corner simulates the one extracted netlist with its process section, temperature and supply.

`make test` runs pytest with pytest-xdist: one test worker for each core that the process may use, each running one ngspice at a time in its own run folder, and the tests that share a module's runs on one worker (`--dist loadgroup`). It lists the 15 slowest tests. A test that needs the netlist, the layout or the extraction calls make under the lock file build/tests.lock, so each view is built once, by one worker, and a view that is newer than its inputs is taken as it is. anofit's own pools run ANOFIT_WORKERS runs at a time, by default one for each core that the process may use; the test workers set it to 1.

CI runs .ci/run, which installs what it uses, builds the views, runs `make test`, runs `signoff run signoff/comparator.toml` whole and the checks after it, and prints signoff/pending. Each stage prints its wall and CPU seconds. reports/ci-budget.md holds those figures for one run on 2 cores and one on 6 cores against the plan's budget of 90 CPU-minutes and 50 minutes on 2 cores, which CI does not meet yet (pending row anofit:ci_sizing).

The targets tables, seed, netlist, layout, extract and reduce are files: make builds one again only when a file that it reads is newer (the size file, the specification, anofit's sources, the layout or the signoff configuration), so a later stage or a test takes what an earlier one built. A change of PDK_ROOT or of the kit alone rebuilds nothing; run `make clean` after one.

| Target | Does |
|---|---|
| venv | creates .venv and installs anofit with its test extra, again whenever pyproject.toml changes |
| kit | prints the kit root, or stops when the kit is missing |
| tables | sweeps both devices at every corner and writes the gm/ID tables to build/tables |
| seed | the tables, then the seed sizes and their record in build/designs/comparator/seed.toml |
| netlist | writes the schematic netlist from designs/comparator/sizes.toml |
| layout | draws the layout with Magic |
| views | builds every view (the netlist, the layout, the seed and the reduced extraction for now) |
| extract | extracts the layout with signoff into build/extracted/comparator.spice, Magic's own netlist |
| reduce | names the extraction's pieces canonically and reduces its supply meshes into build/reduced/comparator.spice, the netlist that signoff simulates |
| signoff | runs `signoff run signoff/comparator.toml` |
| check-ramp | extracts and reduces the layout unless the reduction is newer than its inputs, then runs the slow-ramp check of the offset bench |
| check-seed | compares the seed's equations at the signed-off sizes with the finished signoff run |
| check-recovery | holds failed_recovery at zero at every corner and common mode of the finished signoff run |
| check-offset-sampled | reduces the extraction as check-ramp does, then samples the offset bench through signoff sim with signoff's 30 seeds at the points of designs/comparator/checks/offset_sampled.toml and holds the spread within the offset rows |
| check-offset-corners | holds tt's sampled offset, moved by each corner's shift of the trip point, within the offset_3sigma row in the finished signoff run, and the sampled spread of check-offset-sampled where it drew one |
| check-noise-static | runs the noise bench's static case with its trnoise sources on the schematic netlist and compares the output noise with .noise's |
| check-noise-erf | runs the noise bench and 9 inputs of 200 cycles side by side on the schematic netlist and compares noise_fit_mv with an erf fit |
| check-noise-flicker | runs the bench's 1/f source alone at the point of the largest 1/f share and compares its periodogram, octave by octave, with the density that sized it |
| check-noise-latch | runs 9 inputs of 80 cycles with noise samples at the latch input pair's gates on the schematic netlist and compares the sigma with noise_latch_mv |
| montecarlo-report | reduces the extraction as check-ramp does, then writes reports/montecarlo.md from 60 offset samples and compares 30 of them with the finished signoff run |
| convergence | reduces the extraction as check-ramp does, then writes reports/convergence.md from the convergence study (outside CI) |
| bench | prints the load times of the full model library and of the cut-down deck, and their ratio |
| run | venv, then kit, views and signoff |
| test | venv, then the tests in tests/ on every core |
| promote | rebuilds the netlist and the seed and copies both into designs/comparator |
| clean | removes build/ |

## Outputs

Everything generated goes under build/, which is never committed.

| Output | Path |
|---|---|
| schematic netlist | build/designs/comparator/comparator.spice |
| layout | build/layout/comparator.gds and comparator.mag |
| extracted netlist, Magic's | build/extracted/comparator.spice |
| reduced extraction, which signoff simulates | build/reduced/comparator.spice |
| sign-off report | build/signoff/comparator/report.json |
| anofit's ngspice runs, a folder each with run.sp and run.log | build/runs |
| copy of the kit's ngspice start-up file, read by every ngspice run of anofit | build/ngspice/.spiceinit |
| gm/ID tables and their manifest | build/tables |
| seed sizes and their record | build/designs/comparator/seed.toml |
| device cells of the seed's placement | build/seed/cells |
| Monte Carlo report | build/reports/montecarlo.md |
| noise scatter report, and the project copies that its runs use | build/reports/noise-scatter.md, build/noise_scatter |
| layouts, netlists and signoff runs of the bound cases | build/probes/bounds, build/signoff/bounds-CASE |
| runs of the probes in doc/probes (memory, hold, window, tail boost) and the memory table's raw lines | build/runs/probes, build/runs/probes/memory_table.txt |

The committed reports reports/montecarlo.md and reports/noise-scatter.md are written by their commands with `--out`, and reports/layout-bounds.md by doc/probes/bounds.py. The committed views in designs/comparator are copies. `make promote` copies the generated views there, and you commit them with the change that made them. The [[rebuilt]] entries of signoff/comparator.toml compare each committed view (the netlist and seed.toml) with the one just built, so a view that the generator no longer reproduces fails sign-off.

## Editing sizes

The sizes are in designs/comparator/sizes.toml, one table [group.NAME] for each device group of the topology. Every group must be present, and no other.

| Key | Meaning |
|---|---|
| device | nfet_g5v0d10v5 or pfet_g5v0d10v5, as the topology gives for the group |
| w | width of one instance in um, on a 0.01 um grid, at least 0.42 um |
| l | length in um, on a 0.01 um grid, at least 0.5 um |
| count | number of repeated instances |
| method | how the size was chosen: hand calculation, seed, refinement or rounding |
| calculation | the calculation or reason behind the size |

A group may also give one of its sizes a record of its own, a table [group.NAME.size.w] (or .l, .count) with exactly a method and an equation, as seed.toml does for every size. Without it, the group's method and calculation stand for all three sizes.

The netlist repeats an instance count times and never uses m=, because ngspice can drop m= on a subcircuit without a warning. A file with a missing key, an unknown device or group, a size off the grid or below the minimum, or broken TOML stops anofit with one line that starts with "anofit: " and exit code 2.

Every size must also lie within its group's range in designs/comparator/bounds.toml, or `anofit layout comparator` and the seed's placement stop with the group's name before Magic starts. A range changes only with the reason for its new end.

After an edit, run `make promote`, then `make run` and `make test`, and commit sizes.toml together with the promoted netlist. To try a size file elsewhere, run `.venv/bin/anofit netlist comparator --sizes FILE --out NETLIST`.

## Design review

doc/design_review.rst is the project's review table. Each finding of the plan's design review and each case of the second review has a row there with its failing case, its severity, the fix, the test or run that covers it and its status, and the notes under the table give the measured figures behind them.
