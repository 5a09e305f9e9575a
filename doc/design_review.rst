Design review
=============

This is the project's review table. It holds the findings DR1 to DR24 of the design review of the plan and the
cases of the second review (SR1 to SR9), each with its failing case, its severity, the fix or the reason for
none, the test or run that covers it, and its status on main today. Severity is high when the failure signs off
a block that does not meet its specification or stops CI from reproducing what is committed, and medium when it
costs time or hides a figure without passing a bad block. The notes under the table give the measured figures.

.. list-table::
   :header-rows: 1
   :widths: 6 22 6 22 24 20

   * - Finding
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
     - Status
   * - DR1
     - The refinement added wiring capacitance from an extraction that a fresh CI checkout does not have, so CI
       could not reproduce the committed sizes.
     - high
     - A wiring load model in the layout module, batched trials told back in order, deterministic benches only,
       pinned packages, a record without times.
     - CI reproduces sizes.toml under [[rebuilt]]; a test of the wiring model against signoff's extracted
       wiring; two refinements with one seed write identical files. So far: seed.toml under [[rebuilt]],
       ``test_seed_twice_is_identical`` (tests/test_seed.py), ``test_wiring_model_by_hand``,
       ``test_wiring_model_against_magic`` (two metal2 wires 0.16, 1 and 4 um apart, extracted by Magic in the
       test), ``test_junction_matches_operating_point`` (tests/test_tables.py), the hand calculations of each
       decision-time equation, and ``make check-seed`` after signoff in CI, which compares the placement's wiring
       model with signoff's comparator.wiring_fF and the decision time with the longest decided 1 mV cycle.
     - Partly built. The wiring model (``anofit.seed.placement``) places today's sizes and the seed's, and CI
       rebuilds seed.toml from tables, equations and the seed's placement. With the cells' own metal, the
       coupling between facing edges and the n-well it gives 0.978 of the extracted wiring (note DR1). The
       decision-time equation gives 0.663 of the bench's time where 0.667 is needed (pending row
       checks:seed_equations). The refinement, its trial record and sizes.toml under [[rebuilt]] are not built.
   * - DR2
     - Generators wrote into committed paths, so [[rebuilt]] compared a file with itself. Views read signoff's
       output before signoff ran.
     - high
     - Every generator writes under build/, ``make promote`` copies into designs/, and [[rebuilt]] compares the
       two. The datasheet is written after signoff.
     - The netlist's [[rebuilt]] entry in signoff/comparator.toml and ``test_committed_equals_built``
       (tests/test_netlist.py); for the other views a fault-style test that edits a committed view.
     - Answered for the netlist. The other views and their fault test are not built yet.
   * - DR3
     - With the latch tail open the search never brackets, and a run that stopped there voided the fault
       instead of failing a row.
     - high
     - A search that does not bracket prints its range end (+-100 mV), and the dynamic bench then runs its
       cycles about 0 V and prints 50 ns. The tail is opened at its drain.
     - ``test_offset_past_range_prints_end``, ``test_no_bracket_prints_end`` and
       ``test_failed_decision_reads_50_ns`` (tests/test_benches.py); ``signoff run --only faults`` with
       open_tail and narrowed_input.
     - Bench side answered. The faults are not planted yet (pending rows faults:open_tail,
       faults:narrowed_input).
   * - DR4
     - The three-level probit collapsed to about zero for a quiet comparator, and each input source carried the
       full differential density.
     - high
     - Five levels at the trip point and +-1 and +-2 predicted sigmas, 60 cycles each, 9.99 for a fit that
       cannot be made, each source at the density divided by sqrt(2).
     - The fit's tests in tests/test_noise.py (separated data, all ones, all zeros, ones falling with the input,
       garbled and missing counts, a known sigma from seeded draws, the amplitude by hand); the bench on a
       stand-in of known noise (``test_noise_static_case_by_hand``, ``test_noise_counts_recover_the_sources``,
       ``test_noise_swapped_sense_gives_no_fit`` in tests/test_benches.py); the static-case check in CI
       (``make check-noise-static``, 10 %); the erf check in CI (``make check-noise-erf``, checks:noise_erf,
       ratio 0.6 to 1.6) with the erf fit's tests in tests/test_noise_checks.py (separated data, all ones, all
       zeros, ones falling, garbled and missing counts, a known sigma from seeded draws, ratios just outside 0.6
       and 1.6); reports/noise-scatter.md (``anofit noise-scatter comparator --runs 20 --jobs 6``, outside CI).
     - Answered in the bench, the static check, the erf check and the scatter report (note DR4). With the 1/f
       terms in the sources the noise row is met at all 15 points (note DR4); the latch share's second method
       still reads 0.500 of the equation (pending row checks:noise_latch).
   * - DR5
     - The refinement screened three points while the rows hold at five corners and five common modes, and the
       skew corners were mislabelled.
     - high
     - The refinement reads its points from the specification and accepts a winner only after it meets every
       design target at every point.
     - A test that the refinement's points equal the specification's; a test that a winner failing one point
       is rejected.
     - Not built yet. No test is written (pending rows anofit:refine, anofit:corners).
   * - DR6
     - The drift bench read every trip point at 27 C, because a reset restores the deck's temperature.
     - medium
     - A deck macro sets the temperature again after every reset, and the bench prints the three trip points.
     - A bench test with a planted input of known temperature coefficient.
     - Not built yet. No test is written (pending row study:drift).
   * - DR7
     - A 4 mV sigma budget fails a 30-sample judgement in most runs.
     - high
     - A design target of 2.9 mV true sigma at every common mode, and 60 samples of 3.0 mV or less for a winner.
     - reports/montecarlo.md from ``make montecarlo-report``; the seed's offset against the Monte Carlo sigma.
     - Report in place, target met at every common mode (note below). The seed check is not written yet
       (pending row checks:seed_equations).
   * - DR8
     - The plan's run counts did not fit the 60 minutes of CI.
     - high
     - The locked counts stay and each run is made cheaper: each deck's tolerance and largest steps from the
       convergence study, searches of 13 steps of 155 ns, the reduced supply meshes, the test stage on every core
       with nothing built twice and nothing that signoff repeats, the long studies outside CI, and each stage's
       wall and CPU seconds printed by CI.
     - The "stage NAME: N s, M CPU-s" lines of .ci/run, gathered in reports/ci-budget.md (2 and 6 cores, commit
       1c10295); reports/convergence.md and reports/convergence-reduced.md (``make convergence``);
       ``test_offset_search_step_against_reference`` and ``test_dynamic_cycles_step_against_reference``
       (tests/test_benches.py); ``test_search_against_former_search``; the cut-down deck's 1 % agreement test
       (tests/test_models.py); the benches on both netlists (tests/test_reduce.py).
     - Open. .ci/run on 2 cores (commit 1c10295) took 6,184 s and 12,020 CPU-s, 53 minutes past the 50 and 110
       CPU-minutes past the 90, before the faults, the drift samples, the refinement and the views. The reduction
       saves 1.3 to 1.5 times a run, and the tolerance that the study needs on the reduced netlist spends it
       again; its signoff stage took 4,293 s, most of it the noise bench (note DR8, reports/ci-budget.md, pending
       row anofit:ci_sizing). anofit's own runs do not use the cut-down deck yet.
   * - DR9
     - Without a seed in the header each reset drew a new mismatch sample, so a search chased a moving offset.
     - high
     - anofit's header sets ``.options seed`` in every run, and each Monte Carlo sample is its own process.
     - ``test_same_seed_same_offset`` and ``test_other_seed_other_offset`` (tests/test_benches.py).
     - Answered.
   * - DR10
     - The 0.25 mV recovery budget was measured nowhere: a residue of 0.9 mV after 1 V leaves 0.1 mV of
       overdrive, and the cycle at 1 mV still decides.
     - high
     - Four more dynamic-bench cycles after 1 V of each sign with 0.25 mV of the other sign, each wrong decision
       counted in failed_recovery and held at zero by a project check.
     - checks:recovery on signoff's report at every corner and common mode; a bench test on a stand-in with a
       planted 0.5 mV memory.
     - The dynamic bench's cycles 27 to 30 and failed_recovery; ``make check-recovery`` in CI (anofit/checks.py,
       tests/test_corner_checks.py: a count of 1, both orders of unequal counts, missing and garbled figures);
       ``test_recovery_cycles_catch_a_memory_that_the_1_mv_cycles_miss`` (a 0.50 mV memory fails both recovery
       cycles while every 1 mV cycle decides) and ``test_recovery_cycles_pass_a_memory_inside_the_budget`` (0.20
       mV) in tests/test_benches.py. Open: failed_recovery is 1 at 5 of 25 points in the signoff run of
       2026-12-27 (8 on the layout of commit ec1376e; pending row checks:recovery, note SR2).
   * - DR11
     - The hold was tested at one step time only, and a hold set by a weak pull-up is shortest at fast corners.
     - high
     - The datasheet states an input window (changes from the falling edge, settled 6 ns into reset), the bench
       steps at the window's end, and the crossing runs include ff, -40 C and 3.6 V.
     - The memory probes at 1 ns, 5 ns and during evaluation, and the crossing at ff, -40 C, 3.6 V.
     - The README states the window; the bench steps at its end. ``doc/probes/window.sh`` moves the step to 1 ns
       into reset and to 20 ns into the evaluation before it at tt, ff_cold and ss_hot and at ff, -40 C and 3.6 V
       (note SR2), and at the window's end at ff, -40 C and 3.6 V on today's layout (case SR9). The other
       crossings are not run (pending row study:crossings), and the datasheet is not written (views:datasheet).
   * - DR12
     - signoff samples the offset rows at tt only, so a trip point shifted at a slow corner is judged nowhere.
     - high
     - checks:offset_corners adds each corner's shift of the deterministic trip point to tt's sampled mean and
       3 sigma, and holds the sum within +-12 mV at every corner and common mode.
     - The check on signoff's report in CI, with a shift just past the limit in each direction and unequal
       shifts in both orders.
     - ``make check-offset-corners`` in CI (anofit/checks.py), with tests of sums of +-12.01 and +-11.99 mV,
       shifts of 3 and 5 mV of either sign in both orders, a mean of +0.74, shift of +2.49 and sigma of 2.55 mV
       against their sum of +10.88 mV, the no-bracket marker, and missing or garbled values and runs
       (tests/test_corner_checks.py). At ss_hot and 0.8 V the estimate kept tt's sigma and read +12.72 mV on the
       layout of commit ec1376e where that point's own samples gave +16.86 mV, so the sampled figure stands there
       (case SR6). Met at all 15 points in the signoff run of 2026-12-27, the widest -10.35 mV at that point.
   * - DR13
     - The noise stage alone would take the time that CI has left.
     - high
     - Time one extracted noise run at the step that its bandwidth sets before the bench is added, book it in
       the budget, and win the time first: the test stage on every core, the fine-step test on a cheaper case,
       nothing built or simulated twice.
     - reports/ci-budget.md: the stage lines of .ci/run on 2 cores and on every core, the noise bench's runs
       within the signoff stage, and the coming stages costed from reports/convergence.md.
     - Open. At the study's reltol of 1e-5 and 2 ns the noise bench's 15 runs took 250 to 366 s each in the
       2-core .ci/run of commit 79ec20b, about 4,560 CPU-s of the signoff stage's 6,624, against 479 to 530 s
       before; the noise bench alone uses 76 of the 90 CPU-minutes, so CI stays past 50 minutes on 2 cores
       (pending row anofit:ci_sizing).
   * - DR14
     - A cascode on the input pairs does not meet the recovery budget by itself, because the step's charge
       still reaches the folding nodes and outputs through it.
     - high
     - Only remedies that clear those nodes after the latest settled step (a hold across the window, or nodes
       driven at low impedance through the reset), each with its cost drawn.
     - The recovery check (DR10) and the memory probe on the extracted netlist.
     - The remedy is a hold across the window, and no cascode was drawn. Three drawn holds are in note SR2 with
       the memory table of the last one; memory that is even in the input's sign remains at slow corners and
       low common modes (pending rows comparator:spec:decision_time, checks:recovery).
   * - DR15
     - The stage budget booked the faults' repeated offset samples and dynamic runs too low. The reviewer's
       counts of 150 offset searches and 25 noise runs were wrong as written: the locked rows give 90 and 15.
     - medium
     - Every stage is estimated from per-run costs measured at the benches' new settings, and replaced by a
       timed run when it is built.
     - reports/ci-budget.md: the stage times of one .ci/run on 2 cores and one on every core, each with its
       commit, and the coming stages costed from reports/convergence.md.
     - Answered in reports/ci-budget.md: the built stages measured on 2 cores and on every core, and each coming
       stage costed from the study's per-run costs. The faults are not planted yet, so their stage is an
       estimate.
   * - DR16
     - CI was to rerun the last batch of the committed study, which a sampler made anew cannot resume, so CI's
       sizes.toml would differ on every landing.
     - high
     - CI runs the committed small study whole from its first trial with its seed and must produce sizes.toml
       exactly.
     - CI's refinement stage against the committed sizes.toml; a test that another seed gives another study.
     - Not built yet. No test is written (pending rows anofit:refine, anofit:ci_sizing).
   * - DR17
     - The static noise check ran where 1/f noise is under 5 % of the output power, so a 1/f term left out or
       wrong by a factor of 2 passed.
     - high
     - The static check at the point of the largest 1/f share, and a check of the bare 1/f source's
       periodogram against the density that sized it, within 10 %.
     - The 1/f source check in CI (``make check-noise-flicker``); ``test_doubled_flicker_amplitude_fails``,
       ``test_flicker_octave_just_past_ten_percent_either_way``, ``test_largest_flicker_share_either_order`` and
       ``test_octave_ratios_of_white_records_by_hand`` (tests/test_noise_checks.py); the bench's 1/f sizing on a
       stand-in with 1/f resistors (``test_noise_flicker_sized_by_hand``, tests/test_benches.py) and
       ``test_flicker_namp_by_hand`` against a hand calculation.
     - Partly built. The bench's sources carry a 1/f term sized from .noise, and the 1/f source check runs in CI
       at the point of the largest 1/f share, over 8 ngspice processes: within 10 % from 164 kHz to 168 MHz, over
       it in the two octaves below the band's end, and each process draws at its own level, 0.89 to 1.06 in the
       runs seen (pending row checks:noise_flicker). The static check still runs at tt and 1.6 V
       without the 1/f term in its sources and integrates .noise from 1 / 20 us; its move to that point is not
       built.
   * - DR18
     - The reduced netlist's saving was taken from a cut that broke its own 1 % bound, and 100 CPU-minutes cannot
       end within 48 minutes on 2 cores.
     - medium
     - The reduction keeps, largest first, every resistor whose removal breaks the bound. The budget is at most
       90 CPU-minutes and 50 minutes on 2 cores.
     - ``test_bound_removes_just_under_and_keeps_just_over`` (0.999 % removed, 1.001 % kept),
       ``test_bound_by_effective_resistance`` and ``test_mirrored_taps_removable_alone_but_not_both``
       (tests/test_reduce.py, on meshes in tests/cases); the benches on both netlists at one point
       (``test_offset_on_both_netlists``, ``test_dynamic_on_both_netlists``,
       ``test_noise_static_case_on_both_netlists``); reports/convergence-reduced.md, the offset, dynamic and ramp
       cases on the reduced netlist; reports/ci-budget.md.
     - Answered for the reduction: ``anofit reduce comparator`` removes 402 of vdd's 868 and 786 of vss's 1,472
       resistors on the layout of commit ec1376e, within 0.999 % and 1.000 % of every effective resistance, and
       signoff simulates its netlist (note DR8). The budget is still missed (pending row anofit:ci_sizing).
   * - DR19
     - trnoise does not repeat, so a coarse and a fine noise run differ by more than any step error, and a test
       against a stored figure fails after every layout edit.
     - high
     - The study's noise cases drive both runs from one seeded pwl record of the same samples; the step tests
       rerun one short case at the chosen setting and at the reference on the current netlist.
     - reports/convergence.md (``anofit convergence comparator``) with its noise, static, erf and latch cases;
       ``test_offset_search_step_against_reference`` and ``test_dynamic_cycles_step_against_reference``
       (tests/test_benches.py); the study's judge and deck edits in tests/test_convergence.py.
     - Answered: every noise case of reports/convergence.md drives the reference and each candidate from one
       seeded pwl record, and both step tests run in the test stage of .ci/run (note DR8).
   * - DR20
     - Canonical names for every node would have renamed ap and an, which the noise bench probes, so every noise
       run on the reduced netlist would stop on a missing vector while the pending noise row hid it.
     - high
     - Every net keeps the name that signoff's extraction gives its main node; only its other pieces take
       NET__k names.
     - ``test_main_nodes_keep_their_names`` (tests/test_reduce.py); the noise bench's static case on both
       netlists (``test_noise_static_case_on_both_netlists``), which reads v(xdut.ap) and v(xdut.an); signoff's
       15 noise runs on the reduced netlist in .ci/run.
     - Answered. The static case on the reduced netlist gave the same gain and density as on Magic's (6.7661 and
       6.76608, 36.6313 and 36.6314 nV/sqrt(Hz) at tt and 1.6 V).
   * - DR21
     - The stage shares did not cover what the faults re-run, and the named means reach about 123 CPU-minutes.
     - medium
     - Each stage's share stands beside the per-run cost it needs and the measured cost. A stage that is added
       brings its saving.
     - reports/ci-budget.md with a 2-core run of every landing that adds a stage.
     - Open. reports/ci-budget.md sets each built stage of the 2-core runs of commits 1c10295 and a0be328 and the
       6-core runs of commits 1c10295 and a35acd5 beside its share, and costs the stages to come from the per-run
       costs of this machine: about 302 CPU-minutes in all. The 1/f source check (commit 1db81f3) is a stage
       whose 2-core run has not been made yet. The faults and the refinement are not built, so their shares are
       not measured (pending rows faults:*, anofit:refine, anofit:ci_sizing).
   * - DR22
     - The refinement's share did not cover the acceptance Monte Carlo that CI must run to reproduce sizes.toml.
     - medium
     - The small study in CI accepts on 20 samples at each common mode, with a share of 14 CPU-minutes.
     - The refinement stage's timed run in reports/ci-budget.md.
     - Not built yet (pending rows anofit:refine, anofit:ci_sizing).
   * - DR23
     - Renaming after the reduction would not give one file for one layout: where two mirrored resistors are each
       removable alone but not both, the numbering decides which one stays.
     - high
     - Canonical names first, by colour refinement over device pins, capacitors and neighbours with the values of
       the elements between them, and a search over the pieces that refinement leaves tied; resistors tried by
       value and then by those names; devices in Magic's order.
     - ``test_permuted_copies_give_one_file`` on three meshes (mirrored taps with two pieces that touch only
       resistors, the bound case, and twelve pieces that refinement cannot tell apart, where taking the first
       naming alone gave other files for four of six permutations), ``test_extraction_permuted_gives_one_file``
       on Magic's netlist of today's layout (tests/test_reduce.py).
     - Answered. Magic's netlists of the layout of commit ec1376e with sha256 d49a9503b1cfea4a and
       e4671f2486a5f913 (three extractions of one GDS) gave one reduced file, sha256 e68d7600d04d0670 (note DR8).
   * - DR24
     - The refinement's Monte Carlo on the schematic cannot give signoff's samples, because the kit hands out its
       mismatch draws in device order.
     - medium
     - Seeds match only for anofit's Monte Carlo on the reduced netlist that signoff simulates, and the report
       compares that run with signoff's 30 samples at tt and 0.8 V one by one. On the schematic the samples are
       an independent estimate.
     - reports/montecarlo.md (``make montecarlo-report``, which passes ``--signoff build/signoff/comparator``);
       the comparison's tests in tests/test_runner.py (a difference just inside and just past the search's step in
       both signs, the largest difference in both orders, a missing, garbled or uncovered sample).
     - Answered. On the reduced netlist of the layout of commit ec1376e (sha256 e68d7600d04d0670) anofit's samples of
       seeds 1 to 30 at tt and 0.8 V gave exactly signoff's samples 1 to 30 of the run on commit c92e42a (largest
       difference 0 uV). Its 60 samples give a sigma of 2.77, 1.82 and 1.95 mV at 0.8, 1.6 and 2.4 V, against 3.02,
       2.28 and 2.30 mV without the start-up file on Magic's netlist of the same layout (note DR8). On today's
       reduced netlist (sha256 b855971687359863) seeds 1 to 30 again gave exactly signoff's samples of the run of
       2026-12-27, and the 60 samples give a sigma of 1.95, 1.68 and 1.92 mV and means within -0.37 and -0.02 mV
       (both with the offset search's 2 ns step, before the 5 ns of note DR8).
   * - SR1
     - t_dec_ns stopped at the first rise of either output, so a wrong decision or both outputs rising read as a
       fast decision.
     - high
     - The dynamic bench times the output that the input asks for and counts 50 ns when it does not rise before
       clk falls, when the other output passes vdd/2, or when an output was not low at the clock edge.
     - ``test_failed_decision_reads_50_ns`` on a stand-in that decides the wrong way, raises both outputs or
       never decides (tests/test_benches.py); the ramp probe (doc/probes/ramp.sp).
     - Answered. The probe found no cycle with both outputs high.
   * - SR2
     - No bench applied a small input after a large one, the normal SAR sequence, so a preamplifier that
       remembers the last input passed decision_time.
     - high
     - Dynamic-bench cycles with a large input of each sign followed by the trip point +-1 mV of the other sign,
       a wrong decision counted as 50 ns, and the circuit fixed at the cause.
     - The dynamic bench's 16 cycles after inputs of 1 V, 0.25 V, 60 mV and 15 mV of each sign, through
       signoff at every corner and common mode; ``test_wrong_decision_after_large_input_reads_50_ns``,
       ``test_worst_cycle_late``, ``test_worst_cycle_early`` and ``test_missing_cycle_fails``
       (tests/test_benches.py); the probes doc/probes/memory.sh, memory_table.sh, window.sh, hold.sh and
       tail_boost.sh.
     - Open. The bench and its tests are in place. The block holds both equalizers across the input window,
       and decision_time reads 1.50 to 2.46 ns at 24 of the 25 points and 50 ns at ss_hot and 0.8 V, where 1
       cycle after a large input still decides for the previous input (signoff run of 2026-12-27; 4 points on
       the layout of commit ec1376e). The memory left there is even in the input's sign (note SR2, pending row
       comparator:spec:decision_time).
   * - SR3
     - The noise row judged only what .noise sees with the latch in reset, so a comparator above 0.6 mV could
       pass.
     - high
     - noise_mv is the root sum of squares of the fitted noise and the latch's input-referred share, and the
       refinement scores the same sum.
     - The noise bench's noise_latch_mv, ``test_latch_share_by_hand`` and
       ``test_bench_figures_add_the_latch_share`` (tests/test_noise.py), and its second method in CI
       (``make check-noise-latch``, checks:noise_latch, factor 1.6), with the tests of its netlist, noise
       samples, sizing and ratio in tests/test_noise_checks.py.
     - Answered in the bench: noise_latch_mv is the seed's LATCH_NOISE equation at the corner's tables behind
       the static case's gain, and noise_mv adds it (note DR4). The second method reads 0.42 times the equation,
       so the equation overstates the share and noise_mv errs high; the check stands in signoff/pending
       (checks:noise_latch) until the equation takes the latch's whole integration. The refinement does not
       exist yet.
   * - SR4
     - The budget counted offset samples at one corner while the rows seemed to hold at five.
     - medium
     - None, the case is wrong as written. A probe configuration with a 30-sample row gave 90 runs, all at tt.
       The budget risk stands for another reason (extracted runs are slower) and is handled under DR8.
     - The probe configuration's run count; the CI stage times under DR8.
     - Closed, wrong as written.
   * - SR5
     - A 16-trial study in CI is all random draws under TPE while the record names TPE.
     - medium
     - The full study runs outside CI and its trial record is committed. CI reruns the last batch with the
       fixed seed and must arrive at the committed sizes.
     - The refinement's reproduction in CI under [[rebuilt]].
     - Not built yet. The rule stands in the reason of anofit:refine.
   * - SR6
     - Offset sampled at tt only; at ss_hot and 0.8 V sigma was 4.10 mV, mean + 3 sigma +16.9 mV.
     - high
     - Mirror-symmetric latch wiring and a 5 um latch input pair. A shorter hold helped too but failed the
       input window at ff, -40 C and 3.6 V and was undone (case SR9).
     - ``make check-offset-sampled``; tests/test_offset_sampled.py.
     - Met: mean -0.40, sigma 3.32 mV, ends -10.35/+9.55 mV (signoff sim of 2026-12-27 with the hold of commit
       ec1376e; -0.33, 2.64, -8.26/+7.60 mV with the shorter hold); the preamplifier still does not settle there.
   * - SR7
     - No output load was named, and the dynamic bench judged energy with unloaded outputs.
     - medium
     - Port table: at most 5 fF an output; 5 fF on each in the dynamic bench.
     - Signoff's dynamic bench; ``test_output_load_matches_the_port_table``.
     - Answered: energy at most 3.983 pJ, decided cycles 1.50 to 2.46 ns (signoff run of 2026-12-27, README).
   * - SR8
     - The documents named no supply tolerance, and called crossings unrun that already fail.
     - medium
     - The vdd row and study:crossings say where it fails.
     - None: words only.
     - Answered in words; the study has not run.
   * - SR9
     - The hold shortened for the offset at ss_hot (a 0.42 x 5 um pull-up and a 2 x 2 um diode) ended 6.47 to
       6.67 ns into reset at ff, -40 C and 3.6 V, and with the input settling at the window's end 1 mV cycles
       after a large input went wrong there.
     - high
     - The hold of commit ec1376e again (0.42 x 6 um, 2 x 3 um), with the symmetric wiring and the 5 um latch
       input pair kept.
     - ``doc/probes/window.sh`` at ff, -40 C and 3.6 V, 0.8, 1.6 and 2.4 V, the step at 1, 5 and -30 ns, and at
       2 to 4.5 ns on the shorter hold; the whole signoff run and ``make check-offset-sampled``.
     - Answered: no wrong cycle there, the hold ending 7.75 to 8.00 ns into reset (note SR9). It costs margin
       on three rows: area 2,496.7 um^2, energy 3.983 pJ at ff_cold and 1.6 V, and sigma 3.32 mV at ss_hot and
       0.8 V (signoff run of 2026-12-27).

