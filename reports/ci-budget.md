# CI budget

Hand-written from the "stage NAME: N s, M CPU-s" lines and the last "ci:" line that .ci/run printed in two runs,
each on a fresh clone of main in a folder named anofit with CI=true and an empty HOME. The CPU seconds are those of
the shell's `times`: every finished child of .ci/run and their children, so they hold every ngspice run of the tests,
of signoff and of the checks.

- 2 cores: `taskset -c 0,1 env CI=true HOME=$(mktemp -d) bash .ci/run` on commit 79ec20b. The convergence study
  (`make convergence`) ran beside it on the six other cores for its whole length, so the two shared the machine's
  cache.
- 8 cores: `env CI=true HOME=$(mktemp -d) bash .ci/run` on commit d6d59f4, alone on the machine. Between the two
  commits the convergence study was run again, and the dynamic bench's largest steps went from 1 ns to 2 ns for its
  search and its cycles; every other setting is the same.

The budget is the plan's (architecture, "Budget"): at most 90 CPU-minutes for all of CI, and an end within 50
minutes on 2 cores.

## Stages

| Stage of .ci/run | Plan's stage | Plan, CPU-min | 2 cores, wall s | 2 cores, CPU-s | 8 cores, wall s | 8 cores, CPU-s |
|---|---|---|---|---|---|---|
| system | install, tables, seed, netlist, layout, views, extraction | 3 | 4 | 5 | 3 | 3 |
| venv | (the same) | | 34 | 31 | 28 | 28 |
| tools | (the same) | | 0 | 0 | 0 | 0 |
| views | (the same) | | 44 | 74 | 24 | 68 |
| test | unit and flow tests | 8 | 289 | 467 | 134 | 457 |
| (not built) | refinement | 10 | | | | |
| signoff | signoff spec rows, with DRC, LVS and extraction | 45 | 3,329 | 6,624 | 833 | 6,528 |
| (not built) | signoff faults | 15 | | | | |
| check-ramp | own checks after signoff | 9 | 48 | 95 | 46 | 92 |
| check-seed | (the same) | | 9 | 9 | 8 | 9 |
| check-noise-static | (the same) | | 7 | 7 | 8 | 8 |
| check-noise-erf | (the same) | | 209 | 381 | 83 | 400 |
| check-noise-latch | (the same) | | 631 | 1,129 | 251 | 1,099 |
| all of .ci/run | | 90 | 4,604 | 8,822 | 1,418 | 8,692 |

2 cores: 4604 s, 8822 CPU-s, commit 79ec20b
8 cores: 1418 s, 8692 CPU-s, commit d6d59f4

The plan's stage "install ... extraction" is .ci/run's first four stages; the extraction itself runs in the test stage
(once, for the tests that need it) and again in signoff's pex check. Both runs ended with SIGNOFF OPEN on the rows
comparator:spec:noise and comparator:spec:decision_time, both pending before, and every project check passed or
printed its listed miss.

## Where the time goes

The 2-core run missed the 50 minutes by 1,604 s (27 minutes) and the 90 CPU-minutes by 57 (147 against 90), before
any of the stages still to come. The signoff stage holds it: 3,329 s, 72 % of the run. Its runs, from the times of
their files under build/signoff/comparator/spec/ (each run's wall time, two side by side, so about its CPU time):

| Bench | Runs | Seconds a run | Sum, s |
|---|---|---|---|
| offset | 90 | 9 to 13 | 919 |
| dynamic | 25 | 40 to 50 | 1,111 |
| noise | 15 | 250 to 366 | 4,560 |

The noise bench alone is 76 CPU-minutes, 84 % of the whole budget. The signoff stage by itself would need 55
minutes of 2 cores. After it, the latch-noise check (9 inputs of 80 cycles at reltol 1e-5) is the largest stage,
1,129 CPU-s.

On 8 cores the same stages took 1,418 s and 8,692 CPU-s, within 2 % of the 2-core run's CPU time, so the CPU-minutes
carry over between machines as the plan assumes. The signoff stage took 833 s: the offset searches (10 to 15 s each)
filled its first 135 s, the 15 noise runs (259 to 335 s each, 4,404 s in all) then ran for 628 s, and the dynamic runs
(38 to 46 s each) beside their second half ended last.

## What was tried

Every bench and check takes the cheapest setting of reltol and largest step that the convergence study accepts
(reports/convergence.md). Against the issue's 8-core run of commit 6708226, which took ngspice's default reltol of
1e-3 with steps of 0.1 and 0.05 ns, a run now costs about 10 s in place of 28 to 41 s for an offset search, about 44 s
in place of 100 to 124 s for a dynamic run and 250 to 366 s in place of 479 to 530 s for a noise run. The noise
bench cannot take a coarser setting: at reltol 1e-4 every step coarser than the reference's differed at ss_hot by up
to 5 of 60 cycles at a level, and at reltol 3e-5 with 2 or 5 ns and at 1e-5 with 5 ns it differed by 2 cycles at tt
(runs outside the report, doc/design_review.rst, note DR8). The reduction of the supply meshes (the plan's
"Simulation runs") was not part of this work, and anofit's own runs do not use the cut-down model deck yet. The
earlier means (shorter searches, larger steps at the default tolerance, the noise sources) are in note DR8.

## Stages still to come

Costed from the CPU seconds a run that reports/convergence.md measured at the setting taken, the mean of tt and
ss_hot at 0.8 V with six runs side by side; the 2-core run's runs cost less (two side by side), so these are upper
figures for a quiet machine.

| Stage | Count | CPU-s a run | CPU-min |
|---|---|---|---|
| signoff: offset drift | 10 samples of 3 searches | 15.9 (offset search) | 8.0 |
| signoff: recovery cycles | 4 more cycles in each of 25 dynamic runs | 3.6 (4/26 of a dynamic run's 23.2 s of cycles: its 47.8 s less a search at reltol 1e-5 and 2 ns, 24.6 s) | 1.5 |
| faults: narrowed_input | 90 offset searches | 15.9 | 23.9 |
| faults: open_tail | 25 dynamic runs with their recovery cycles | 51.4 | 21.4 |
| faults: pair_spacing | signoff's DRC once | 5 (the drc check of the runs above) | 0.1 |
| faults: off_centroid, no_dummies, no_guard_ring | a layout and the matching check each | 74 (the 2-core views stage) | 3.7 |
| own check: 1/f source | one run like the static noise check | 9.9 | 0.2 |
| own checks: offset_corners, recovery | read signoff's report | none | 0 |
| refinement | the committed small study, short benches on the schematic | not measured: the study ran no schematic bench | 10 (the plan's) |
| views: symbol, LEF, Verilog, datasheet | once | not measured | 1 (the plan's share) |
| all still to come | | | 70 |

With them CI would cost about 217 CPU-minutes, 2.4 times the 90, and at least 108 minutes on 2 cores with both busy
throughout.
