# Convergence study

Each bench and each check that simulates was run at candidate settings of the transient tolerance (reltol) and of its largest time steps, and at a reference of reltol 1e-05 with a step of 0.025 ns (0.02 ns for the dynamic bench's cycles), at tt and ss_hot, 0.8 V common mode and mismatch sample 1, one ngspice process and one thread a run, on the netlist that the bench or check takes in CI. A setting is taken when it agrees with the reference on every figure at both corners, and of those the one of least CPU time, summed over the corners. The CPU seconds are each run's own, with 6 runs side by side, one a core.

The reference's steps at reltol 0.0001 are the last candidate of each case. At that tolerance the latch check's counts at tt differed from those at 1e-5 by up to 3 cycles at every step run, while reltol 1e-5 at 0.025 and 0.5 ns and reltol 1e-6 at 1 ns agreed within one cycle at the four inputs nearest the trip point (runs outside this report), so the reference takes 1e-05. The first runs, whose trip points, noise sizing and levels the other runs take, ran at reltol 0.0001 with the reference's steps. The noise cases replace each trnoise current with one pwl record of Gaussian samples at the step and current that the bench's static case gives, drawn by numpy from a fixed seed, so that every setting sees the same noise.

Written by `anofit convergence comparator --out reports/convergence-reduced.md --cases offset,dynamic,ramp --reuse` on commit c92e42a.

| Input | sha256, first 16 digits |
|---|---|
| build/reduced/comparator.spice | e68d7600d04d0670 |
| build/designs/comparator/comparator.spice | b60f621d827f61d1 |
| designs/comparator/benches/offset.sp | 7874c74b0f092d3d |
| designs/comparator/benches/dynamic.sp | e00bf43ce062c6fa |
| designs/comparator/benches/noise.sp | f70919927f571f83 |
| designs/comparator/checks/ramp.sp | eabea8a5d3a65a9f |
| designs/comparator/checks/noise_cycles.sp | f519e0479437a911 |

## Settings taken

| Case | Netlist | Setting taken | CPU-s, both corners | Reference CPU-s |
|---|---|---|---|---|
| offset | reduced | reltol 1e-05, search_step 2 ns | 76.58 | 379.6 |
| dynamic | reduced | reltol 1e-05, search_step 1 ns, cycle_step 1 ns | 167.6 | 940.8 |
| ramp | reduced | reltol 1e-05, ramp_step 5 ns | 157.2 | 1290 |

## offset

The offset bench's 13-step search, on the reduced netlist. Bounds: offset_mv within 0.01. Each cell gives the figure and its difference from the reference.

At tt:

| Setting | CPU-s | offset_mv | Verdict |
|---|---|---|---|
| reltol 1e-05, search_step 0.025 ns (reference) | 191.8 | -1.72119 | reference |
| reltol 0.001, search_step 0.1 ns | 59.77 | -1.69678 (+0.0244) FAIL | differs |
| reltol 0.0001, search_step 1 ns | 26.3 | -1.72119 (+0) | agrees |
| reltol 0.0001, search_step 2 ns | 22.6 | -1.72119 (+0) | agrees |
| reltol 0.0001, search_step 5 ns | 20.93 | -1.74561 (-0.0244) FAIL | differs |
| reltol 0.0003, search_step 2 ns | 18.68 | -1.72119 (+0) | agrees |
| reltol 1e-05, search_step 2 ns | 38.96 | -1.72119 (+0) | agrees |
| reltol 1e-05, search_step 5 ns | 37.49 | -1.72119 (+0) | agrees |
| reltol 0.0001, search_step 0.025 ns | 179.6 | -1.72119 (+0) | agrees |

At ss_hot:

| Setting | CPU-s | offset_mv | Verdict |
|---|---|---|---|
| reltol 1e-05, search_step 0.025 ns (reference) | 187.7 | -0.158691 | reference |
| reltol 0.001, search_step 0.1 ns | 61.39 | -0.158691 (+0) | agrees |
| reltol 0.0001, search_step 1 ns | 23.66 | -0.109863 (+0.0488) FAIL | differs |
| reltol 0.0001, search_step 2 ns | 22.75 | -0.134277 (+0.0244) FAIL | differs |
| reltol 0.0001, search_step 5 ns | 22.05 | -0.134277 (+0.0244) FAIL | differs |
| reltol 0.0003, search_step 2 ns | 19.56 | -0.0366211 (+0.122) FAIL | differs |
| reltol 1e-05, search_step 2 ns | 37.62 | -0.158691 (+0) | agrees |
| reltol 1e-05, search_step 5 ns | 38.62 | -0.134277 (+0.0244) FAIL | differs |
| reltol 0.0001, search_step 0.025 ns | 195.7 | -0.158691 (+0) | agrees |


## dynamic

The dynamic bench whole: its search and 30 cycles, on the reduced netlist. Bounds: offset_mv within 0.01, t_dec_alternating_ns within 1% or 0.02, energy_pj within 0.5%, kickback_mv within 2.0%, failed_cycles within 1 cycle. Each cell gives the figure and its difference from the reference.

At tt:

| Setting | CPU-s | offset_mv | t_dec_alternating_ns | energy_pj | kickback_mv | failed_cycles | Verdict |
|---|---|---|---|---|---|---|---|
| reltol 1e-05, search_step 0.025 ns, cycle_step 0.02 ns (reference) | 463.6 | -1.74561 | 1.8265 | 3.6285 | 13.2796 | 0 | reference |
| reltol 0.001, search_step 0.1 ns, cycle_step 0.05 ns | 184.7 | -1.72119 (+0.0244) FAIL | 1.8267 (+0.0002) | 3.63296 (+0.00446) | 12.855 (-0.425) FAIL | 0 (+0) | differs |
| reltol 0.0001, search_step 2 ns, cycle_step 1 ns | 51.4 | -1.72119 (+0.0244) FAIL | 1.8025 (-0.024) FAIL | 3.61504 (-0.0135) | 12.9456 (-0.334) FAIL | 0 (+0) | differs |
| reltol 0.0001, search_step 2 ns, cycle_step 0.5 ns | 57.53 | -1.72119 (+0.0244) FAIL | 1.8018 (-0.0247) FAIL | 3.61618 (-0.0123) | 12.9647 (-0.315) FAIL | 0 (+0) | differs |
| reltol 0.0001, search_step 2 ns, cycle_step 0.2 ns | 70.61 | -1.72119 (+0.0244) FAIL | 1.7968 (-0.0297) FAIL | 3.61602 (-0.0125) | 13.0585 (-0.221) | 0 (+0) | differs |
| reltol 0.0001, search_step 0.5 ns, cycle_step 0.5 ns | 64.57 | -1.72119 (+0.0244) FAIL | 1.8018 (-0.0247) FAIL | 3.61618 (-0.0123) | 12.9647 (-0.315) FAIL | 0 (+0) | differs |
| reltol 0.0001, search_step 0.5 ns, cycle_step 0.2 ns | 89.94 | -1.72119 (+0.0244) FAIL | 1.7968 (-0.0297) FAIL | 3.61602 (-0.0125) | 13.0585 (-0.221) | 0 (+0) | differs |
| reltol 0.0001, search_step 0.5 ns, cycle_step 0.1 ns | 121.7 | -1.72119 (+0.0244) FAIL | 1.8123 (-0.0142) | 3.62519 (-0.00331) | 13.0366 (-0.243) | 0 (+0) | differs |
| reltol 0.0001, search_step 0.1 ns, cycle_step 0.1 ns | 158.5 | -1.74561 (+0) | 1.8096 (-0.0169) | 3.62346 (-0.00504) | 13.0446 (-0.235) | 0 (+0) | agrees |
| reltol 1e-05, search_step 2 ns, cycle_step 2 ns | 94.68 | -1.74561 (+0) | 1.8198 (-0.0067) | 3.62572 (-0.00278) | 13.2411 (-0.0385) | 0 (+0) | agrees |
| reltol 1e-05, search_step 2 ns, cycle_step 1 ns | 89.99 | -1.74561 (+0) | 1.8204 (-0.0061) | 3.62539 (-0.00311) | 13.2615 (-0.0181) | 0 (+0) | agrees |
| reltol 1e-05, search_step 2 ns, cycle_step 0.5 ns | 87.06 | -1.74561 (+0) | 1.8198 (-0.0067) | 3.6249 (-0.0036) | 13.2467 (-0.0329) | 0 (+0) | agrees |
| reltol 1e-05, search_step 1 ns, cycle_step 1 ns | 88.11 | -1.74561 (+0) | 1.8204 (-0.0061) | 3.62539 (-0.00311) | 13.2615 (-0.0181) | 0 (+0) | agrees |
| reltol 0.0001, search_step 0.025 ns, cycle_step 0.02 ns | 517.4 | -1.74561 (+0) | 1.8265 (+0) | 3.6283 (-0.0002) | 13.2449 (-0.0347) | 0 (+0) | agrees |

At ss_hot:

| Setting | CPU-s | offset_mv | t_dec_alternating_ns | energy_pj | kickback_mv | failed_cycles | Verdict |
|---|---|---|---|---|---|---|---|
| reltol 1e-05, search_step 0.025 ns, cycle_step 0.02 ns (reference) | 477.3 | -0.183105 | 2.3869 | 3.56465 | 11.0666 | 1 | reference |
| reltol 0.001, search_step 0.1 ns, cycle_step 0.05 ns | 192.4 | -0.183105 (+0) | 2.384 (-0.0029) | 3.56546 (+0.00081) | 11.0295 (-0.0371) | 1 (+0) | agrees |
| reltol 0.0001, search_step 2 ns, cycle_step 1 ns | 50.75 | -0.183105 (+0) | 2.3502 (-0.0367) FAIL | 3.55187 (-0.0128) | 10.7844 (-0.282) FAIL | 1 (+0) | differs |
| reltol 0.0001, search_step 2 ns, cycle_step 0.5 ns | 55.41 | -0.183105 (+0) | 2.3552 (-0.0317) FAIL | 3.55547 (-0.00918) | 10.8063 (-0.26) FAIL | 1 (+0) | differs |
| reltol 0.0001, search_step 2 ns, cycle_step 0.2 ns | 74.9 | -0.183105 (+0) | 2.3476 (-0.0393) FAIL | 3.55017 (-0.0145) | 10.8423 (-0.224) FAIL | 1 (+0) | differs |
| reltol 0.0001, search_step 0.5 ns, cycle_step 0.5 ns | 65.49 | -0.183105 (+0) | 2.3552 (-0.0317) FAIL | 3.55547 (-0.00918) | 10.8063 (-0.26) FAIL | 1 (+0) | differs |
| reltol 0.0001, search_step 0.5 ns, cycle_step 0.2 ns | 87.42 | -0.183105 (+0) | 2.3476 (-0.0393) FAIL | 3.55017 (-0.0145) | 10.8423 (-0.224) FAIL | 1 (+0) | differs |
| reltol 0.0001, search_step 0.5 ns, cycle_step 0.1 ns | 122.5 | -0.183105 (+0) | 2.371 (-0.0159) | 3.55881 (-0.00584) | 10.6385 (-0.428) FAIL | 1 (+0) | differs |
| reltol 0.0001, search_step 0.1 ns, cycle_step 0.1 ns | 161.2 | -0.183105 (+0) | 2.371 (-0.0159) | 3.55881 (-0.00584) | 10.6385 (-0.428) FAIL | 1 (+0) | differs |
| reltol 1e-05, search_step 2 ns, cycle_step 2 ns | 78.48 | -0.183105 (+0) | 2.3766 (-0.0103) | 3.56058 (-0.00407) | 11.0243 (-0.0423) | 1 (+0) | agrees |
| reltol 1e-05, search_step 2 ns, cycle_step 1 ns | 86.46 | -0.183105 (+0) | 2.3768 (-0.0101) | 3.56029 (-0.00436) | 10.9764 (-0.0902) | 1 (+0) | agrees |
| reltol 1e-05, search_step 2 ns, cycle_step 0.5 ns | 90.09 | -0.183105 (+0) | 2.3769 (-0.01) | 3.5606 (-0.00405) | 11.0295 (-0.0371) | 1 (+0) | agrees |
| reltol 1e-05, search_step 1 ns, cycle_step 1 ns | 79.5 | -0.183105 (+0) | 2.3768 (-0.0101) | 3.56029 (-0.00436) | 10.9764 (-0.0902) | 1 (+0) | agrees |
| reltol 0.0001, search_step 0.025 ns, cycle_step 0.02 ns | 481.5 | -0.183105 (+0) | 2.3868 (-0.0001) | 3.56484 (+0.00019) | 11.0678 (+0.0012) | 1 (+0) | agrees |


## ramp

The slow-ramp check's ramp of 60 cycles over 1.2 mV about the trip point, on the reduced netlist. Bounds: trip_mv within 0.01, flips within 1 cycle. Each cell gives the figure and its difference from the reference.

At tt:

| Setting | CPU-s | trip_mv | flips | Verdict |
|---|---|---|---|---|
| reltol 1e-05, ramp_step 0.025 ns (reference) | 656.9 | -1.73119 | 1 | reference |
| reltol 0.001, ramp_step 0.1 ns | 146.7 | -1.69119 (+0.04) FAIL | 1 (+0) | differs |
| reltol 0.0001, ramp_step 1 ns | 56.33 | -1.71119 (+0.02) FAIL | 1 (+0) | differs |
| reltol 0.0001, ramp_step 2 ns | 49.46 | -1.71119 (+0.02) FAIL | 1 (+0) | differs |
| reltol 0.0001, ramp_step 5 ns | 45.14 | -1.71119 (+0.02) FAIL | 1 (+0) | differs |
| reltol 1e-05, ramp_step 2 ns | 86.82 | -1.73119 (+0) | 1 (+0) | agrees |
| reltol 1e-05, ramp_step 5 ns | 79.92 | -1.73119 (+0) | 1 (+0) | agrees |
| reltol 0.0001, ramp_step 0.025 ns | 596.3 | -1.71119 (+0.02) FAIL | 1 (+0) | differs |

At ss_hot:

| Setting | CPU-s | trip_mv | flips | Verdict |
|---|---|---|---|---|
| reltol 1e-05, ramp_step 0.025 ns (reference) | 633.4 | -0.208691 | 1 | reference |
| reltol 0.001, ramp_step 0.1 ns | 146.7 | -0.228691 (-0.02) FAIL | 1 (+0) | differs |
| reltol 0.0001, ramp_step 1 ns | 53 | -0.208691 (+0) | 1 (+0) | agrees |
| reltol 0.0001, ramp_step 2 ns | 49.32 | -0.208691 (+0) | 1 (+0) | agrees |
| reltol 0.0001, ramp_step 5 ns | 43.55 | -0.208691 (+0) | 1 (+0) | agrees |
| reltol 1e-05, ramp_step 2 ns | 87.73 | -0.208691 (+0) | 1 (+0) | agrees |
| reltol 1e-05, ramp_step 5 ns | 77.29 | -0.208691 (+0) | 1 (+0) | agrees |
| reltol 0.0001, ramp_step 0.025 ns | 634.8 | -0.208691 (+0) | 1 (+0) | agrees |
