# Design review findings

Each finding of the design review of the plan (DR1 to DR9) is answered by a test or a run in this repository. The table names that test or run and its status. A step number refers to the order of work in the plan.

| Finding | Test or run | Status |
|---|---|---|
| DR1, refinement needs an extraction that CI lacks | CI reproduces sizes.toml under [[rebuilt]], a unit test of the wiring model, a test that two refinements with one seed write identical files | not built yet, comes with step 5 |
| DR2, generators wrote into committed paths | the netlist's [[rebuilt]] entry in signoff/comparator.toml, and test_committed_equals_built in tests/test_netlist.py | answered for the netlist, see below |
| DR2, views read signoff's output before signoff ran | a fault-style test that edits a committed view and sees [[rebuilt]] fail, and the datasheet step after signoff in .ci/run | not built yet, the fault test comes with step 6 and the datasheet with step 7 |
| DR3, open-tail fault voided the run | the benches print a failing figure instead of nothing: test_offset_past_range_prints_end, test_no_bracket_prints_end and test_failed_decision_reads_50_ns in tests/test_benches.py (a stand-in comparator that never decides, decides the wrong way, raises both outputs or trips outside the range); `signoff run signoff/comparator.toml --only faults` with open_tail and narrowed_input | bench side answered, see below; the faults come with step 6 |
| DR4, noise fit collapsed and input sources too loud | tests of the fit, the static-case check, the erf check, reports/noise-scatter.md | not built yet, comes with step 4 |
| DR5, too few corners screened, skew corners mislabelled | a test that the refinement's points equal the specification's, a test that a winner failing one point is rejected | not built yet, comes with step 5 |
| DR6, drift bench read every trip point at 27 C | a bench test with a planted temperature coefficient | not built yet, comes with step 8 |
| DR7, 4 mV offset budget cannot close | the Monte Carlo report per common mode (reports/montecarlo.md, from `make montecarlo-report`), the seed-offset check | report in place, see below; the seed-offset check comes with step 3 |
| DR8, CI budget did not fit 60 minutes | the stage lines that .ci/run prints, the cut-down model deck's agreement test | stage lines in place, measured times below; the cut-down deck comes with step 3 |
| DR9, searches did not repeat without a seed | test_same_seed_same_offset and test_other_seed_other_offset in tests/test_benches.py, through anofit's header, which sets .options seed in every run | answered |

## DR2 for the netlist

`anofit netlist comparator` writes only build/designs/comparator/comparator.spice. `make promote` copies it to designs/comparator/comparator.spice, and the [[rebuilt]] entry compares the two. test_committed_equals_built fails while the committed netlist is absent or differs from a fresh build, so you must run `make promote` and commit the result with every change of sizes.toml or of the generator. The other views (seed, sizes, symbol, LEF, model) have no [[rebuilt]] entry yet, because their generators are not built.

## DR8 stage times

.ci/run prints a line "stage NAME: N s" for each of its steps. The table below gives the measured times. The plan's budget table is not rewritten from them yet, and the cut-down model deck and its 1 % agreement test come with step 3.

The smoke test does simulate the extracted netlist, and its times give a first figure for the benches. In the .ci/run of a fresh clone, each ngspice process of the smoke test spent 22.1 s of analysis on 0.4 us of transient at a 0.1 ns step at tt and 1.6 V, about 55 s per simulated microsecond (build/runs/smoke/tt_1.6/smoke.log, "Total analysis time"). The same deck on the schematic netlist spent 1.3 s, about 3.3 s per microsecond, so the parasitics make each run about 17 times slower. The smoke deck sets neither .options klu nor a largest step. The benches set both, and on the extracted netlist an offset search of 3.2 us takes about 60 s with its 0.1 ns step, so the whole CI run took about 28 minutes of its 60.

| Stage of .ci/run | Time on a fresh clone, 8 cores, before the benches | Time with the offset and dynamic benches |
|---|---|---|
| system packages | 4 s | 3 s |
| virtual environment | 11 s | 10 s |
| tools on PATH | 0 s | 0 s |
| tests, with the layout, extraction, 15 smoke runs and the bench tests | 63 s | 571 s |
| netlist and layout | 3 s | 2 s |
| signoff run | 5 s | 934 s |
| slow-ramp check | | 169 s |

The second column is the .ci/run of a fresh clone of main with the final circuit and the 0.1 ns search step, with no other load on the machine. The offset samples dominate the signoff run: 90 searches of 16 transients of 200 ns each on the extracted netlist, about 60 s a run. In the tests, test_time_step_against_finer_step takes about 6 minutes, because its reference runs use a fifth of each step.

## DR3 for the benches

A search that does not bracket a trip point prints the end of its range (offset_mv = 100 or -100 mV), and the dynamic bench then runs its cycles about 0 V, where a block that never decides, or decides the wrong way, reads 50 ns. Every measure that could fail is guarded in the deck: the search reads outp from the last point of each transient, and the crossing time of an output is measured only after its maximum over the evaluation phase has shown that it crosses. The benches therefore list nothing in may_fail. The tests run the real decks on a behavioural stand-in of the comparator (tests/cases/standin_comparator.spice). The faults themselves (open_tail, narrowed_input) are not planted yet.

## DR9 for the benches

anofit's header (anofit/runner.py) sets `.options seed=S` in every run, and a mismatch run also sets MC_MM_SWITCH=1. Each Monte Carlo sample is one ngspice process with its own seed. The tests run the offset bench on the schematic netlist with seed 3 twice and with seed 4, and require the same offset from seed 3 and another from seed 4.

## DR8 for the benches

Each bench sets its largest time step in its .tran line, and tests/test_benches.py (test_time_step_against_finer_step) compares each with a run at a fifth of it on the extracted netlist at tt and 1.6 V. The plan's 0.5 ns was too coarse for the binary search: on the first circuit it read 0.566 mV, against 0.362 mV at 0.25 ns, 0.352 mV at 0.1 ns and 0.349 mV at 0.05 and 0.02 ns (one run each, nominal models, build/runs/oprobe). At 0.5 ns the slow-ramp check failed on the extracted netlist (each ramp changed its decision 5 times over 0.34 to 0.38 mV, and the planted +5 mV moved the search by -4.64 mV), and the dynamic bench read 50 ns at fs_cold, 0.8 and 1.2 V, because its trip point was misplaced by about 1 mV. After the tail change, 0.25 ns was still too coarse on the schematic netlist, whose edges are sharper: a falling ramp changed its decision 9 times over 0.28 mV at 0.25 ns and once at 0.1 ns, and the search read -2.541 mV at 0.25 ns against -2.605 mV at 0.05 ns. On the extracted netlist the kickback peak read 11.8 mV with a 0.1 ns step against 13.0 mV at 0.01 ns. The searches of both benches and the slow ramp therefore use 0.1 ns, and the dynamic bench's cycles 0.05 ns.

The dynamic bench was also run once at fs_cold, 0.8 and 1.2 V, on the extracted netlist of the final circuit with reltol 1e-5 and a fifth of each largest step then in use (0.25 and 0.1 ns, build/runs/tight). The trip point moved by 0.024 and 0.003 mV, the decision time by 0.6 % and 0.2 %, the energy by under 0.1 % and the kickback by 3.7 % and 5.1 %.
