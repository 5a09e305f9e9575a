# Convergence study

Each bench and each check that simulates was run at candidate settings of the transient tolerance (reltol) and of its largest time steps, and at a reference of reltol 1e-05 with a step of 0.025 ns (0.02 ns for the dynamic bench's cycles), at tt and ss_hot, 0.8 V common mode and mismatch sample 1, one ngspice process and one thread a run, on the netlist that the bench or check takes in CI. A setting is taken when it agrees with the reference on every figure at both corners, and of those the one of least CPU time, summed over the corners. The CPU seconds are each run's own, with 6 runs side by side, one a core.

The reference's steps at reltol 0.0001 are the last candidate of each case. At that tolerance the latch check's counts at tt differed from those at 1e-5 by up to 3 cycles at every step run, while reltol 1e-5 at 0.025 and 0.5 ns and reltol 1e-6 at 1 ns agreed within one cycle at the four inputs nearest the trip point (runs outside this report), so the reference takes 1e-05. The first runs, whose trip points, noise sizing and levels the other runs take, ran at reltol 0.0001 with the reference's steps. The noise cases replace each trnoise current with one pwl record of Gaussian samples at the step and current that the bench's static case gives, drawn by numpy from a fixed seed, so that every setting sees the same noise.

Written by `anofit convergence comparator --out reports/convergence-reduced.md --cases offset,dynamic,ramp --reuse` on commit 66e9bcf.

| Input | sha256, first 16 digits |
|---|---|
| build/reduced/comparator.spice | b855971687359863 |
| build/designs/comparator/comparator.spice | 480c2090dcb542f1 |
| designs/comparator/benches/offset.sp | 7874c74b0f092d3d |
| designs/comparator/benches/dynamic.sp | d1a3477f257115d6 |
| designs/comparator/benches/noise.sp | 124c53aae60b7467 |
| designs/comparator/checks/ramp.sp | eabea8a5d3a65a9f |
| designs/comparator/checks/noise_cycles.sp | ca495f5ee76b942d |

## Settings taken

| Case | Netlist | Setting taken | CPU-s, both corners | Reference CPU-s |
|---|---|---|---|---|
| offset | reduced | reltol 1e-05, search_step 5 ns | 48.81 | 355.6 |
| dynamic | reduced | reltol 1e-05, search_step 1 ns, cycle_step 1 ns | 125.7 | 858.5 |
| ramp | reduced | reltol 1e-05, ramp_step 5 ns | 132.9 | 1001 |

## offset

The offset bench's 13-step search, on the reduced netlist. Bounds: offset_mv within 0.01. Each cell gives the figure and its difference from the reference.

At tt:

| Setting | CPU-s | offset_mv | Verdict |
|---|---|---|---|
| reltol 1e-05, search_step 0.025 ns (reference) | 182.8 | 1.89209 | reference |
| reltol 0.001, search_step 0.1 ns | 40.77 | 1.89209 (+0) | agrees |
| reltol 0.0001, search_step 1 ns | 17.02 | 1.89209 (+0) | agrees |
| reltol 0.0001, search_step 2 ns | 14.31 | 1.9165 (+0.0244) FAIL | differs |
| reltol 0.0001, search_step 5 ns | 13.33 | 1.9165 (+0.0244) FAIL | differs |
| reltol 0.0003, search_step 2 ns | 12.35 | 1.9165 (+0.0244) FAIL | differs |
| reltol 1e-05, search_step 2 ns | 25.32 | 1.89209 (+0) | agrees |
| reltol 1e-05, search_step 5 ns | 24.71 | 1.89209 (+0) | agrees |
| reltol 0.0001, search_step 0.025 ns | 154.4 | 1.89209 (+0) | agrees |

At ss_hot:

| Setting | CPU-s | offset_mv | Verdict |
|---|---|---|---|
| reltol 1e-05, search_step 0.025 ns (reference) | 172.8 | 3.30811 | reference |
| reltol 0.001, search_step 0.1 ns | 40.86 | 3.35693 (+0.0488) FAIL | differs |
| reltol 0.0001, search_step 1 ns | 16.24 | 3.33252 (+0.0244) FAIL | differs |
| reltol 0.0001, search_step 2 ns | 14.06 | 3.33252 (+0.0244) FAIL | differs |
| reltol 0.0001, search_step 5 ns | 13.59 | 3.35693 (+0.0488) FAIL | differs |
| reltol 0.0003, search_step 2 ns | 11.99 | 3.38135 (+0.0732) FAIL | differs |
| reltol 1e-05, search_step 2 ns | 24.45 | 3.30811 (+0) | agrees |
| reltol 1e-05, search_step 5 ns | 24.1 | 3.30811 (+0) | agrees |
| reltol 0.0001, search_step 0.025 ns | 156 | 3.30811 (+0) | agrees |


## dynamic

The dynamic bench whole: its search and 30 cycles, on the reduced netlist. Bounds: offset_mv within 0.01, t_dec_alternating_ns within 1% or 0.02, energy_pj within 0.5%, kickback_mv within 2.0%, failed_cycles within 1 cycle. Each cell gives the figure and its difference from the reference.

At tt:

| Setting | CPU-s | offset_mv | t_dec_alternating_ns | energy_pj | kickback_mv | failed_cycles | Verdict |
|---|---|---|---|---|---|---|---|
| reltol 1e-05, search_step 0.025 ns, cycle_step 0.02 ns (reference) | 420.7 | 1.86768 | 1.8156 | 3.71813 | 14.0352 | 1 | reference |
| reltol 0.001, search_step 0.1 ns, cycle_step 0.05 ns | 145.6 | 1.89209 (+0.0244) FAIL | 1.8167 (+0.0011) | 3.72228 (+0.00415) | 13.8887 (-0.146) | 1 (+0) | differs |
| reltol 0.0001, search_step 2 ns, cycle_step 1 ns | 36.43 | 1.89209 (+0.0244) FAIL | 1.7812 (-0.0344) FAIL | 3.70439 (-0.0137) | 13.3982 (-0.637) FAIL | 1 (+0) | differs |
| reltol 0.0001, search_step 2 ns, cycle_step 0.5 ns | 41.94 | 1.89209 (+0.0244) FAIL | 1.78 (-0.0356) FAIL | 3.70195 (-0.0162) | 13.8307 (-0.204) | 1 (+0) | differs |
| reltol 0.0001, search_step 2 ns, cycle_step 0.2 ns | 55.77 | 1.89209 (+0.0244) FAIL | 1.7814 (-0.0342) FAIL | 3.70466 (-0.0135) | 13.3129 (-0.722) FAIL | 1 (+0) | differs |
| reltol 0.0001, search_step 0.5 ns, cycle_step 0.5 ns | 44.21 | 1.89209 (+0.0244) FAIL | 1.78 (-0.0356) FAIL | 3.70195 (-0.0162) | 13.8307 (-0.204) | 1 (+0) | differs |
| reltol 0.0001, search_step 0.5 ns, cycle_step 0.2 ns | 71.69 | 1.89209 (+0.0244) FAIL | 1.7814 (-0.0342) FAIL | 3.70466 (-0.0135) | 13.3129 (-0.722) FAIL | 1 (+0) | differs |
| reltol 0.0001, search_step 0.5 ns, cycle_step 0.1 ns | 90.06 | 1.89209 (+0.0244) FAIL | 1.8003 (-0.0153) | 3.71446 (-0.00367) | 13.3667 (-0.668) FAIL | 1 (+0) | differs |
| reltol 0.0001, search_step 0.1 ns, cycle_step 0.1 ns | 124.2 | 1.89209 (+0.0244) FAIL | 1.8003 (-0.0153) | 3.71446 (-0.00367) | 13.3667 (-0.668) FAIL | 1 (+0) | differs |
| reltol 1e-05, search_step 2 ns, cycle_step 2 ns | 63.84 | 1.89209 (+0.0244) FAIL | 1.8107 (-0.0049) | 3.71415 (-0.00398) | 14.0011 (-0.0341) | 1 (+0) | differs |
| reltol 1e-05, search_step 2 ns, cycle_step 1 ns | 66.64 | 1.89209 (+0.0244) FAIL | 1.8112 (-0.0044) | 3.71411 (-0.00402) | 14.0289 (-0.0063) | 1 (+0) | differs |
| reltol 1e-05, search_step 2 ns, cycle_step 0.5 ns | 68.67 | 1.89209 (+0.0244) FAIL | 1.8117 (-0.0039) | 3.71462 (-0.00351) | 14.001 (-0.0342) | 1 (+0) | differs |
| reltol 1e-05, search_step 1 ns, cycle_step 1 ns | 65.98 | 1.86768 (+0) | 1.8083 (-0.0073) | 3.71423 (-0.0039) | 13.9729 (-0.0623) | 1 (+0) | agrees |
| reltol 0.0001, search_step 0.025 ns, cycle_step 0.02 ns | 435.2 | 1.86768 (+0) | 1.8156 (+0) | 3.71813 (+0) | 14.0522 (+0.017) | 1 (+0) | agrees |

At ss_hot:

| Setting | CPU-s | offset_mv | t_dec_alternating_ns | energy_pj | kickback_mv | failed_cycles | Verdict |
|---|---|---|---|---|---|---|---|
| reltol 1e-05, search_step 0.025 ns, cycle_step 0.02 ns (reference) | 437.8 | 3.30811 | 2.4024 | 3.6603 | 11.6918 | 1 | reference |
| reltol 0.001, search_step 0.1 ns, cycle_step 0.05 ns | 145.4 | 3.35693 (+0.0488) FAIL | 2.4061 (+0.0037) | 3.66131 (+0.00101) | 11.5054 (-0.186) | 1 (+0) | differs |
| reltol 0.0001, search_step 2 ns, cycle_step 1 ns | 35.15 | 3.33252 (+0.0244) FAIL | 2.358 (-0.0444) FAIL | 3.64602 (-0.0143) | 11.3593 (-0.333) FAIL | 1 (+0) | differs |
| reltol 0.0001, search_step 2 ns, cycle_step 0.5 ns | 41.46 | 3.33252 (+0.0244) FAIL | 2.3567 (-0.0457) FAIL | 3.64528 (-0.015) | 11.3231 (-0.369) FAIL | 1 (+0) | differs |
| reltol 0.0001, search_step 2 ns, cycle_step 0.2 ns | 55.06 | 3.33252 (+0.0244) FAIL | 2.347 (-0.0554) FAIL | 3.64 (-0.0203) FAIL | 11.1756 (-0.516) FAIL | 1 (+0) | differs |
| reltol 0.0001, search_step 0.5 ns, cycle_step 0.5 ns | 43.15 | 3.33252 (+0.0244) FAIL | 2.3567 (-0.0457) FAIL | 3.64528 (-0.015) | 11.3231 (-0.369) FAIL | 1 (+0) | differs |
| reltol 0.0001, search_step 0.5 ns, cycle_step 0.2 ns | 68.46 | 3.33252 (+0.0244) FAIL | 2.347 (-0.0554) FAIL | 3.64 (-0.0203) FAIL | 11.1756 (-0.516) FAIL | 1 (+0) | differs |
| reltol 0.0001, search_step 0.5 ns, cycle_step 0.1 ns | 93.63 | 3.33252 (+0.0244) FAIL | 2.389 (-0.0134) | 3.65539 (-0.00491) | 11.4672 (-0.225) | 1 (+0) | differs |
| reltol 0.0001, search_step 0.1 ns, cycle_step 0.1 ns | 122 | 3.30811 (+0) | 2.3847 (-0.0177) | 3.65572 (-0.00458) | 11.4416 (-0.25) FAIL | 1 (+0) | differs |
| reltol 1e-05, search_step 2 ns, cycle_step 2 ns | 61.46 | 3.30811 (+0) | 2.3876 (-0.0148) | 3.65344 (-0.00686) | 11.692 (+0.0002) | 1 (+0) | agrees |
| reltol 1e-05, search_step 2 ns, cycle_step 1 ns | 63.99 | 3.30811 (+0) | 2.3885 (-0.0139) | 3.65436 (-0.00594) | 11.6919 (+0.0001) | 1 (+0) | agrees |
| reltol 1e-05, search_step 2 ns, cycle_step 0.5 ns | 64.6 | 3.30811 (+0) | 2.3885 (-0.0139) | 3.65476 (-0.00554) | 11.6918 (+0) | 1 (+0) | agrees |
| reltol 1e-05, search_step 1 ns, cycle_step 1 ns | 59.76 | 3.30811 (+0) | 2.3885 (-0.0139) | 3.65436 (-0.00594) | 11.6919 (+0.0001) | 1 (+0) | agrees |
| reltol 0.0001, search_step 0.025 ns, cycle_step 0.02 ns | 432.5 | 3.30811 (+0) | 2.4023 (-0.0001) | 3.66055 (+0.00025) | 11.6913 (-0.0005) | 1 (+0) | agrees |


## ramp

The slow-ramp check's ramp of 60 cycles over 1.2 mV about the trip point, on the reduced netlist. Bounds: trip_mv within 0.01, flips within 1 cycle. Each cell gives the figure and its difference from the reference.

At tt:

| Setting | CPU-s | trip_mv | flips | Verdict |
|---|---|---|---|---|
| reltol 1e-05, ramp_step 0.025 ns (reference) | 518.3 | 1.86209 | 1 | reference |
| reltol 0.001, ramp_step 0.1 ns | 112.8 | 1.88209 (+0.02) FAIL | 1 (+0) | differs |
| reltol 0.0001, ramp_step 1 ns | 40.01 | 1.88209 (+0.02) FAIL | 1 (+0) | differs |
| reltol 0.0001, ramp_step 2 ns | 34.59 | 1.88209 (+0.02) FAIL | 1 (+0) | differs |
| reltol 0.0001, ramp_step 5 ns | 32.22 | 1.88209 (+0.02) FAIL | 1 (+0) | differs |
| reltol 1e-05, ramp_step 2 ns | 73.3 | 1.86209 (+0) | 1 (+0) | agrees |
| reltol 1e-05, ramp_step 5 ns | 66.69 | 1.86209 (+0) | 1 (+0) | agrees |
| reltol 0.0001, ramp_step 0.025 ns | 481.9 | 1.86209 (+0) | 1 (+0) | agrees |

At ss_hot:

| Setting | CPU-s | trip_mv | flips | Verdict |
|---|---|---|---|---|
| reltol 1e-05, ramp_step 0.025 ns (reference) | 482.9 | 3.19811 | 1 | reference |
| reltol 0.001, ramp_step 0.1 ns | 120 | 3.23811 (+0.04) FAIL | 1 (+0) | differs |
| reltol 0.0001, ramp_step 1 ns | 40.1 | 3.21811 (+0.02) FAIL | 1 (+0) | differs |
| reltol 0.0001, ramp_step 2 ns | 35.86 | 3.21811 (+0.02) FAIL | 1 (+0) | differs |
| reltol 0.0001, ramp_step 5 ns | 32.41 | 3.23811 (+0.04) FAIL | 1 (+0) | differs |
| reltol 1e-05, ramp_step 2 ns | 67.16 | 3.19811 (+0) | 1 (+0) | agrees |
| reltol 1e-05, ramp_step 5 ns | 66.2 | 3.19811 (+0) | 1 (+0) | agrees |
| reltol 0.0001, ramp_step 0.025 ns | 487 | 3.19811 (+0) | 1 (+0) | agrees |