Notes
-----

DR1
  The placement's wiring model against signoff's extraction, for the layout of commit ec1376e drawn from
  today's sizes and from the seed's (the cases today and seed of ``doc/probes/bounds.py``,
  reports/layout-bounds.md, where signoff's drc, lvs and pex pass on all 112 cases). This commit draws the same
  layout: its Magic script for today's sizes is byte for byte the one before the shapes carried their nets. The
  model is ``anofit.seed.placement``: the placed li, m1, m2 and m3 shapes and the metal over every device cell's
  strips and gate pads, each with its net, with the area and perimeter capacitance to substrate, the fringe of a
  facing edge shielded by exp(-2 s / 8 um), the sidewall coupling cap x length / (s + offset) to the nearest
  facing shape within 8 um, and the n-well's area capacitance, all from the kit's Magic extraction rules. The
  shielding's form was taken from Magic's extraction of two parallel metal2 wires 10 um long, 0.16 to 4 um
  apart, where Magic shields 0.964, 0.933, 0.889, 0.785, 0.61 and 0.394 of the facing edge's fringe at 0.16,
  0.3, 0.5, 1, 2 and 4 um and the exponential gives 0.961 to 0.368. The drawn area and the wiring are signoff's
  comparator.area_um2 and comparator.wiring_fF.

  .. list-table::
     :header-rows: 1

     * - Sizes
       - Placed area, um^2
       - Drawn area, um^2
       - Model wiring, fF
       - Extracted wiring, fF
       - Ratio
     * - today's (sizes.toml)
       - 2,441
       - 2,478
       - 368.5
       - 376.8
       - 0.978
     * - seed's (seed.toml)
       - 2,455
       - 2,492
       - 359.0
       - 364.3
       - 0.985

  Before the cells' metal, the coupling and the n-well, the model gave 241.4 and 239.9 fF (0.641 and 0.659).
  Net by net, the model's wiring on the nets of the decision is 0.75 to 0.86 of the extraction's (ck 9.1 against
  12.1 fF, ckb 4.4 against 5.4, lp 9.8 against 13.0, xp 4.3 against 5.0, outp 7.9 against 9.6, from the C lines of
  build/reduced/comparator.spice), because the overlap capacitance between layers is left out.

  The decision time at tt and 1.6 V, stage by stage, against ``doc/probes/decision_phases.sh`` run on the
  reduced extraction and on the schematic netlist of this commit (cycles 3 to 10, mismatch off, where the
  probe's t_dec_ns of 1.9491 ns on the extraction equals signoff's row). The equation's figures on the
  schematic netlist take no wiring and no junctions, as that netlist has none.

  .. list-table::
     :header-rows: 1

     * - Stage
       - Equation, extraction, ps
       - Probe, extraction, ps
       - Equation, schematic, ps
       - Probe, schematic, ps
     * - clock buffer, clk to ck
       - 286
       - 440
       - 95
       - 149
     * - integration, ck to lp at vdd - VTHP
       - 459
       - 584
       - 141
       - 195
     * - regeneration and output
       - 549
       - 862 to 925
       - 189
       - 372 to 373
     * - decision
       - 1,293
       - 1,887 to 1,949
       - 425
       - 716 to 717

  Every stage falls short, the regeneration most. In the probe's waveforms lp and ln fall together to about
  1.7 V before they part, and their difference then doubles every 100 ps, a time constant of about 144 ps
  against the equation's 88 ps (18.9 fF over 0.214 mS). The clock buffer's edges are slow (ck rises over about
  0.5 ns on its wiring), so both devices of each inverter conduct for a while, which the alpha-power law leaves
  out. The check stays a listed miss at 0.663 of the bench's time.

DR2
  ``anofit netlist comparator`` writes only build/designs/comparator/comparator.spice, and ``make promote``
  copies it to designs/comparator/comparator.spice. ``test_committed_equals_built`` fails while the committed
  netlist differs from a fresh build, so you must run ``make promote`` and commit its result with every change
  of sizes.toml or of the generator.

DR4
  The noise bench ran at all 15 points on the extracted netlist in the signoff stage of .ci/run on a fresh clone
  of commit 79ec20b under ``taskset -c 0,1`` (two runs side by side), at reltol 1e-5 with 2 ns steps from
  reports/convergence.md. The band is where the static case's gain falls to 1, NT = 1 / (2 B), fit is
  noise_fit_mv with its standard error, latch is noise_latch_mv, and 1/f is the share of .noise's output power
  from 1 kHz to 10 GHz. No cycle was undecided. An earlier run of all 15 points (``signoff sim
  signoff/comparator.toml noise --at vcm=0.8,1.6,2.4``, commit 434f007) took ngspice's default reltol of 1e-3,
  which the convergence study later found to shift the counts at a level by up to 6 of 60 cycles at ss_hot; its
  figures are not kept here.

  .. list-table::
     :header-rows: 1

     * - Point
       - Band, MHz
       - NT, ns
       - noise_pred_mv
       - Fit, mV
       - Latch, mV
       - noise_mv
       - 1/f, %
     * - tt, 0.8 V
       - 25.1
       - 19.9
       - 0.131
       - 0.155 +- 0.015
       - 0.233
       - 0.280
       - 2.75
     * - tt, 1.6 V
       - 44.7
       - 11.2
       - 0.108
       - 0.131 +- 0.012
       - 0.167
       - 0.212
       - 4.68
     * - tt, 2.4 V
       - 79.4
       - 6.3
       - 0.100
       - 0.076 +- 0.008
       - 0.152
       - 9.99
       - 8.59
     * - ss_hot, 0.8 V
       - 17.8
       - 28.1
       - 0.158
       - 0.212 +- 0.021
       - 0.355
       - 0.414
       - 2.13
     * - ss_hot, 1.6 V
       - 22.4
       - 22.3
       - 0.138
       - 0.187 +- 0.018
       - 0.296
       - 0.350
       - 3.16
     * - ss_hot, 2.4 V
       - 35.5
       - 14.1
       - 0.132
       - 0.148 +- 0.016
       - 0.295
       - 9.99
       - 5.51
     * - ff_cold, 0.8 V
       - 39.8
       - 12.6
       - 0.113
       - 0.132 +- 0.012
       - 0.175
       - 0.219
       - 3.55
     * - ff_cold, 1.6 V
       - 89.1
       - 5.6
       - 0.087
       - 0.076 +- 0.007
       - 0.105
       - 9.99
       - 6.57
     * - ff_cold, 2.4 V
       - 141.3
       - 3.5
       - 0.079
       - 0.070 +- 0.007
       - 0.089
       - 9.99
       - 11.55
     * - sf_cold, 0.8 V
       - 35.5
       - 14.1
       - 0.115
       - 0.110 +- 0.010
       - 0.162
       - 0.196
       - 3.31
     * - sf_cold, 1.6 V
       - 79.4
       - 6.3
       - 0.088
       - 0.098 +- 0.009
       - 0.096
       - 9.99
       - 6.81
     * - sf_cold, 2.4 V
       - 112.2
       - 4.5
       - 0.076
       - 0.078 +- 0.007
       - 0.092
       - 9.99
       - 11.54
     * - fs_cold, 0.8 V
       - 35.5
       - 14.1
       - 0.120
       - 0.113 +- 0.011
       - 0.188
       - 0.219
       - 3.79
     * - fs_cold, 1.6 V
       - 63.1
       - 7.9
       - 0.091
       - 0.089 +- 0.008
       - 0.120
       - 9.99
       - 5.43
     * - fs_cold, 2.4 V
       - 112.2
       - 4.5
       - 0.083
       - 0.078 +- 0.007
       - 0.100
       - 9.99
       - 10.56

  The fitted sigma lies within 0.76 (tt, 2.4 V) to 1.36 (ss_hot, 1.6 V) times the .noise prediction, and the
  latch's share is the larger part at every point but sf_cold and 1.6 V, where the two are equal within 2 %. At 8
  points the 1/f share is 5.4 to 11.6 %, above the 5 % that the bench allows,
  because its trnoise sources have no 1/f terms. The share grows with the common mode and in the cold: the
  extracted preamplifier's band is narrower than the schematic's (a 7.1 MHz corner at tt and 1.6 V against
  14.1 MHz), so its white power is smaller against the same 1/f power. The white density e takes the band's whole
  output power, its 1/f part included, so the sources do carry that power, only not its spectrum. At those 8
  points the root sum of squares of the fit and the latch share is 0.11 to 0.33 mV. trnoise's 1/f terms would not
  close the question by themselves: one level lasts 6.1 us, so 1/f noise below about 160 kHz, most of its power
  from 1 kHz, shows in a run only as a different offset at each level. The row stood in signoff/pending until
  commit 1db81f3 built the 1/f terms with the lower band edge of 1 / 6.1 us (below).

  The static check on the schematic netlist at tt and 1.6 V (``make check-noise-static`` in the same .ci/run of
  79ec20b, reltol 1e-4 and 2 ns) read 0.998 mV rms on the latch's inputs from the trnoise sources against
  1.037 mV from .noise over the band to 100 MHz, a ratio of 0.963; commit 434f007's deck at the default reltol
  read 1.031 mV, a ratio of 0.994. An earlier deck that took e as the least input-referred density below the gain's
  corner, without the sinc^4 of the sources' interpolation, read 0.919 (0.953 mV against 1.037 mV). The schematic
  bench at tt and 1.6 V with that earlier deck fitted 0.117 +- 0.012 mV against a prediction of 0.154 mV.

  reports/noise-scatter.md holds 20 runs of the bench at tt and 1.6 V on the extracted netlist (``anofit
  noise-scatter comparator --runs 20 --jobs 6``, commit dedc3b6's bench and post script, six side by side, 14.6 to
  18.8 minutes a run). noise_mv read 0.2035 mV on average with a standard deviation of 0.0059 mV (2.9 %), 0.1937
  to 0.2178 mV, so the 0.6 mV limit lies 67 standard deviations away and the 0.42 mV target 37. The scatter is
  small because the latch's share, 0.167 mV from the equation, is the same in every run; noise_fit_mv alone
  scattered by 8.8 % (0.1160 +- 0.0102 mV), near the 11 % that the plan took, and the fit's own standard error
  (0.0093 to 0.0134 mV) matches that spread. The static case, the trip point and noise_pred_mv (0.1078 mV)
  repeated in all 20 runs. These runs took the default reltol of 1e-3 and the 0.1 ns step of the bench then, a
  setting that the convergence study rejects for the noise counts; the scatter was not run again at the study's
  settings.

  The erf check (``anofit check noise-erf comparator``, commit dedc3b6, schematic netlist, tt, 1.6 V, two workers
  beside six signoff sims) ran the bench, which fitted noise_fit_mv = 0.1646 +- 0.0153 mV (1, 11, 24, 45 and 59
  ones of 60 at -0.32 to +0.30 mV), and 9 inputs of 200 cycles from -0.320 to +0.295 mV, which gave 0, 11, 24, 63,
  99, 132, 168, 194 and 195 ones. The erf fit on the fractions gave 0.1466 +- 0.0062 mV, a ratio of 1.123 within
  0.6 to 1.6, against a prediction of 0.1538 mV. In CI (commit c2bfe59, fresh clone, 8 cores) the bench fitted
  0.1340 +- 0.0128 mV and the erf 0.1304 +- 0.0079 mV, a ratio of 1.027; the latch check there gave the same
  counts and 0.06978 mV as above, because its samples come from a fixed seed. Those runs took the default reltol
  of 1e-3. In the .ci/run of commit 79ec20b (2 cores), at the study's reltol of 1e-5 and 2 ns, the bench fitted
  0.1358 +- 0.0129 mV and the erf 0.1422 +- 0.0084 mV (3, 10, 21, 61, 112, 134, 170, 191 and 199 ones of 200), a
  ratio of 0.955, and the latch check gave 0, 1, 10, 24, 31, 59, 70, 80 and 80 ones and 0.0707 +- 0.0054 mV, a
  ratio of 0.423.

  The latch-noise check (the working tree of commit dedc3b6 through ``anofit.checks.noise_latch``, same point and
  netlist) put 9.28 nV/sqrt(Hz) on each gate of the latch input pair, the density that .noise gives at 1 GHz for
  one such device at the static case's 1.663 V gate voltage (144 uA, g_m 0.29 mS, so 1.5 times 4 k T / g_m). The 9
  inputs of 80 cycles from -0.346 to +0.322 mV gave 0, 1, 9, 24, 30, 59, 70, 80 and 80 ones, and the probit 0.0698
  +- 0.0053 mV at the block's input, 0.42 times the equation's 0.167 mV; the check needs 1/1.6 to 1.6 and stands
  in signoff/pending (checks:noise_latch). Behind the static gain of 6.77 the simulated share is 0.47 mV at the
  latch's gates, which that density reaches over an integration of about 0.39 ns, while the equation's 7 fF node
  discharged by 0.93 V at the lone device's 144 uA takes 45 ps. The equation therefore leaves out most of the
  charge that the pair moves before the latch regenerates: xp and xn fall by an NMOS threshold before lp and ln
  move, through capacitance that the seed does not count (junctions and the cross-coupled pair's sources), and the
  pair's source rises, which raises its g_m/I_D. The check measures the noise that it puts on the gates: with
  twice the density, ``doc/probes/latch_scale.py 2 0.14`` (5 inputs of 80 cycles, the probe as committed) gave
  0.1266 +- 0.0104 mV, 1.81 times the check's figure. The first version of this check drove the gates with trnoise
  sources for the whole run: 120 cycles took 480 s a level, because trnoise forces its step through reset, and a
  trnoise voltage source in series with a gate stopped at the first clock edge with a time step too small.
  A second version took the gate's rms voltage in volts for the current in amperes through the 1 kOhm, 1000
  times too large, and put 37 ones of 80 at -2 equation sigmas; ``test_latch_gate_current_by_hand`` now holds
  the sizing.

  .noise gives no number for fully-on thick-oxide NMOS devices in the reset state (the clock driver, the clock
  and enable buffers, the output inverters and the tail switch's channel noise), and ngspice leaves them out of
  the total. The post script counts them in noise_excluded (3 to 6 at the corners above). The tail switch is in
  series with the NMOS tail limiter, so its noise is common to both halves of the pair, and the others drive no
  node of the preamplifier's signal path.

  With 1/f terms in the sources (commit 1db81f3, a whole signoff run in this checkout on 6 cores, the layout of
  commit ec1376e, reltol 1e-5 and 2 ns) the band starts at 1 / 6.1 us, the sources carry the 1/f part fitted at 1
  and 10 kHz, and the latch share takes the integration's charge. The row is met at all 15 points, 0.104 to
  0.353 mV. No cycle was undecided. The runs do not repeat (trnoise), and the scatter of 20 runs in
  reports/noise-scatter.md is of the bench before this change; it was not run again.

  .. list-table::
     :header-rows: 1

     * - Point
       - Band, MHz
       - NT, ns
       - noise_pred_mv
       - Fit, mV
       - Latch, mV
       - noise_mv
       - 1/f, %
       - 1/f at 1 kHz, nV/sqrt(Hz)
       - Exponent
     * - tt, 0.8 V
       - 25.1
       - 19.9
       - 0.129
       - 0.187 +- 0.019
       - 0.190
       - 0.267
       - 2.74
       - 191
       - 0.89
     * - tt, 1.6 V
       - 44.7
       - 11.2
       - 0.106
       - 0.142 +- 0.014
       - 0.136
       - 0.197
       - 4.66
       - 198
       - 0.89
     * - tt, 2.4 V
       - 79.4
       - 6.3
       - 0.098
       - 0.090 +- 0.009
       - 0.124
       - 0.153
       - 8.56
       - 244
       - 0.89
     * - ss_hot, 0.8 V
       - 17.8
       - 28.1
       - 0.155
       - 0.208 +- 0.021
       - 0.284
       - 0.353
       - 2.12
       - 210
       - 0.90
     * - ss_hot, 1.6 V
       - 22.4
       - 22.3
       - 0.135
       - 0.193 +- 0.019
       - 0.237
       - 0.306
       - 3.15
       - 220
       - 0.90
     * - ss_hot, 2.4 V
       - 35.5
       - 14.1
       - 0.130
       - 0.253 +- 0.034
       - 0.236
       - 0.346
       - 5.49
       - 273
       - 0.89
     * - ff_cold, 0.8 V
       - 39.8
       - 12.6
       - 0.111
       - 0.127 +- 0.012
       - 0.143
       - 0.191
       - 3.53
       - 179
       - 0.89
     * - ff_cold, 1.6 V
       - 89.1
       - 5.6
       - 0.085
       - 0.095 +- 0.009
       - 0.086
       - 0.128
       - 6.55
       - 180
       - 0.89
     * - ff_cold, 2.4 V
       - 141.3
       - 3.5
       - 0.077
       - 0.075 +- 0.007
       - 0.073
       - 0.105
       - 11.52
       - 214
       - 0.89
     * - sf_cold, 0.8 V
       - 35.5
       - 14.1
       - 0.113
       - 0.157 +- 0.015
       - 0.134
       - 0.207
       - 3.30
       - 178
       - 0.89
     * - sf_cold, 1.6 V
       - 79.4
       - 6.3
       - 0.086
       - 0.067 +- 0.007
       - 0.080
       - 0.104
       - 6.79
       - 187
       - 0.89
     * - sf_cold, 2.4 V
       - 112.2
       - 4.5
       - 0.074
       - 0.105 +- 0.010
       - 0.077
       - 0.130
       - 11.51
       - 208
       - 0.89
     * - fs_cold, 0.8 V
       - 35.5
       - 14.1
       - 0.118
       - 0.198 +- 0.021
       - 0.148
       - 0.248
       - 3.78
       - 199
       - 0.89
     * - fs_cold, 1.6 V
       - 63.1
       - 7.9
       - 0.089
       - 0.089 +- 0.008
       - 0.095
       - 0.130
       - 5.41
       - 175
       - 0.89
     * - fs_cold, 2.4 V
       - 125.9
       - 4.0
       - 0.081
       - 0.114 +- 0.011
       - 0.078
       - 0.139
       - 10.53
       - 218
       - 0.89

  The latch share's second method (``make check-noise-latch`` after that run, tt and 1.6 V, schematic netlist)
  gives 0.068 +- 0.005 mV against the equation's 0.136 mV, a ratio of 0.500, where 0.625 to 1.6 is needed; the
  former equation read 0.167 mV (ratio 0.42). The integration's charge is not the part that differs most: on the
  schematic netlist Q = 2.75 fF x 0.837 V + 8.03 fF x 0.932 V = 9.8 fC against the former 7.0 fF x 0.932 V =
  6.5 fC. The equation still takes g_m/I_D with the pair's source at ground (1.99 1/V at the check's gate level,
  against 3.0 1/V with the tail's node at 0.18 V, where the seed's integration stage finds it), gamma = 1, and
  the pair's noise over the whole integration, while the simulated method holds one device's density at 1 GHz.
  The runs at ss_hot and fs_cold at 2.4 V that the plan asks for were not made.

DR7
  ``make montecarlo-report`` ran 60 samples (seeds 1 to 60) of the extracted netlist at tt and gave a sigma of
  2.55, 1.60 and 1.76 mV at 0.8, 1.6 and 2.4 V (reports/montecarlo.md). In the .ci/run of a fresh clone of main
  (stop 12) signoff's 30 samples gave offset_sigma 2.01 to 2.49 mV and offset_3sigma -6.62 to +8.50 mV.

DR8
  The budget is kept in CPU-minutes, because CI may run on a machine of 2 cores or of 8. .ci/run prints each
  stage's wall seconds and the CPU seconds of the shell's ``times``, which count every finished child and its
  children, so they hold the ngspice runs of the tests, of signoff and of the checks. reports/ci-budget.md holds
  the stage lines of one run on 2 cores and one on every core, each on a fresh clone in a folder named anofit
  with an empty HOME, against the plan's budget of 90 CPU-minutes and 50 minutes on 2 cores, and the coming
  stages costed from the convergence study's per-run costs. The 2-core run of commit 79ec20b took 4,604 s and
  8,822 CPU-s, 27 minutes past the 50, and the 8-core run of commit d6d59f4 1,418 s and 8,692 CPU-s. Its signoff stage took 3,329 s and 6,624 CPU-s, and within it the 15
  noise runs about 4,560 s of single-run time (250 to 366 s each, two side by side), so the noise bench alone
  uses 76 of the 90 CPU-minutes.

  Up to commit 6708226 every run took ngspice's default reltol of 1e-3 with small largest steps (0.1 ns for the
  searches, the slow ramp and the noise cycles, 0.05 ns for the dynamic cycles). The convergence study
  (reports/convergence.md, ``make convergence``) runs each bench and check at candidate tolerances and steps
  against a reference of reltol 1e-5 with 0.025 ns steps, at tt and ss_hot, 0.8 V and mismatch sample 1, and
  takes the cheapest candidate that agrees on every figure at both corners. It took reltol 1e-4 with 2 ns for
  the offset search and the static noise check and 5 ns for the slow ramp, and reltol 1e-5 with 2 ns for the
  dynamic bench, the noise bench, the erf check and the latch check. At the former setting every trip point was
  off by one or two 24 uV search cells (the slow ramp's by 20 and 40 uV), the noise bench's counts by up to 6 of 60
  at a level, the latch check's by up to 8 of 80, and the erf check's grossly (1 to 62 of 200 at ss_hot where
  the reference gave 6 to 194); only the static noise check agreed. At reltol 1e-4 no step coarser than the
  reference's agreed on the noise bench's counts at ss_hot, and the dynamic bench needed 0.1 ns for both its
  search and its cycles. The counts
  near the trip point are not monotonic in the step: the noise bench at reltol 1e-5 with 1 ns failed one level
  at tt by 2 cycles where 2 ns agreed. The candidates at reltol 1e-3 (the former setting) and 1e-4 are in the
  report; the cost per run fell from 28 to 41 s to about 10 s for an offset search, from 100 to 124 s to about
  44 s for a dynamic run and from 479 to 530 s to 250 to 366 s for a noise run (the issue's 8-core run of 6708226
  against the 2-core run of 79ec20b).

  Further candidates ran outside the report: a one-off script ran them through the study's own code on the
  same netlist, on two cores while the study ran. They were to join the report through ``--reuse``, but the
  rebuild that make started for the edited candidate list drew the layout anew, and its extraction came out
  with other node names (the extraction does not repeat, see below), so the study's runs on
  the extracted netlist were no longer its own and their folders were cleared. The report therefore holds the
  first pass, and these figures come from the one-off's log. Against the report's references: the dynamic bench at reltol
  3e-5 with 2 and 1 ns agreed at both corners for 79 CPU-s against the 96 of the setting taken (t_dec -0.022 ns
  at ss_hot, 0.94 % of 2.349 ns); the noise bench at 3e-5 with 2 ns and with 5 ns, and at 1e-5 with 5 ns, differed
  at level 2 by 2 cycles at tt; the erf check at 3e-5 with 2 ns differed by up to 4 cycles, and at 1e-5 with 5 ns
  by 2 at tt, while its run at ss_hot stopped with a time step too small at the clock source; the latch check at
  3e-5 with 2 ns differed by 2 and 3 cycles. So the only further saving found is the dynamic bench's, about 3
  CPU-minutes of CI, and it is not taken until the study holds it.

  The searches of both benches run 13 steps of 155 ns in place of 16 steps of 200 ns, with the clock's first
  rising edge at 5 ns, so each step reads the second decision at the end of its evaluation phase: 2.0 us of
  simulation in place of 3.2 us, at a resolution of 24 uV. doc/probes/search.py on the extracted netlist of
  commit 49f1ba6, at all 15 corner and common-mode points and at tt with mismatch seeds 1 to 4 at 0.8, 1.6 and
  2.4 V, put all 27 trip points within 0.011 mV of the former search (at the default reltol of then). Four other
  means were tried and rejected:

  1. The first decision, read 10 ns after the first edge from a settled operating point, differed from the
     second by up to 1.8 mV (ss_hot, 0.8 V: +1.88 against +3.69 mV).
  2. A read 10 ns after the second edge agreed at the four points that were run, but the specification allows
     15 ns for a decision, so it could read an undecided latch.
  3. Eleven steps quantize the trip point to 98 uV, whose half is more than the 10 uV that the study allows.
  4. A largest step of 0.2 ns at the default reltol (doc/probes/search.py with 13:155:5:200 on the extracted
     netlist of 11c9a4f) moved five of 27 trip points by more than 0.03 mV, up to -0.171 mV at ss_hot and 0.8 V.
     The study since showed that the tolerance, not the step, set that error.

  The first tries of the noise-cost probe could not be timed: on the extracted netlist each input's trnoise came
  from a voltage source in series with its DC source, and that deck had simulated under 15 ns after 9 to 18
  minutes, also with the noise set to 0 V. A plain 0 V source in series made a run about a hundred times slower,
  and a trnoise current across a 1 kOhm source resistor cost about 14 % more than no noise source (106.8 s against
  93.4 s for 10 cycles, four side by side). These variants were uncommitted copies of doc/probes/noise_cycles.sp
  with only the input sources changed. The noise bench must take its noise as the committed probe does.

  Not tried here: the reduced supply meshes of the plan ("Simulation runs"), which the issue on the budget left
  out, and the cut-down model deck for anofit's own runs (``make bench``: about 4.6 s of model loading a run;
  signoff's runs load the kit's library). An offset search costs about three times as much on the extracted
  netlist, with its 2,513 resistors and 731 capacitors, as on the schematic, so the reduction could win at most
  that factor on the extracted runs. The miss stands in the reason of the row anofit:ci_sizing in
  signoff/pending until a run of all stages fits. The locked pending list has no row of its own for the CI
  budget.

  The extraction does not repeat: three runs of ``anofit layout`` and ``signoff extract`` on the same sources gave
  top-level Magic views that differ only in their timestamps (two of them compared), and extracted netlists of two
  different sha256 (260c4b59027ee7ee once, ebc8806c9ad22731 twice), which differ in node names such as the numbering
  of vdd's labels; a third, 50c1c9d73d653df0, came from another rebuild. The study ran on the first, while CI
  extracts its own. Whether the figures differ between them was not run; the study's input table names the netlist
  it took. The cause was the device cells: the kit's generator names each cell with a random suffix, and the
  extraction's node names and device order follow the cell names. In a run that generated 116 cells at once,
  two different devices even took one name, and the second cell overwrote the first. The layout code now
  renames every cell by its sizes (``anofit.layout.cells.cell_name``). Three draws and extractions of the
  layout of commit 3f37b81 in this checkout and one in the fresh clone of .ci/run on commit 0e2a543 then gave
  one netlist, sha256 5195f72e44ba50a0; the GDS files of two draws differ only in their timestamps.

  The names also set the order of the devices in the extracted netlist, and ngspice gives each device its
  mismatch draw in that order, so one seed stands for another mismatch sample after every such change. With
  seeds 1 to 60 at tt (``anofit montecarlo comparator --samples 60 --seed 1``), the extraction of commit
  0f6b062 gave sigmas of 2.56, 1.61 and 1.76 mV at 0.8, 1.6 and 2.4 V and that of commit 3f37b81 2.47, 2.08
  and 2.32 mV, with samples that do not correlate seed by seed, while the offset without mismatch moved by at
  most 0.05 mV (1.135, 0.623 and 0.281 mV against 1.184, 0.647 and 0.281 mV). signoff's 30 samples likewise
  gave offset_sigma 2.49, 2.01 and 2.30 mV on the old extraction and 2.96, 2.28 and 2.48 mV on the new one.
  Seeds 61 to 180 at tt and 1.6 V (the same offset bench, a one-off script through ``anofit.runner``) gave a
  sigma of 2.172 mV on the old extraction and 2.174 mV on the new one, with means of 0.73 and 0.55 mV, so the
  difference in the first 60 is the sample's, not the layout's. reports/montecarlo.md now comes from the new
  extraction.

  The hold of commit ec1376e changes the device order again, and signoff's 30 samples gave offset_sigma 2.64,
  1.65 and 1.81 mV there. The four recovery cycles lengthen each dynamic run from 2,610 to 3,010 ns of cycles.
  The whole signoff run on that layout took 1,051 s for its spec stage on 8 cores, against 925 s on the layout
  of commit 6af3189. The stage times of reports/ci-budget.md were not measured again, and the convergence study
  (reports/convergence.md) ran the dynamic bench with its former 26 cycles. The recovery cycles take the same
  tolerance and steps, and the study was not run again. Three extractions of that layout gave sha256
  6f89ceb00839acd4, one made while the bound probe drew its cases gave 313c9c1926393e0b, and the fresh clone of
  .ci/run on commit de5e4f1 gave e4671f2486a5f913: each time the same 84 devices in the same order and the same
  376.8 fF of wiring, with the supply label nodes numbered otherwise. The cause was not found, so the
  extraction's digest does not repeat. In that .ci/run the noise bench's run at tt and 2.4 V aborted with a time
  step too small at a vss node. Whether the numbering or the run's own trnoise draws set it off was not run.

  On that extraction reports/montecarlo.md (seeds 1 to 60) reads a sigma of 3.02 mV at 0.8 V, above the 2.9 mV
  design target, against 2.47 mV on the extraction before the hold. Seeds 61 to 180 at tt and 0.8 V (``anofit
  montecarlo comparator --samples 120 --seed 61`` on the same extraction, stopped after its 0.8 V samples) gave
  2.52 mV with a mean of +1.31 mV, so all 180 samples give 2.69 mV. The first 60 sit about 1.3 standard errors
  high, and the spread at 0.8 V is about 2.7 mV.

  Before commit 0089600 anofit started ngspice without the kit's start-up file, which sets ngbehavior=hsa and
  ng_nomodcheck and which signoff's runs read. Every ngspice run of anofit now reads it through SPICE_USERINIT_DIR
  (README, "The process kit"). The gm/ID tables made with it changed seed.toml only in the tables' digest and in
  the PMOS input's gm/ID (16.058462 against 16.058479 1/V). signoff's own figures did not move, because signoff
  always read the file: on the reduced extraction (below) its 30 samples gave offset_sigma 2.64, 1.65 and 1.81 mV
  at 0.8, 1.6 and 2.4 V and offset_3sigma -6.19 to +9.64 mV, as on Magic's netlist of commit ec1376e, and the
  seed's offset check reads 1.83 against 1.65 mV as before. anofit's own Monte Carlo moved, because its seeds now
  name signoff's samples: 60 samples at tt gave a sigma of 2.77, 1.82 and 1.95 mV at 0.8, 1.6 and 2.4 V on the
  reduced netlist, against 3.02, 2.28 and 2.30 mV without the file on Magic's netlist of the same layout, and the
  0.8 V figure is now under the 2.9 mV design target (reports/montecarlo.md, row DR24).

  Since commit 0089600 signoff simulates anofit's reduction of Magic's netlist (README, "Extraction"). On the
  layout of commit ec1376e the reduction keeps 466 of vdd's 868 resistors and 686 of vss's 1,472, within 0.999 and
  1.000 % of every effective resistance, and 1,533 of the 2,721 in all. One run at a time on this machine, tt and
  mismatch sample 1 (a one-off script through anofit's runner, the same deck on both netlists): the offset
  search took 38.5 CPU-s on Magic's netlist and 30.5 on the reduced one at 0.8 V, the dynamic bench 92.2 and 62.2
  CPU-s at 0.8 V, and the noise bench without its post script 540 and 418 CPU-s at 1.6 V, four side by side. The
  reduction therefore saves 1.3 to 1.5 times, with the same figures (offset -1.72119 mV both, t_dec_ns 1.8200 and
  1.8204 ns, energy_pj 3.62545 and 3.62539 pJ, the noise bench's trip point 1.13525 mV both). The whole signoff
  run on the reduced netlist gave the same rows as on Magic's netlist of ec1376e: offset_sigma 1.65 to 2.64 mV,
  energy 3.36 to 3.90 pJ, decision_time 1.52 to 2.60 ns at 21 points and 50 ns at the same 4, kickback 11.1 to
  18.4 mV, noise 0.21 mV to the 9.99 of the 1/f rule at the same 8 points, checks:recovery at the same 8 points and
  checks:offset_corners +12.72 mV at ss_hot and 0.8 V.

  The convergence study ran again for the offset, dynamic and ramp cases on the reduced netlist
  (reports/convergence-reduced.md; its runs ran on commit 0089600 with the study's switch to the reduced netlist
  not yet committed, and the report was written again from their folders with ``--reuse`` on commit c92e42a).
  There reltol 1e-4 no longer agreed: the offset search's trip point at ss_hot moved by one or two 24 uV steps at
  every largest step from 1 to 5 ns, the dynamic bench's t_dec_alternating_ns by 0.024 to 0.040 ns and its
  kickback by 2 to 4 %, and the slow ramp's trip point at tt by 20 uV. The offset search and the slow ramp
  therefore run at reltol 1e-5 now, which costs the search about 1.7 times its former time, and the dynamic
  bench takes 1 ns steps, which agreed as 2 ns did and cost about the same. The saving of the reduction is thus
  spent on the offset search's tolerance: signoff's spec stage took 1,283 s on 8 cores, and the whole run 9,917 CPU-s
  (the offset searches 18 to 30 s each, the dynamic runs 51 to 81 s and the noise runs 354 to 469 s, eight side by
  side), against 1,051 s for the spec stage on Magic's netlist of commit ec1376e at the former settings.

  reports/convergence-reduced.md now holds the same three cases run again on the layout of 2026-12-27 (written on
  commit 66e9bcf, reduced netlist sha256 b855971687359863), whose figures replace those above. reltol 1e-4 still
  moved the offset search at ss_hot and the slow ramp at both corners, and the dynamic bench's search at tt moved
  by one step with a 2 ns step, so the dynamic and ramp decks' settings stand. For the offset search 5 ns agreed
  as 2 ns did and cost 2 % less, so the offset bench takes 5 ns now (``test_decks_take_the_studied_settings``
  holds each deck to the report).

  The extraction still does not repeat: builds and extractions of the layout of commit ec1376e in this checkout
  gave Magic's netlists of sha256 6f7100b134206dac, 313c9c1926393e0b, d49a9503b1cfea4a and (three extractions of
  one GDS) e4671f2486a5f913. Every one that was reduced gave the reduced netlist of sha256 e68d7600d04d0670, whose
  header gives the digest of Magic's netlist after the naming, 5bda5ea05fd4a207 (6f7100b134206dac was reduced
  before the header took its present form, and only its body was compared; 313c9c1926393e0b was not reduced).
  The fresh clones of the two .ci/run of commit 1c10295 extracted d49a9503b1cfea4a and 6f7100b134206dac and
  reduced both to e68d7600d04d0670.

  The 2-core .ci/run of commit 1c10295 failed at the erf check: one of its ten runs (tt, 1.6 V, schematic
  netlist, the input 0.5 predicted sigma below the trip point, the bench's trnoise currents) stopped with
  "Timestep too small; time = 1.5002e-06, timestep = 2.5e-21: trouble with node vinn#branch", at the end of a
  falling clock edge. The 6-core run beside it passed, and so did signoff's 45 noise runs of this work. trnoise
  does not repeat, so the run cannot be made again. The 8-core .ci/run of commit 7bbabae failed the same way at
  another input (time 10.6002 us, node vinp#branch). Sixteen runs of that input's deck outside CI, eight with the
  kit's start-up file and eight without, all finished, so whether the compatibility mode makes such a stop likelier
  is not known. The erf check's inputs now take seeded pwl records of the bench's noise current and step in place
  of trnoise (Gaussian samples from numpy, linear between them, as the convergence study's noise_erf case ran
  them), so its runs repeat; the bench run inside the check and signoff's noise bench still use trnoise and can
  stop the same way.

SR1
  A slow ramp of the differential input from -4 to +4 mV in 0.4 mV steps (doc/probes/ramp.sp on the extracted
  netlist of stop 5, at tt and 1.6 V, ss_hot and sf_cold at 0.8 V, fs_cold at 2.4 V) found no cycle in which
  both outputs rose during evaluation. The decisions flipped once, near +0.4 mV at tt and sf_cold, near 0 mV at
  fs_cold and near +2.0 mV at ss_hot.

SR2
  The probe doc/probes/large_small.sp (+1 V, trip point -1 mV, -1 V, trip point +1 mV, twice) first failed at
  sf_cold and 0.8 V and at tt and 1.6 V. When the latch recharged its nodes, the side that decided last kicked
  ap and an apart by 30 to 45 mV after the equalizing switch had already opened. That switch now takes its gate
  from an inverter with a weak pull-up (groups delay_n and delay_p), so it opens about 3 ns into reset.

  The dynamic bench now changes its input 5 ns into each reset, as a SAR DAC switched at the clock edge would,
  and follows each large input with 1 mV of the other sign. On the extracted netlist at tt
  (``signoff sim signoff/comparator.toml dynamic --corner tt``) 4 to 7 of the 16 cycles after large inputs
  decided for the previous input at every common mode from 0.8 to 2.4 V, so t_dec_ns reads 50 ns.

  ``doc/probes/memory.sh`` searches the trip point of the cycle after a large input and probes the nodes just
  before the input changes and at the end of that cycle's reset. On the extracted netlist at tt and 0.8 V the
  trip point after 0 V was +1.17 mV, and after -1, -0.25, -0.06 and -0.015 V it was above +20 (the end of the
  probe's range), +14.9, +4.84 and +2.10 mV, and after +0.015 to +1 V +0.20 to below -20 mV. The memory is about
  5 % of the previous input, so it is linear in the input step. At ss_hot, sf_cold, fs_cold and ff_cold the
  trip points after -0.25 and +0.25 V lay 10 to over 20 mV apart as well.

  The memory is carried by the folding nodes fp and fn and by the preamplifier outputs ap and an, and it enters
  at the input step itself. At tt and 0.8 V, 0.1 ns before the input changed from -0.25 V to 0 V, fp - fn was
  -5.6 mV and ap - an -0.5 mV. 1 ns later fp - fn was +51 mV and ap - an -38 mV, and at the end of the reset
  they were +12 mV and -57 mV, against +2.3 mV and +4.2 mV after 0 V. The tails and the latch held no
  differential: tp, tn and their limiter nodes moved by at most 23 mV and the latch tail tl by up to 0.12 V
  after 1 V of either sign, the same for both signs, and xp - xn stayed within 0.2 mV. The
  step couples through the gate-drain capacitance of the input pairs onto fp, fn, ap and an, and nothing
  removes it in the reset phase, because these nodes float. In the first nanoseconds of reset fp and fn fall to
  about 0.75 V, below the point where the folding diodes conduct, and ap and an rise to about 2.25 V, where the
  diode loads are nearly off. Then the PMOS pair's 2.2 uA must first recharge the
  folding nodes, which took the whole reset phase (their common mode was 1.04 V at its end), so the kick only
  decays as the diodes slowly turn on. The equalizing switches cannot help, because both are already open when
  the input changes (the one across fp and fn opens at the start of reset, the one across ap and an about 3 ns
  in). An input that changes while they are closed leaves no memory: with the step at 199 ns, during the
  evaluation phase, the trip points after 0, -0.25 and -1 V agreed within 0.01 mV (schematic netlist, tt).

  Three fixes were tried on the schematic netlist at 0.8 V, each keeping both equalizers closed until the
  input of the cycle has settled:

  1. A slower eqd (pull-up 0.42 x 12 to 14 um) and two inverters that give both equalizers sharp gates. The
     trip points after -1, -0.25 and 0 V agreed within 0.05 mV at tt, ss_hot and ff_cold. The longer pull-up
     and the two inverters, whose 0.42 x 4 um devices limit the current through them while eqd ramps, need
     about 15 um more in the PMOS latch row, so by that estimate the block would exceed the 2500 um^2 area
     limit. It was not drawn.
  2. PMOS tail limiter gated by a slow hold signal, so the PMOS pair carries no current until the equalizers
     open (the NMOS tail limiter's gate on eqd as well). The memory vanished at tt, but after -1 V the trip
     point reached the probe's -20 mV range end at ss_hot and +17 mV at sf_cold. The pair then starts so late
     that the common mode has not settled at the clock edge.
  3. The NMOS tail limiter's gate (8.4 um^2) on eqd as the ramp's timing capacitor, and four small transistors
     that derive the equalizer gates from eqd without a path from vdd to vss while it ramps. On the schematic
     netlist with an 8 um eqd pull-up, the trip point after -1 V lay within 0.1 mV of 0 at tt, ff_cold,
     sf_cold and fs_cold (ss_hot was not run), and the energy at tt and 0.8 V rose by 0.36 pJ. It was drawn at
     2488 um^2 (PMOS tail limiter shortened to 10 um, NMOS to 18.5 um, eqd pull-up 7.5 um), and signoff's DRC,
     LVS and extraction passed. On the extracted netlist the trip points after -0.25 and +0.25 V agreed within
     0.04 mV at tt, ff_cold, sf_cold and fs_cold and within 0.38 mV at ss_hot, so the memory was gone, but the
     trip point itself moved to +6.7 mV at tt, +2.4 to +3.7 mV at the cold corners and +16.4 mV at ss_hot,
     against +1.17 and +3.9 mV before at tt and ss_hot. The equalizers open about 9 to 19 ns into reset, and at
     the end of reset at tt ap and an were still at 2.02 V and 16 mV apart with 0 V at the input. A capacitance
     imbalance between ap and an (36.1 against 34.8 fF in the first layout's extraction) would turn that late
     slew into such a differential; this was not probed further. With the 2.5 mV sigma at tt and 0.8 V, the
     offset_3sigma row would then be exceeded, so the fix was not taken.

  A fourth round tried both directions on the schematic netlist with ``doc/probes/hold.sh VARIANT CORNER VCM``,
  which edits a copy of designs/comparator/comparator.spice and runs the dynamic bench on it. Before it, at tt
  and 0.8 V, the committed netlist itself gave 6 wrong cycles after large inputs and 1.82 pJ, the output equalizer
  opening 2.2 ns into reset (eqd above 0.75 V). Figures below are from those runs, 6 wrong cycles unless stated.

  * ``sources``, a source switch under the folding diodes and one over the diode loads, opened with the tails so
    that the nodes keep their charge while the preamplifier is off: 4 wrong cycles at tt and 0.8 V. The nodes
    did not keep their common mode: the pairs' common sources emptied into them, and fp rose to 1.40 V and ap
    fell to 1.19 V before the reset.
  * ``on``, both tails always on: 6 wrong cycles at tt and 0.8 V, and 2.56 against 1.82 pJ there (3.30 against
    2.19 pJ at ff_cold and 1.6 V). With the common mode right, the step's kick still decays too slowly: 270 mV
    on ap - an after a 0.25 V step, decaying with about 13 ns, left 24 mV at the clock edge.
  * Holding only the output equalizer (a folding-node equalizer that opens at the start of reset): 6 wrong
    cycles. Both equalizers must be closed across the step.
  * ``hold_inv``, eqd pull-up 0.42 x 12 um and the folding-node equalizer on an inverter of eqd (0.42 x 4 um
    devices): no wrong cycle at tt, ss_hot and fs_cold at 0.8 and 2.4 V, and at ff_cold and sf_cold at 2.4 V,
    +0.18 pJ at tt and 0.8 V, kickback 10.2 to 17.6 mV. At ff_cold and sf_cold and 0.8 V 2 and 4 cycles
    failed: the equalizers opened 4.6 to 5.4 ns and 8.7 to 9.8 ns into reset, before the step at 5 to 6 ns had
    settled. These two corners need a still weaker pull-up, about 0.42 x 16 um by the run's scaling.
  * ``hold_2t``, the same hold from two 0.42 x 0.5 um devices (a pull-up on en and a pull-down on eqd, so that
    no current flows while eqd ramps) and an eqd pull-up of 0.42 x 18 um: the equalizers opened 4.1 and 5.1 ns
    into reset, too early, because the smaller gate load makes eqd faster and the pull-down switches at the
    NMOS threshold.
  * ``starve``, the eqd pull-up fed from the PMOS tail limiter's node, so that the tail current sets the ramp:
    no wrong cycle at tt and 0.8 V, with 1.67 pJ, but 2 at 1.6 and at 2.4 V, where the PMOS pair is off, the
    limiter's node sits near vdd, and the equalizers opened 4.4 and 2.9 ns into reset.

  So the hold works, and its cost is the delay: the equalizers must stay closed for about 8 ns at the fastest
  corner. With the devices of hold_inv and a 16 um pull-up the PMOS latch row's left end, now about 22 um long
  (PMOS tail limiter, its switch and the 6 um pull-up), grows by about 14 um. The block's width follows that
  row, so at its 42.85 um height that is some 600 um^2 more than the 2383 um^2 of main, past the 2500 um^2 area
  limit. This is an
  estimate from device lengths, not a drawn layout. The fix needs a floorplan that takes the long devices (the
  two tail limiters and the eqd pull-up) out of the latch rows, or a delay with a cost that does not grow with
  its length.

  The layout code now draws the long devices in rows of their own, on rails of their own, at the left end of
  the latch bands (layout of commit 3f37b81, 53.61 by 42.89 um, 2,299 um^2). The shared positions of the clock
  buffer and the logic still start after the longer of those rows, so a 16 um pull-up in the PMOS long row would
  still push the latch rows, and the block, about 10 um wider (an estimate from the device lengths, not a drawn
  layout). The area over the long NMOS row, left of the latch_n channel's tracks, stays empty.

  A fifth round drew the hold. Schematic probes on the netlist of commit 6af3189 first fixed what it needs
  (``doc/probes/hold.sh ideal`` and ``pullup``). With an ideal delay in place of eqd, both equalizers opening
  6.75 ns into reset left no wrong cycle at tt and 0.8 V, nor 6.58 ns at ff, -40 C, 3.6 V and 2.4 V, while 5.75
  ns at tt and 5.58 ns at ff, -40 C, 3.6 V and 0.8 V left 6 and 4 wrong cycles. Holds of 16 and 21 ns at
  ss_hot and 0.8 V, and of 21 ns at ss_hot and at fs_cold and 2.4 V, left none. A longer pull-up alone cannot
  give that hold within the area. At 12 um, eqd passed 0.75 V only 1.91 ns into reset at ff, -40 C, 3.6 V and 0.8 V,
  against 1.32 ns at 6 um, and every um in the PMOS long row widens the block by 1 um. The hold therefore
  takes its delay from a higher threshold on the same ramp. A detector pulls hold down through a diode once
  eqd passes two NMOS thresholds. hold gates the folding-node equalizer, and its complement holdb the output
  equalizer, so both open together at a threshold that does not move with the outputs' common mode, as the
  output equalizer's own threshold on eqd does. Three layouts were drawn, extracted with ``signoff extract``,
  which compares each with its schematic, and run through the dynamic bench (``signoff sim`` at the corners
  named). Only the third went through the whole signoff run and is committed; the first two are described
  here.

  1. A 4 x 1.5 um NMOS capacitor on eqd between the shared positions and the NMOS latch, the detector and an
     inverter for holdb at the right end of the NMOS latch row (2,440 um^2). The energy reached 3.69 to 4.31 pJ
     and passed 4 pJ at 14 of 25 points, 5 points kept a wrong cycle, and failed_recovery was 1 at 21. The
     inverter drew current for as long as hold fell. hold had 20.5 fF of wiring, and the hold nets, routed past
     ap, coupled 4.3 fF more onto ap than onto an.
  2. holdb from a pull-up on hold and a pull-down on enb, so that no current flows while hold falls. The
     diode's source moved to enb, so the detector conducts only in reset. A 4 x 0.5 um capacitor went to the
     right end and the detector between the shared positions and the latch, all hold devices 2 um wide
     (2,499 um^2). At ff_cold the energy was 3.86 to 4.03 pJ, over 4 pJ at 3 of 5 points, and the hold ended
     10.1 ns into reset at ff, -40 C, 3.6 V and 0.8 V, more than needed (the dynamic bench on ngspice with the
     extraction's nominal wiring, as in doc/probes/window.sh). With 0.5 and 1 um devices the bands needed
     under slots, and the block grew to 2,524 um^2.
  3. No capacitor. The diode is a group of its own, 2 x 3 um at the right end of the NMOS latch row, and its
     overdrive sets the hold. At ff, -40 C, 3.6 V and 0.8 V the hold ended 6.88, 7.44 and 7.97 ns into reset
     with the diode 1, 2 and 3 um long (the dynamic bench on ngspice with nominal wiring, as in
     doc/probes/window.sh). This layout is committed (commit ec1376e, 2,477.5
     um^2 by signoff). The whole signoff run on it passes drc, lvs and pex and meets offset_sigma (1.65 to 2.64
     mV), offset_3sigma (-6.18 to +9.64 mV), energy (3.36 to 3.90 pJ) and area. decision_time is 1.52 to
     2.60 ns at 21 points and 50 ns at tt and 0.8 V and at ss_hot from 0.8 to 1.6 V. kickback reads 11.1 to
     18.4 mV.

  What is left is even in the input's sign. ``doc/probes/memory_table.sh build/extracted/comparator.spice 5`` ran
  doc/probes/memory.sh on the extraction of commit ec1376e (sha256 6f89ceb00839acd4) at each corner's device
  section and temperature, with the extraction's nominal wiring and 3.3 V, at reltol 1e-5 and 2 ns steps. The
  table gives the trip point of the cycle after 0 V and the shift of the one after each other input from it,
  in mV. The probe's range ends at +-20 mV, so the shift at ss_hot and 0.8 V after 1 V is at least the value
  given. Before the hold, the shift after -0.25 and +0.25 V was about 5 % of the input, of opposite signs
  (see above).

  .. list-table::
     :header-rows: 1

     * - Corner
       - vcm, V
       - After 0 V
       - -1 V
       - -0.25 V
       - +0.25 V
       - +1 V
     * - tt
       - 0.8
       - +1.620
       - +1.648
       - +0.125
       - +0.125
       - +1.643
     * - tt
       - 1.6
       - +0.868
       - +0.232
       - +0.015
       - +0.015
       - +0.232
     * - tt
       - 2.4
       - +0.387
       - +0.063
       - -0.029
       - -0.029
       - +0.063
     * - ss_hot
       - 0.8
       - +4.725
       - > +15.27
       - +1.182
       - +1.162
       - > +15.27
     * - ss_hot
       - 1.6
       - +2.594
       - +2.717
       - +0.339
       - +0.337
       - +2.700
     * - ss_hot
       - 2.4
       - +1.498
       - +0.459
       - +0.037
       - +0.037
       - +0.459
     * - ff_cold
       - 0.8
       - +0.907
       - +0.229
       - -0.022
       - -0.022
       - +0.232
     * - ff_cold
       - 1.6
       - +0.477
       - +0.061
       - +0.002
       - +0.002
       - +0.061
     * - ff_cold
       - 2.4
       - +0.275
       - +0.017
       - -0.015
       - -0.015
       - +0.017
     * - sf_cold
       - 0.8
       - +0.873
       - +0.522
       - +0.002
       - +0.002
       - +0.522
     * - sf_cold
       - 1.6
       - +0.433
       - -0.054
       - -0.020
       - -0.017
       - -0.054
     * - sf_cold
       - 2.4
       - +0.380
       - +0.051
       - -0.027
       - -0.027
       - +0.051
     * - fs_cold
       - 0.8
       - +0.868
       - +0.208
       - -0.022
       - -0.022
       - +0.208
     * - fs_cold
       - 1.6
       - +0.446
       - +0.051
       - -0.020
       - -0.017
       - +0.054
     * - fs_cold
       - 2.4
       - +0.077
       - -0.020
       - -0.029
       - -0.029
       - -0.020

  The shifts after -1 and +1 V agree within 0.02 mV at every point, so the part that follows the input's sign is
  gone. The part that follows its size passes 0.25 mV, the recovery budget, at tt and 0.8 V, at ss_hot at every
  common mode and at sf_cold and 0.8 V, and it passes 1 mV at tt and 0.8 V and at ss_hot and 0.8 and 1.6 V, where
  the 1 mV cycles fail. The node probes of doc/probes/memory.sh show the cause. At ss_hot and 0.8 V, just before
  the step, the PMOS pair's common source tp follows the lower input, 1.58 V after 1 V against 1.93 V after 0 V.
  It recovers through its limiter, a 0.42 x 11.5 um device in triode, in about 10 ns at tt by estimate (some 390
  kOhm against tp's 27 fF of wiring) and longer at ss_hot. Meanwhile the pair feeds less current into the folding
  nodes, and at the end of the reset ap and an still sat 0.13 V higher than after 0 V. The layout's asymmetry
  turns that common mode into a differential. The hold cannot clear it. With the step moved to 1 ns into reset, or
  into the evaluation before it after the decision, the same cycles still failed (``doc/probes/window.sh``, table
  below). ``doc/probes/tail_boost.sh`` confirms the cause. A 0.42 x 2 um PMOS from vdd to tp, gated by holdb,
  brought the trip point after 1 V at ss_hot and 0.8 V back to within 0.1 mV of the one after 0 V. A 0.42 x 4 um
  NMOS from tn, gated by hold, left a shift of 3.3 mV. The PMOS device as probed also conducts after a decision,
  and with it the energy at ff_cold and 1.6 V rose to 5.2 to 7.1 pJ for lengths of 6 to 2 um (the dynamic bench on
  the extraction with the device added, outside the committed probes). One that conducts only in reset, in
  parallel with the limiter and gated by holdb, costs its current times the hold, about 0.25 pJ at ff_cold for a
  0.42 x 6 um device (an estimate from its current), against 0.10 pJ left under the energy row. It adds a long
  device to the PMOS long row as well, with the same cost in width. It is not drawn.

  ``doc/probes/window.sh build/extracted/comparator.spice CORNER VCM VDD STEP`` runs the dynamic bench on the same
  extraction with its nominal wiring. The step starts STEP ns into reset and settles 1 ns later; -30 puts it 20
  ns into the evaluation before, after the decision. The hold's end is when hold falls through 1.6 V. At ff,
  -40 C and 3.6 V no cycle went wrong at any of the three step times, and the hold ended 7.7 to 8.0 ns into
  reset. At 5 ns the probe reproduces signoff's figures at tt and 0.8 V (1 wrong cycle, 3.63 pJ).

  .. list-table::
     :header-rows: 1

     * - Corner, supply
       - vcm, V
       - Step at 1 ns: wrong cycles, failed_recovery
       - Step at -30 ns: wrong cycles, failed_recovery
       - Hold's end, ns
     * - tt, 3.3 V
       - 0.8
       - 1, 1
       - 1, 1
       - 11.9
     * - tt, 3.3 V
       - 1.6
       - 0, 0
       - 0, 0
       - 11.7 to 11.8
     * - tt, 3.3 V
       - 2.4
       - 0, 0
       - 0, 0
       - 11.6
     * - ss_hot, 3.3 V
       - 0.8
       - 2, 1
       - 1, 1
       - 15.8
     * - ss_hot, 3.3 V
       - 1.6
       - 1, 1
       - 1, 1
       - 15.5 to 15.6
     * - ss_hot, 3.3 V
       - 2.4
       - 0, 1
       - 0, 0
       - 15.4
     * - ff_cold, 3.3 V
       - 0.8
       - 0, 0
       - 0, 0
       - 8.9 to 9.0
     * - ff_cold, 3.3 V
       - 1.6
       - 0, 0
       - 0, 0
       - 8.8
     * - ff_cold, 3.3 V
       - 2.4
       - 0, 0
       - 0, 0
       - 8.7
     * - ff, -40 C, 3.6 V
       - 0.8
       - 0, 0
       - 0, 0
       - 7.9 to 8.0
     * - ff, -40 C, 3.6 V
       - 1.6
       - 0, 0
       - 0, 0
       - 7.8 to 7.9
     * - ff, -40 C, 3.6 V
       - 2.4
       - 0, 0
       - 0, 0
       - 7.7

  The energy at ff, -40 C and 3.6 V read 4.88 to 5.10 pJ. That point is no corner of the specification, whose
  rows hold at 3.3 V, and it stays with the crossings (pending row study:crossings).

SR9
  The mend of SR6 first drew a shorter hold as well: the eqd pull-up 0.42 x 5 um and the diode 2 x 2 um, which
  ended the hold 12.80 ns after clk fell at ss_hot and 0.8 V against 15.46 ns, and gave sigma 2.64 mV there.
  ``doc/probes/window.sh`` on that extraction at ff, -40 C and 3.6 V then found the hold ending 6.47 to 6.67 ns
  into reset and, with the step at 5 ns (settled at 6 ns, the window's end), 1 mV cycles after a large input
  deciding for the previous input. At 0.8 V the step moved earlier shows the margin that the hold needs after
  the input has settled: at 0.66 ns four 1 mV cycles and two recovery cycles went wrong, at 1.16 ns two
  recovery cycles, and at 1.66 ns none.

  .. list-table::
     :header-rows: 1

     * - Hold, ff, -40 C, 3.6 V
       - vcm, V
       - Step at 5 ns: wrong cycles, failed_recovery
       - Steps at 1 and -30 ns
       - Hold's end, ns
     * - 0.42 x 5 um, 2 x 2 um
       - 0.8
       - 4, 2
       - 0, 0
       - 6.64 to 6.67
     * - 0.42 x 5 um, 2 x 2 um
       - 1.6
       - 2, 2
       - 0, 0
       - 6.55 to 6.58
     * - 0.42 x 5 um, 2 x 2 um
       - 2.4
       - 0, 2
       - 0, 0
       - 6.47 to 6.49
     * - 0.42 x 5 um, 2 x 3 um
       - 0.8, 1.6, 2.4
       - 2, 2 / 0, 2 / 0, 1
       - not run
       - 7.01 to 7.20
     * - 0.42 x 6 um, 2 x 3 um (today)
       - 0.8
       - 0, 0
       - 0, 0
       - 7.96 to 8.00
     * - 0.42 x 6 um, 2 x 3 um (today)
       - 1.6
       - 0, 0
       - 0, 0
       - 7.86 to 7.88
     * - 0.42 x 6 um, 2 x 3 um (today)
       - 2.4
       - 0, 0
       - 0, 0
       - 7.75 to 7.77

  Only the hold of commit ec1376e clears the window, so it is drawn again with the symmetric latch wiring and the
  5 um latch input pair. The signoff run of 2026-12-27 on that layout meets every row but decision_time, as
  before: area 2,496.7 um^2, energy 3.45 to 3.983 pJ (ff_cold and 1.6 V), decided cycles 1.50 to 2.46 ns,
  noise 0.092 to 0.359 mV, tt offset sigma 1.86 to 2.15 mV. ``make check-offset-sampled`` read mean -0.40 mV
  and sigma 3.31 mV at ss_hot and 0.8 V (ends -10.33 and +9.53 mV), and the recovery cycles miss at 5 points.
  With the offset search's 5 ns step taken from the convergence study run again (note DR8), signoff sim gives
  sigma 3.32 mV there (ends -10.35 and +9.55 mV), and at tt sigma 1.86 to 2.15 mV as before.
  At ff, -40 C and 3.6 V each comparison takes 4.95 to 5.14 pJ, and the hold ends 7.72 ns after clk falls by
  doc/probes/hold_end.py, which times from clk's mid-point (window.sh times from the start of the reset).

  ``doc/probes/memory_table.sh build/extracted/comparator.spice 8`` on today's extraction (sha256
  2ccb7d3424181460, nominal wiring, 3.3 V) gives the table below, laid out as the one of commit ec1376e in note
  SR2. After 1 V of either sign the trip point at ss_hot and 0.8 V moves by +1.43 and +1.45 mV, against at
  least +15.27 mV on the layout of commit ec1376e. That is 0.45 mV more than the 1 mV overdrive of the cycle
  after it, so decision_time stays open there. The shift passes the 0.25 mV recovery budget at tt and 1.6 V as
  well (-0.33 mV). The probe ran at 0.8, 1.6 and 2.4 V only, and the recovery check's other misses lie at 1.2
  and 2.0 V.

  .. list-table::
     :header-rows: 1

     * - Corner
       - vcm, V
       - After 0 V
       - -1 V
       - -0.25 V
       - +0.25 V
       - +1 V
     * - tt
       - 0.8
       - -0.201
       - +0.076
       - -0.042
       - -0.042
       - +0.078
     * - tt
       - 1.6
       - -0.211
       - -0.325
       - -0.088
       - -0.088
       - -0.322
     * - tt
       - 2.4
       - -0.575
       - +0.034
       - -0.022
       - -0.022
       - +0.037
     * - ss_hot
       - 0.8
       - -0.206
       - +1.445
       - +0.044
       - +0.042
       - +1.431
     * - ss_hot
       - 1.6
       - -0.441
       - -0.186
       - -0.107
       - -0.105
       - -0.186
     * - ss_hot
       - 2.4
       - -0.760
       - +0.059
       - -0.024
       - -0.027
       - +0.061
     * - ff_cold
       - 0.8
       - -0.067
       - +0.037
       - -0.020
       - -0.020
       - +0.037
     * - ff_cold
       - 1.6
       - -0.016
       - -0.032
       - +0.000
       - +0.000
       - -0.029
     * - ff_cold
       - 2.4
       - -0.309
       - +0.024
       - -0.010
       - -0.010
       - +0.024
     * - sf_cold
       - 0.8
       - -0.184
       - +0.022
       - -0.034
       - -0.034
       - +0.022
     * - sf_cold
       - 1.6
       - -0.116
       - -0.234
       - -0.051
       - -0.051
       - -0.232
     * - sf_cold
       - 2.4
       - -0.275
       - +0.054
       - -0.020
       - -0.020
       - +0.056
     * - fs_cold
       - 0.8
       - -0.123
       - +0.029
       - -0.017
       - -0.015
       - +0.029
     * - fs_cold
       - 1.6
       - -0.087
       - -0.095
       - -0.027
       - -0.027
       - -0.093
     * - fs_cold
       - 2.4
       - -0.468
       - -0.012
       - -0.020
       - -0.020
       - -0.012
