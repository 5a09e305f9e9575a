# Convergence study

Each bench and each check that simulates was run at candidate settings of the transient tolerance (reltol) and of its largest time steps, and at a reference of reltol 1e-05 with a step of 0.025 ns (0.02 ns for the dynamic bench's cycles), at tt and ss_hot, 0.8 V common mode and mismatch sample 1, one ngspice process and one thread a run, on the netlist that the bench or check takes in CI. A setting is taken when it agrees with the reference on every figure at both corners, and of those the one of least CPU time, summed over the corners. The CPU seconds are each run's own, with 6 runs side by side, one a core.

The reference's steps at reltol 0.0001 are the last candidate of each case. At that tolerance the latch check's counts at tt differed from those at 1e-5 by up to 3 cycles at every step run, while reltol 1e-5 at 0.025 and 0.5 ns and reltol 1e-6 at 1 ns agreed within one cycle at the four inputs nearest the trip point (runs outside this report), so the reference takes 1e-05. The first runs, whose trip points, noise sizing and levels the other runs take, ran at reltol 0.0001 with the reference's steps. The noise cases replace each trnoise current with one pwl record of Gaussian samples at the step and current that the bench's static case gives, drawn by numpy from a fixed seed, so that every setting sees the same noise.

Written by `anofit convergence comparator --out reports/convergence.md --reuse`.

| Input | sha256, first 16 digits |
|---|---|
| build/extracted/comparator.spice | 260c4b59027ee7ee |
| build/designs/comparator/comparator.spice | f56c19d2a944f182 |
| designs/comparator/benches/offset.sp | 37a4319a8686563e |
| designs/comparator/benches/dynamic.sp | 18319460a0a38e60 |
| designs/comparator/benches/noise.sp | f70919927f571f83 |
| designs/comparator/checks/ramp.sp | b60cec30e3a7a0c7 |
| designs/comparator/checks/noise_cycles.sp | f519e0479437a911 |

## Settings taken

| Case | Netlist | Setting taken | CPU-s, both corners | Reference CPU-s |
|---|---|---|---|---|
| offset | extracted | reltol 0.0001, search_step 2 ns | 31.85 | 328.3 |
| dynamic | extracted | reltol 1e-05, search_step 2 ns, cycle_step 2 ns | 95.57 | 765.2 |
| noise | extracted | reltol 1e-05, search_step 2 ns, cycle_step 2 ns | 724.6 | 4120 |
| ramp | extracted | reltol 0.0001, ramp_step 5 ns | 60.67 | 934.9 |
| noise_static | schematic | reltol 0.0001, static_step 2 ns | 19.72 | 352.1 |
| noise_erf | schematic | reltol 1e-05, max_step 2 ns | 607.7 | 4186 |
| noise_latch | schematic | reltol 1e-05, max_step 2 ns | 2174 | 3039 |

## offset

The offset bench's 13-step search, on the extracted netlist. Bounds: offset_mv within 0.01. Each cell gives the figure and its difference from the reference.

At tt:

| Setting | CPU-s | offset_mv | Verdict |
|---|---|---|---|
| reltol 1e-05, search_step 0.025 ns (reference) | 168.5 | -3.55225 | reference |
| reltol 0.001, search_step 0.1 ns | 40.45 | -3.50342 (+0.0488) FAIL | differs |
| reltol 0.0001, search_step 1 ns | 18.04 | -3.55225 (+0) | agrees |
| reltol 0.0001, search_step 2 ns | 16.23 | -3.55225 (+0) | agrees |
| reltol 0.0001, search_step 5 ns | 15.12 | -3.55225 (+0) | agrees |
| reltol 0.0003, search_step 2 ns | 14.28 | -3.55225 (+0) | agrees |
| reltol 1e-05, search_step 2 ns | 24.95 | -3.55225 (+0) | agrees |
| reltol 1e-05, search_step 5 ns | 25.54 | -3.55225 (+0) | agrees |
| reltol 0.0001, search_step 0.025 ns | 159 | -3.55225 (+0) | agrees |

At ss_hot:

| Setting | CPU-s | offset_mv | Verdict |
|---|---|---|---|
| reltol 1e-05, search_step 0.025 ns (reference) | 159.7 | -1.18408 | reference |
| reltol 0.001, search_step 0.1 ns | 43.56 | -1.15967 (+0.0244) FAIL | differs |
| reltol 0.0001, search_step 1 ns | 17.86 | -1.2085 (-0.0244) FAIL | differs |
| reltol 0.0001, search_step 2 ns | 15.62 | -1.18408 (+0) | agrees |
| reltol 0.0001, search_step 5 ns | 14.25 | -1.15967 (+0.0244) FAIL | differs |
| reltol 0.0003, search_step 2 ns | 13.81 | -1.25732 (-0.0732) FAIL | differs |
| reltol 1e-05, search_step 2 ns | 24.18 | -1.18408 (+0) | agrees |
| reltol 1e-05, search_step 5 ns | 23.94 | -1.18408 (+0) | agrees |
| reltol 0.0001, search_step 0.025 ns | 156.6 | -1.18408 (+0) | agrees |


## dynamic

The dynamic bench whole: its search and 26 cycles, on the extracted netlist. Bounds: offset_mv within 0.01, t_dec_alternating_ns within 1% or 0.02, energy_pj within 0.5%, kickback_mv within 2.0%, failed_cycles within 1 cycle. Each cell gives the figure and its difference from the reference.

At tt:

| Setting | CPU-s | offset_mv | t_dec_alternating_ns | energy_pj | kickback_mv | failed_cycles | Verdict |
|---|---|---|---|---|---|---|---|
| reltol 1e-05, search_step 0.025 ns, cycle_step 0.02 ns (reference) | 391.2 | -3.55225 | 1.7998 | 3.18611 | 10.5214 | 7 | reference |
| reltol 0.001, search_step 0.1 ns, cycle_step 0.05 ns | 120 | -3.52783 (+0.0244) FAIL | 1.8004 (+0.0006) | 3.18915 (+0.00304) | 10.5265 (+0.0051) | 7 (+0) | differs |
| reltol 0.0001, search_step 2 ns, cycle_step 1 ns | 32.67 | -3.57666 (-0.0244) FAIL | 1.7565 (-0.0433) FAIL | 3.16806 (-0.0181) FAIL | 10.4332 (-0.0882) | 8 (+1) | differs |
| reltol 0.0001, search_step 2 ns, cycle_step 0.5 ns | 35.92 | -3.57666 (-0.0244) FAIL | 1.7626 (-0.0372) FAIL | 3.17229 (-0.0138) | 10.4699 (-0.0515) | 8 (+1) | differs |
| reltol 0.0001, search_step 2 ns, cycle_step 0.2 ns | 46.57 | -3.57666 (-0.0244) FAIL | 1.7601 (-0.0397) FAIL | 3.17112 (-0.015) | 10.2341 (-0.287) FAIL | 8 (+1) | differs |
| reltol 0.0001, search_step 0.5 ns, cycle_step 0.5 ns | 40.54 | -3.57666 (-0.0244) FAIL | 1.7626 (-0.0372) FAIL | 3.17229 (-0.0138) | 10.4699 (-0.0515) | 8 (+1) | differs |
| reltol 0.0001, search_step 0.5 ns, cycle_step 0.2 ns | 62.22 | -3.57666 (-0.0244) FAIL | 1.7601 (-0.0397) FAIL | 3.17112 (-0.015) | 10.2341 (-0.287) FAIL | 8 (+1) | differs |
| reltol 0.0001, search_step 0.5 ns, cycle_step 0.1 ns | 72.73 | -3.57666 (-0.0244) FAIL | 1.779 (-0.0208) FAIL | 3.18052 (-0.00559) | 10.4384 (-0.083) | 8 (+1) | differs |
| reltol 0.0001, search_step 0.1 ns, cycle_step 0.1 ns | 99.77 | -3.55225 (+0) | 1.7825 (-0.0173) | 3.18156 (-0.00455) | 10.4835 (-0.0379) | 7 (+0) | agrees |
| reltol 1e-05, search_step 2 ns, cycle_step 2 ns | 49.23 | -3.55225 (+0) | 1.7919 (-0.0079) | 3.18221 (-0.0039) | 10.5343 (+0.0129) | 7 (+0) | agrees |
| reltol 1e-05, search_step 2 ns, cycle_step 1 ns | 50.6 | -3.55225 (+0) | 1.7921 (-0.0077) | 3.18209 (-0.00402) | 10.5343 (+0.0129) | 7 (+0) | agrees |
| reltol 1e-05, search_step 2 ns, cycle_step 0.5 ns | 59.05 | -3.55225 (+0) | 1.7921 (-0.0077) | 3.18202 (-0.00409) | 10.5343 (+0.0129) | 7 (+0) | agrees |
| reltol 1e-05, search_step 1 ns, cycle_step 1 ns | 55.66 | -3.55225 (+0) | 1.7921 (-0.0077) | 3.18209 (-0.00402) | 10.5343 (+0.0129) | 7 (+0) | agrees |
| reltol 0.0001, search_step 0.025 ns, cycle_step 0.02 ns | 389.6 | -3.55225 (+0) | 1.7998 (+0) | 3.18599 (-0.00012) | 10.5188 (-0.0026) | 7 (+0) | agrees |

At ss_hot:

| Setting | CPU-s | offset_mv | t_dec_alternating_ns | energy_pj | kickback_mv | failed_cycles | Verdict |
|---|---|---|---|---|---|---|---|
| reltol 1e-05, search_step 0.025 ns, cycle_step 0.02 ns (reference) | 374 | -1.2085 | 2.3494 | 3.10492 | 8.97224 | 8 | reference |
| reltol 0.001, search_step 0.1 ns, cycle_step 0.05 ns | 124.1 | -1.18408 (+0.0244) FAIL | 2.3513 (+0.0019) | 3.10556 (+0.00064) | 8.89854 (-0.0737) | 8 (+0) | differs |
| reltol 0.0001, search_step 2 ns, cycle_step 1 ns | 31.71 | -1.2085 (+0) | 2.3091 (-0.0403) FAIL | 3.0881 (-0.0168) FAIL | 8.88855 (-0.0837) | 8 (+0) | differs |
| reltol 0.0001, search_step 2 ns, cycle_step 0.5 ns | 35.67 | -1.2085 (+0) | 2.3084 (-0.041) FAIL | 3.09168 (-0.0132) | 8.85197 (-0.12) | 8 (+0) | differs |
| reltol 0.0001, search_step 2 ns, cycle_step 0.2 ns | 48.09 | -1.2085 (+0) | 2.304 (-0.0454) FAIL | 3.08721 (-0.0177) FAIL | 8.90128 (-0.071) | 8 (+0) | differs |
| reltol 0.0001, search_step 0.5 ns, cycle_step 0.5 ns | 40.95 | -1.23291 (-0.0244) FAIL | 2.3045 (-0.0449) FAIL | 3.09202 (-0.0129) | 8.76394 (-0.208) FAIL | 8 (+0) | differs |
| reltol 0.0001, search_step 0.5 ns, cycle_step 0.2 ns | 58.6 | -1.23291 (-0.0244) FAIL | 2.3 (-0.0494) FAIL | 3.08758 (-0.0173) FAIL | 8.90813 (-0.0641) | 8 (+0) | differs |
| reltol 0.0001, search_step 0.5 ns, cycle_step 0.1 ns | 77.73 | -1.23291 (-0.0244) FAIL | 2.3277 (-0.0217) | 3.09942 (-0.0055) | 8.91713 (-0.0551) | 8 (+0) | differs |
| reltol 0.0001, search_step 0.1 ns, cycle_step 0.1 ns | 102 | -1.2085 (+0) | 2.3327 (-0.0167) | 3.09908 (-0.00584) | 8.92701 (-0.0452) | 8 (+0) | agrees |
| reltol 1e-05, search_step 2 ns, cycle_step 2 ns | 46.34 | -1.2085 (+0) | 2.3379 (-0.0115) | 3.09978 (-0.00514) | 8.90469 (-0.0675) | 8 (+0) | agrees |
| reltol 1e-05, search_step 2 ns, cycle_step 1 ns | 53.18 | -1.2085 (+0) | 2.3387 (-0.0107) | 3.10006 (-0.00486) | 8.95043 (-0.0218) | 8 (+0) | agrees |
| reltol 1e-05, search_step 2 ns, cycle_step 0.5 ns | 56.68 | -1.2085 (+0) | 2.3389 (-0.0105) | 3.10052 (-0.0044) | 8.95026 (-0.022) | 8 (+0) | agrees |
| reltol 1e-05, search_step 1 ns, cycle_step 1 ns | 54.72 | -1.2085 (+0) | 2.3387 (-0.0107) | 3.10006 (-0.00486) | 8.95043 (-0.0218) | 8 (+0) | agrees |
| reltol 0.0001, search_step 0.025 ns, cycle_step 0.02 ns | 375.2 | -1.2085 (+0) | 2.3493 (-0.0001) | 3.105 (+8e-05) | 8.958 (-0.0142) | 8 (+0) | agrees |


## noise

The noise bench's search, and its 5 inputs of 60 cycles with one pwl noise record, on the extracted netlist. Bounds: noise_trip_mv within 0.01, ones_0 within 1 cycle, ones_1 within 1 cycle, ones_2 within 1 cycle, ones_3 within 1 cycle, ones_4 within 1 cycle. Each cell gives the figure and its difference from the reference.

At tt:

| Setting | CPU-s | noise_trip_mv | ones_0 | ones_1 | ones_2 | ones_3 | ones_4 | Verdict |
|---|---|---|---|---|---|---|---|---|
| reltol 1e-05, search_step 0.025 ns, cycle_step 0.025 ns (reference) | 2089 | -3.55225 | 2 | 13 | 33 | 48 | 59 | reference |
| reltol 0.001, search_step 0.1 ns, cycle_step 0.1 ns | 553.4 | -3.52783 (+0.0244) FAIL | 1 (-1) | 11 (-2) FAIL | 30 (-3) FAIL | 44 (-4) FAIL | 58 (-1) | differs |
| reltol 0.0001, search_step 2 ns, cycle_step 2 ns | 203.2 | -3.57666 (-0.0244) FAIL | 2 (+0) | 13 (+0) | 33 (+0) | 48 (+0) | 59 (+0) | differs |
| reltol 0.0001, search_step 2 ns, cycle_step 1 ns | 246.1 | -3.57666 (-0.0244) FAIL | 2 (+0) | 13 (+0) | 33 (+0) | 48 (+0) | 59 (+0) | differs |
| reltol 0.0001, search_step 2 ns, cycle_step 0.5 ns | 295.5 | -3.57666 (-0.0244) FAIL | 2 (+0) | 13 (+0) | 33 (+0) | 48 (+0) | 59 (+0) | differs |
| reltol 1e-05, search_step 2 ns, cycle_step 2 ns | 363.3 | -3.55225 (+0) | 2 (+0) | 13 (+0) | 33 (+0) | 48 (+0) | 59 (+0) | agrees |
| reltol 1e-05, search_step 2 ns, cycle_step 1 ns | 384 | -3.55225 (+0) | 2 (+0) | 13 (+0) | 31 (-2) FAIL | 48 (+0) | 59 (+0) | differs |
| reltol 1e-05, search_step 1 ns, cycle_step 1 ns | 354.2 | -3.55225 (+0) | 2 (+0) | 13 (+0) | 31 (-2) FAIL | 48 (+0) | 59 (+0) | differs |
| reltol 0.0001, search_step 0.025 ns, cycle_step 0.025 ns | 1879 | -3.55225 (+0) | 2 (+0) | 13 (+0) | 33 (+0) | 48 (+0) | 59 (+0) | agrees |

At ss_hot:

| Setting | CPU-s | noise_trip_mv | ones_0 | ones_1 | ones_2 | ones_3 | ones_4 | Verdict |
|---|---|---|---|---|---|---|---|---|
| reltol 1e-05, search_step 0.025 ns, cycle_step 0.025 ns (reference) | 2031 | -1.2085 | 4 | 12 | 28 | 49 | 57 | reference |
| reltol 0.001, search_step 0.1 ns, cycle_step 0.1 ns | 561.2 | -1.18408 (+0.0244) FAIL | 3 (-1) | 11 (-1) | 22 (-6) FAIL | 45 (-4) FAIL | 57 (+0) | differs |
| reltol 0.0001, search_step 2 ns, cycle_step 2 ns | 204.4 | -1.2085 (+0) | 5 (+1) | 14 (+2) FAIL | 32 (+4) FAIL | 49 (+0) | 57 (+0) | differs |
| reltol 0.0001, search_step 2 ns, cycle_step 1 ns | 256.9 | -1.2085 (+0) | 5 (+1) | 13 (+1) | 33 (+5) FAIL | 49 (+0) | 57 (+0) | differs |
| reltol 0.0001, search_step 2 ns, cycle_step 0.5 ns | 289.8 | -1.2085 (+0) | 5 (+1) | 12 (+0) | 31 (+3) FAIL | 49 (+0) | 57 (+0) | differs |
| reltol 1e-05, search_step 2 ns, cycle_step 2 ns | 361.3 | -1.2085 (+0) | 4 (+0) | 11 (-1) | 28 (+0) | 49 (+0) | 57 (+0) | agrees |
| reltol 1e-05, search_step 2 ns, cycle_step 1 ns | 342.5 | -1.2085 (+0) | 4 (+0) | 11 (-1) | 28 (+0) | 49 (+0) | 57 (+0) | agrees |
| reltol 1e-05, search_step 1 ns, cycle_step 1 ns | 339.7 | -1.2085 (+0) | 4 (+0) | 11 (-1) | 28 (+0) | 49 (+0) | 57 (+0) | agrees |
| reltol 0.0001, search_step 0.025 ns, cycle_step 0.025 ns | 1881 | -1.2085 (+0) | 4 (+0) | 11 (-1) | 28 (+0) | 49 (+0) | 57 (+0) | agrees |


## ramp

The slow-ramp check's ramp of 60 cycles over 1.2 mV about the trip point, on the extracted netlist. Bounds: trip_mv within 0.01, flips within 1 cycle. Each cell gives the figure and its difference from the reference.

At tt:

| Setting | CPU-s | trip_mv | flips | Verdict |
|---|---|---|---|---|
| reltol 1e-05, ramp_step 0.025 ns (reference) | 478.4 | -3.54225 | 1 | reference |
| reltol 0.001, ramp_step 0.1 ns | 104.9 | -3.50225 (+0.04) FAIL | 1 (+0) | differs |
| reltol 0.0001, ramp_step 1 ns | 38.17 | -3.54225 (+0) | 1 (+0) | agrees |
| reltol 0.0001, ramp_step 2 ns | 33.67 | -3.54225 (+0) | 1 (+0) | agrees |
| reltol 0.0001, ramp_step 5 ns | 31.51 | -3.54225 (+0) | 1 (+0) | agrees |
| reltol 1e-05, ramp_step 2 ns | 62.46 | -3.54225 (+0) | 1 (+0) | agrees |
| reltol 1e-05, ramp_step 5 ns | 60.7 | -3.52225 (+0.02) FAIL | 1 (+0) | differs |
| reltol 0.0001, ramp_step 0.025 ns | 432.2 | -3.54225 (+0) | 1 (+0) | agrees |

At ss_hot:

| Setting | CPU-s | trip_mv | flips | Verdict |
|---|---|---|---|---|
| reltol 1e-05, ramp_step 0.025 ns (reference) | 456.5 | -1.15408 | 1 | reference |
| reltol 0.001, ramp_step 0.1 ns | 116.3 | -1.13408 (+0.02) FAIL | 1 (+0) | differs |
| reltol 0.0001, ramp_step 1 ns | 36.01 | -1.17408 (-0.02) FAIL | 1 (+0) | differs |
| reltol 0.0001, ramp_step 2 ns | 33.49 | -1.15408 (+0) | 1 (+0) | agrees |
| reltol 0.0001, ramp_step 5 ns | 29.16 | -1.15408 (+0) | 1 (+0) | agrees |
| reltol 1e-05, ramp_step 2 ns | 60.33 | -1.15408 (+0) | 1 (+0) | agrees |
| reltol 1e-05, ramp_step 5 ns | 56.86 | -1.15408 (+0) | 1 (+0) | agrees |
| reltol 0.0001, ramp_step 0.025 ns | 429.9 | -1.15408 (+0) | 1 (+0) | agrees |


## noise_static

The static noise check's 21 us with clk low and one pwl noise record, on the schematic netlist. Bounds: static_rms_mv within 1.0%. Each cell gives the figure and its difference from the reference.

At tt:

| Setting | CPU-s | static_rms_mv | Verdict |
|---|---|---|---|
| reltol 1e-05, static_step 0.025 ns (reference) | 182.2 | 0.995516 | reference |
| reltol 0.001, static_step 0.1 ns | 56.63 | 0.995527 (+1.1e-05) | agrees |
| reltol 0.0001, static_step 0.5 ns | 17.04 | 0.995505 (-1.1e-05) | agrees |
| reltol 0.0001, static_step 1 ns | 11.62 | 0.995462 (-5.4e-05) | agrees |
| reltol 0.0001, static_step 2 ns | 11.04 | 0.995401 (-0.000115) | agrees |
| reltol 1e-05, static_step 1 ns | 12.26 | 0.995462 (-5.4e-05) | agrees |
| reltol 1e-05, static_step 2 ns | 11.05 | 0.995401 (-0.000115) | agrees |
| reltol 0.0001, static_step 0.025 ns | 174.4 | 0.995516 (+0) | agrees |

At ss_hot:

| Setting | CPU-s | static_rms_mv | Verdict |
|---|---|---|---|
| reltol 1e-05, static_step 0.025 ns (reference) | 169.9 | 1.02983 | reference |
| reltol 0.001, static_step 0.1 ns | 52.21 | 1.02984 (+1e-05) | agrees |
| reltol 0.0001, static_step 0.5 ns | 15.38 | 1.02988 (+5e-05) | agrees |
| reltol 0.0001, static_step 1 ns | 11.11 | 1.02991 (+8e-05) | agrees |
| reltol 0.0001, static_step 2 ns | 8.68 | 1.02986 (+3e-05) | agrees |
| reltol 1e-05, static_step 1 ns | 12.15 | 1.02991 (+8e-05) | agrees |
| reltol 1e-05, static_step 2 ns | 9.086 | 1.02986 (+3e-05) | agrees |
| reltol 0.0001, static_step 0.025 ns | 170.7 | 1.02983 (+0) | agrees |


## noise_erf

The erf check's 9 inputs of 200 cycles with one pwl noise record, on the schematic netlist. Bounds: ones_0 within 1 cycle, ones_1 within 1 cycle, ones_2 within 1 cycle, ones_3 within 1 cycle, ones_4 within 1 cycle, ones_5 within 1 cycle, ones_6 within 1 cycle, ones_7 within 1 cycle, ones_8 within 1 cycle. Each cell gives the figure and its difference from the reference.

At tt:

| Setting | CPU-s | ones_0 | ones_1 | ones_2 | ones_3 | ones_4 | ones_5 | ones_6 | ones_7 | ones_8 | Verdict |
|---|---|---|---|---|---|---|---|---|---|---|---|
| reltol 1e-05, max_step 0.025 ns (reference) | 2121 | 5 | 12 | 28 | 54 | 114 | 146 | 172 | 192 | 197 | reference |
| reltol 0.001, max_step 0.1 ns | 502 | 23 (+18) FAIL | 43 (+31) FAIL | 95 (+67) FAIL | 134 (+80) FAIL | 163 (+49) FAIL | 187 (+41) FAIL | 194 (+22) FAIL | 197 (+5) FAIL | 198 (+1) | differs |
| reltol 0.0001, max_step 0.5 ns | 277.7 | 5 (+0) | 12 (+0) | 27 (-1) | 55 (+1) | 113 (-1) | 145 (-1) | 172 (+0) | 192 (+0) | 197 (+0) | agrees |
| reltol 0.0001, max_step 1 ns | 234 | 5 (+0) | 11 (-1) | 27 (-1) | 55 (+1) | 111 (-3) FAIL | 147 (+1) | 172 (+0) | 192 (+0) | 197 (+0) | differs |
| reltol 0.0001, max_step 2 ns | 195.7 | 5 (+0) | 12 (+0) | 28 (+0) | 53 (-1) | 111 (-3) FAIL | 145 (-1) | 172 (+0) | 192 (+0) | 197 (+0) | differs |
| reltol 1e-05, max_step 1 ns | 350.5 | 5 (+0) | 12 (+0) | 28 (+0) | 55 (+1) | 114 (+0) | 147 (+1) | 171 (-1) | 192 (+0) | 197 (+0) | agrees |
| reltol 1e-05, max_step 2 ns | 319 | 5 (+0) | 12 (+0) | 28 (+0) | 55 (+1) | 114 (+0) | 147 (+1) | 172 (+0) | 192 (+0) | 197 (+0) | agrees |
| reltol 0.0001, max_step 0.025 ns | 1925 | 5 (+0) | 12 (+0) | 27 (-1) | 53 (-1) | 111 (-3) FAIL | 146 (+0) | 172 (+0) | 192 (+0) | 197 (+0) | differs |

At ss_hot:

| Setting | CPU-s | ones_0 | ones_1 | ones_2 | ones_3 | ones_4 | ones_5 | ones_6 | ones_7 | ones_8 | Verdict |
|---|---|---|---|---|---|---|---|---|---|---|---|
| reltol 1e-05, max_step 0.025 ns (reference) | 2065 | 6 | 16 | 31 | 62 | 101 | 139 | 161 | 182 | 194 | reference |
| reltol 0.001, max_step 0.1 ns | 501.7 | 1 (-5) FAIL | 3 (-13) FAIL | 3 (-28) FAIL | 4 (-58) FAIL | 4 (-97) FAIL | 10 (-129) FAIL | 20 (-141) FAIL | 32 (-150) FAIL | 62 (-132) FAIL | differs |
| reltol 0.0001, max_step 0.5 ns | 269.3 | 6 (+0) | 16 (+0) | 33 (+2) FAIL | 62 (+0) | 102 (+1) | 141 (+2) FAIL | 162 (+1) | 184 (+2) FAIL | 194 (+0) | differs |
| reltol 0.0001, max_step 1 ns | 199.3 | 6 (+0) | 16 (+0) | 31 (+0) | 62 (+0) | 104 (+3) FAIL | 141 (+2) FAIL | 162 (+1) | 184 (+2) FAIL | 193 (-1) | differs |
| reltol 0.0001, max_step 2 ns | 185.3 | 6 (+0) | 16 (+0) | 32 (+1) | 62 (+0) | 104 (+3) FAIL | 140 (+1) | 164 (+3) FAIL | 184 (+2) FAIL | 194 (+0) | differs |
| reltol 1e-05, max_step 1 ns | 324.3 | 6 (+0) | 16 (+0) | 31 (+0) | 62 (+0) | 101 (+0) | 140 (+1) | 161 (+0) | 182 (+0) | 194 (+0) | agrees |
| reltol 1e-05, max_step 2 ns | 288.7 | 6 (+0) | 16 (+0) | 31 (+0) | 62 (+0) | 101 (+0) | 140 (+1) | 161 (+0) | 182 (+0) | 194 (+0) | agrees |
| reltol 0.0001, max_step 0.025 ns | 1771 | 6 (+0) | 16 (+0) | 33 (+2) FAIL | 63 (+1) | 103 (+2) FAIL | 139 (+0) | 163 (+2) FAIL | 183 (+1) | 194 (+0) | differs |


## noise_latch

The latch check's 9 inputs of 80 cycles with its seeded noise at the latch's gates, on the schematic netlist. Bounds: ones_0 within 1 cycle, ones_1 within 1 cycle, ones_2 within 1 cycle, ones_3 within 1 cycle, ones_4 within 1 cycle, ones_5 within 1 cycle, ones_6 within 1 cycle, ones_7 within 1 cycle, ones_8 within 1 cycle. Each cell gives the figure and its difference from the reference.

At tt:

| Setting | CPU-s | ones_0 | ones_1 | ones_2 | ones_3 | ones_4 | ones_5 | ones_6 | ones_7 | ones_8 | Verdict |
|---|---|---|---|---|---|---|---|---|---|---|---|
| reltol 1e-05, max_step 0.025 ns (reference) | 1554 | 0 | 0 | 4 | 23 | 43 | 70 | 77 | 80 | 80 | reference |
| reltol 0.001, max_step 0.1 ns | 937.2 | 0 (+0) | 0 (+0) | 2 (-2) FAIL | 20 (-3) FAIL | 35 (-8) FAIL | 68 (-2) FAIL | 76 (-1) | 80 (+0) | 80 (+0) | differs |
| reltol 0.0001, max_step 0.5 ns | 994.3 | 0 (+0) | 0 (+0) | 3 (-1) | 21 (-2) FAIL | 40 (-3) FAIL | 70 (+0) | 76 (-1) | 80 (+0) | 80 (+0) | differs |
| reltol 0.0001, max_step 1 ns | 991.7 | 0 (+0) | 0 (+0) | 3 (-1) | 21 (-2) FAIL | 40 (-3) FAIL | 70 (+0) | 76 (-1) | 80 (+0) | 80 (+0) | differs |
| reltol 0.0001, max_step 2 ns | 983.3 | 0 (+0) | 0 (+0) | 3 (-1) | 21 (-2) FAIL | 40 (-3) FAIL | 70 (+0) | 76 (-1) | 80 (+0) | 80 (+0) | differs |
| reltol 1e-05, max_step 1 ns | 1100 | 0 (+0) | 0 (+0) | 4 (+0) | 23 (+0) | 43 (+0) | 70 (+0) | 77 (+0) | 80 (+0) | 80 (+0) | agrees |
| reltol 1e-05, max_step 2 ns | 1109 | 0 (+0) | 0 (+0) | 4 (+0) | 23 (+0) | 43 (+0) | 70 (+0) | 77 (+0) | 80 (+0) | 80 (+0) | agrees |
| reltol 0.0001, max_step 0.025 ns | 1453 | 0 (+0) | 0 (+0) | 3 (-1) | 21 (-2) FAIL | 40 (-3) FAIL | 70 (+0) | 76 (-1) | 80 (+0) | 80 (+0) | differs |

At ss_hot:

| Setting | CPU-s | ones_0 | ones_1 | ones_2 | ones_3 | ones_4 | ones_5 | ones_6 | ones_7 | ones_8 | Verdict |
|---|---|---|---|---|---|---|---|---|---|---|---|
| reltol 1e-05, max_step 0.025 ns (reference) | 1486 | 0 | 0 | 2 | 26 | 44 | 70 | 79 | 80 | 80 | reference |
| reltol 0.001, max_step 0.1 ns | 964.5 | 0 (+0) | 0 (+0) | 3 (+1) | 31 (+5) FAIL | 44 (+0) | 72 (+2) FAIL | 79 (+0) | 80 (+0) | 80 (+0) | differs |
| reltol 0.0001, max_step 0.5 ns | 1032 | 0 (+0) | 0 (+0) | 4 (+2) FAIL | 32 (+6) FAIL | 45 (+1) | 74 (+4) FAIL | 79 (+0) | 80 (+0) | 80 (+0) | differs |
| reltol 0.0001, max_step 1 ns | 1018 | 0 (+0) | 0 (+0) | 4 (+2) FAIL | 32 (+6) FAIL | 45 (+1) | 74 (+4) FAIL | 79 (+0) | 80 (+0) | 80 (+0) | differs |
| reltol 0.0001, max_step 2 ns | 1010 | 0 (+0) | 0 (+0) | 4 (+2) FAIL | 32 (+6) FAIL | 45 (+1) | 74 (+4) FAIL | 79 (+0) | 80 (+0) | 80 (+0) | differs |
| reltol 1e-05, max_step 1 ns | 1090 | 0 (+0) | 0 (+0) | 2 (+0) | 26 (+0) | 44 (+0) | 70 (+0) | 79 (+0) | 80 (+0) | 80 (+0) | agrees |
| reltol 1e-05, max_step 2 ns | 1065 | 0 (+0) | 0 (+0) | 2 (+0) | 26 (+0) | 44 (+0) | 70 (+0) | 79 (+0) | 80 (+0) | 80 (+0) | agrees |
| reltol 0.0001, max_step 0.025 ns | 1456 | 0 (+0) | 0 (+0) | 2 (+0) | 27 (+1) | 44 (+0) | 71 (+1) | 79 (+0) | 80 (+0) | 80 (+0) | agrees |
