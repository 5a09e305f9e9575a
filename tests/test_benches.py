# Bench measurement tests

import math
import re
from pathlib import Path

import pytest

from anofit import AnofitError, checks, convergence, runner

ROOT = Path(__file__).resolve().parents[1]
OFFSET = ROOT / "designs" / "comparator" / "benches" / "offset.sp"
DYNAMIC = ROOT / "designs" / "comparator" / "benches" / "dynamic.sp"
STANDIN = ROOT / "tests" / "cases" / "standin_comparator.spice"
RUNS = ROOT / "build" / "runs" / "tests"

DYNAMIC_FIGURES = (
    "offset_mv", "t_dec_ns", "t_dec_p_ns", "t_dec_n_ns", "t_dec_after_large_ns", "t_dec_alternating_ns", "failed_cycles",
    "failed_after_large", "missing_cycles", "failed_recovery", "energy_pj", "kickback_mv",
)


pytestmark = pytest.mark.usefixtures("project_root")

# The tests that share a fixture's runs go to one test worker, which makes the runs once
RANGE = pytest.mark.xdist_group("benches_range")
DYNAMIC_STANDIN = pytest.mark.xdist_group("benches_dynamic")
SEEDS = pytest.mark.xdist_group("benches_seeds")


@pytest.fixture(scope="module")
def corner():
    return runner.load_corners()["tt"]


def standin(folder, **values):
    """A copy of the stand-in comparator with other defaults on its .subckt line."""
    text = STANDIN.read_text()
    for key, value in values.items():
        text, count = _set_default(text, key, value)
        assert count == 1, f"stand-in has no parameter {key}"
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "standin.spice"
    path.write_text(text)
    return path


def _set_default(text, key, value):
    lines = text.splitlines()
    count = 0
    for index, line in enumerate(lines):
        if line.startswith(".subckt"):
            words = line.split()
            for position, word in enumerate(words):
                if word.startswith(f"{key}="):
                    words[position] = f"{key}={value}"
                    count += 1
            lines[index] = " ".join(words)
    return "\n".join(lines) + "\n", count


def run_decks(jobs, corner, label):
    """jobs: name -> (deck text, netlist, figures, seed, mismatch)"""
    runs = []
    for name, (deck, netlist, figures, seed, mismatch) in jobs.items():
        text = runner.prepare(deck, netlist, corner, {"vcm": 1.6}, seed, mismatch=mismatch)
        runs.append(runner.Run(name, text, RUNS / label / name, figures))
    return {run.name: run.result for run in runner.run_all(runs, label)}


# search range of the offset bench, on the stand-in
@pytest.fixture(scope="module")
def range_results(corner):
    jobs = {}
    for offset in ("-101m", "-99m", "99m", "101m"):
        netlist = standin(RUNS / "range" / f"netlist_{offset}", offset=offset)
        jobs[f"offset_{offset}"] = (OFFSET.read_text(), netlist, ("offset_mv",), 1, False)
    return run_decks(jobs, corner, "range")


@RANGE
@pytest.mark.parametrize("offset, printed", [("101m", 100.0), ("-101m", -100.0)])
def test_offset_past_range_prints_end(range_results, offset, printed):
    assert range_results[f"offset_{offset}"]["offset_mv"] == printed


# The search's 13 halvings of 200 mV leave a cell of 24 uV, whose middle lies within 12 uV of the trip point
@RANGE
@pytest.mark.parametrize("offset, printed", [("99m", 99.0), ("-99m", -99.0)])
def test_offset_inside_range_is_found(range_results, offset, printed):
    assert range_results[f"offset_{offset}"]["offset_mv"] == pytest.approx(printed, abs=200 / 2**13 / 2)


# dynamic bench measurements, on the stand-in
@pytest.fixture(scope="module")
def dynamic_results(corner):
    cases = {
        "outn_slower": dict(rise_p="3n", rise_n="6n"),
        "outp_slower": dict(rise_p="6n", rise_n="3n"),
        "never": dict(sense=0),
        "wrong": dict(sense=-1),
        "both": dict(sense=2),
        "past_range": dict(offset="101m"),
        "memory": dict(memory=0.02),
        "memory_half_mv": dict(memory=1.25e-3),
        "memory_fifth_mv": dict(memory=0.5e-3),
        "late_slow": dict(lag=20),
        "early_slow": dict(early=1),
    }
    jobs = {}
    for name, values in cases.items():
        netlist = standin(RUNS / "dynamic" / f"netlist_{name}", **values)
        jobs[name] = (DYNAMIC.read_text(), netlist, DYNAMIC_FIGURES, 1, False)
    return run_decks(jobs, corner, "dynamic")


@DYNAMIC_STANDIN
@pytest.mark.parametrize("case, outp, outn", [("outn_slower", 3.0, 6.0), ("outp_slower", 6.0, 3.0)])
def test_worse_polarity_is_printed(dynamic_results, case, outp, outn):
    figures = dynamic_results[case]
    assert figures["t_dec_p_ns"] == pytest.approx(outp, abs=0.05)
    assert figures["t_dec_n_ns"] == pytest.approx(outn, abs=0.05)
    assert figures["t_dec_ns"] == pytest.approx(6.0, abs=0.05)
    assert figures["failed_cycles"] == 0


@DYNAMIC_STANDIN
@pytest.mark.parametrize("case", ["never", "wrong", "both", "past_range"])
def test_failed_decision_reads_50_ns(dynamic_results, case):
    figures = dynamic_results[case]
    assert figures["t_dec_ns"] == 50
    assert figures["failed_cycles"] >= 4


# cycles after large inputs
@DYNAMIC_STANDIN
def test_wrong_decision_after_large_input_reads_50_ns(dynamic_results):
    # 2 % of the 100 ns low-pass of the input, about 0.4 of the large input by the next evaluation, biases the next
    # decision by 8 and 2 mV after 1 V and 0.25 V, past the 1 mV input, and by 0.5 and 0.12 mV after 60 and 15 mV
    figures = dynamic_results["memory"]
    assert figures["t_dec_ns"] == 50
    assert figures["t_dec_after_large_ns"] == 50
    assert figures["failed_after_large"] == 4
    assert figures["failed_cycles"] == 4
    assert figures["t_dec_alternating_ns"] < 50


@DYNAMIC_STANDIN
def test_recovery_cycles_catch_a_memory_that_the_1_mv_cycles_miss(dynamic_results):
    # hist reaches 0.63 V by the end of a 1 V cycle and 0.40 V by the next clock edge, so 1.25e-3 of it biases that
    # decision by 0.50 mV: the 1 mV cycles still decide, and both 0.25 mV recovery cycles go the previous way
    figures = dynamic_results["memory_half_mv"]
    assert figures["failed_after_large"] == 0
    assert figures["t_dec_ns"] < 50
    assert figures["failed_recovery"] == 2


@DYNAMIC_STANDIN
def test_recovery_cycles_pass_a_memory_inside_the_budget(dynamic_results):
    # 0.5e-3 of 0.40 V is 0.20 mV, inside the 0.25 mV of the recovery cycles
    figures = dynamic_results["memory_fifth_mv"]
    assert figures["failed_recovery"] == 0
    assert figures["failed_cycles"] == 0


@DYNAMIC_STANDIN
def test_recovery_cycles_count_no_wrong_decision_without_memory(dynamic_results):
    for case in ("outn_slower", "outp_slower", "late_slow", "early_slow"):
        assert dynamic_results[case]["failed_recovery"] == 0, case
    assert dynamic_results["memory"]["failed_recovery"] == 2
    assert dynamic_results["wrong"]["failed_recovery"] == 4


@DYNAMIC_STANDIN
def test_worst_cycle_late(dynamic_results):
    figures = dynamic_results["late_slow"]
    assert figures["failed_cycles"] == 0
    assert figures["t_dec_ns"] == figures["t_dec_after_large_ns"]
    assert figures["t_dec_ns"] > 20
    # the alternating cycles keep the stand-in's outn time, stretched by under 1 % through their 1 mV history
    assert figures["t_dec_alternating_ns"] == pytest.approx(6.0, abs=0.1)


@DYNAMIC_STANDIN
def test_worst_cycle_early(dynamic_results):
    # rise times doubled before 1.05 us: 12 ns in the alternating cycles, 6 ns after the large inputs
    figures = dynamic_results["early_slow"]
    assert figures["failed_cycles"] == 0
    assert figures["t_dec_ns"] == pytest.approx(12.0, abs=0.05)
    assert figures["t_dec_after_large_ns"] == pytest.approx(6.0, abs=0.05)
    assert figures["t_dec_alternating_ns"] == pytest.approx(12.0, abs=0.05)


def test_missing_cycle_fails(corner):
    netlist = standin(RUNS / "dynamic" / "netlist_stop", stop=1)
    text = runner.prepare(DYNAMIC.read_text(), netlist, corner, {"vcm": 1.6}, 1)
    run = runner.Run("stop", text, RUNS / "dynamic_stop" / "stop", DYNAMIC_FIGURES)
    with pytest.raises(AnofitError, match="1 of 1 runs failed"):
        runner.run_all([run], "dynamic_stop")

    # signoff reads the figures, and they fail the row: clk stuck low from 1.5 us leaves cycles 16 to 30 without edges
    log = (RUNS / "dynamic_stop" / "stop" / "run.log").read_text()
    assert "Error: measure" in log
    printed = dict(re.findall(r"^(t_dec_ns|missing_cycles) = (\S+)$", log, re.M))
    assert float(printed["t_dec_ns"]) == 50
    assert float(printed["missing_cycles"]) == 15


@DYNAMIC_STANDIN
def test_no_bracket_prints_end(dynamic_results):
    assert dynamic_results["never"]["offset_mv"] == 100
    assert dynamic_results["past_range"]["offset_mv"] == 100


@DYNAMIC_STANDIN
def test_energy_against_hand_calculation(dynamic_results):
    # 10 uA from 3.3 V for a 100 ns cycle is 3.3 pJ; the clock inverter adds a little
    energy = dynamic_results["outn_slower"]["energy_pj"]
    assert 3.3 <= energy <= 3.3 * 1.03


@DYNAMIC_STANDIN
def test_kickback_against_hand_calculation(dynamic_results):
    # 5 uA through the 1 kOhm source resistor is 5 mV
    assert dynamic_results["outn_slower"]["kickback_mv"] == pytest.approx(5.0, rel=0.02)


# mismatch seeds on the comparator
@pytest.fixture(scope="module")
def seeded(corner, schematic_netlist):
    deck = OFFSET.read_text()
    jobs = {
        "seed_3_first": (deck, schematic_netlist, ("offset_mv",), 3, True),
        "seed_3_again": (deck, schematic_netlist, ("offset_mv",), 3, True),
        "seed_4": (deck, schematic_netlist, ("offset_mv",), 4, True),
    }
    return run_decks(jobs, corner, "seeds")


@SEEDS
def test_same_seed_same_offset(seeded):
    assert seeded["seed_3_first"]["offset_mv"] == seeded["seed_3_again"]["offset_mv"]


@SEEDS
def test_other_seed_other_offset(seeded):
    assert abs(seeded["seed_3_first"]["offset_mv"] - seeded["seed_4"]["offset_mv"]) > 0.01


# the slow-ramp check on the schematic netlist
def test_offset_ramp_on_schematic(schematic_netlist):
    problems = checks.offset_ramp(schematic_netlist, 7)
    assert not problems, "\n".join(problems)


def test_offset_ramp_needs_a_netlist(tmp_path):
    with pytest.raises(AnofitError, match="no such netlist"):
        checks.offset_ramp(tmp_path / "missing.spice", 7)


# the benches' own settings against the convergence study's reference, on the reduced extraction. signoff runs each
# bench at its own setting only, so no signoff run sets it against a finer one.
SEARCH = re.compile(r"^while step < (\d+)$(.*?)^  tran 0\.1n (\d+)n 0 \$&search_step$", re.M | re.S)
SEARCH_STEPS, SEARCH_STOP_NS = 13, 155
OFFSET_CLOCK = "vckin ckin 0 pulse({vdd} 0 5n 0.2n 0.2n 49.8n 100n)"
DYNAMIC_CLOCK = "let clock[2] = 5n"
CYCLES = "tran 0.1n 3010n 0 $&cycle_step"
TEN_CYCLES = "tran 0.1n 1010n 0 $&cycle_step"
CELL_MV = 200 / 2**SEARCH_STEPS


def edit(text, old, new):
    assert text.count(old) == 1, f"the bench no longer has exactly one '{old}'"
    return text.replace(old, new)


def search(text, steps=None, stop_ns=None, low=None, high=None):
    """The bench with its binary search changed: steps, the end of each transient, its range."""
    match = SEARCH.search(text)
    assert match, "the bench has no search loop whose transients take search_step"
    steps = match.group(1) if steps is None else steps
    stop_ns = match.group(3) if stop_ns is None else stop_ns
    text = (text[:match.start()] + f"while step < {steps}{match.group(2)}  tran 0.1n {stop_ns}n 0 $&search_step"
            + text[match.end():])
    if low is not None:
        text = edit(edit(text, "let lo = -0.1\n", f"let lo = {low:.9f}\n"), "let hi = 0.1\n", f"let hi = {high:.9f}\n")
    return text


def test_searches_as_compared():
    for bench in (OFFSET, DYNAMIC):
        match = SEARCH.search(bench.read_text())
        assert match, f"{bench.name} has no search loop whose transients take search_step"
        assert (int(match.group(1)), int(match.group(3))) == (SEARCH_STEPS, SEARCH_STOP_NS), bench.name
    assert OFFSET.read_text().count(OFFSET_CLOCK) == 1, "the offset bench's clock no longer rises first at 5 ns"
    assert DYNAMIC.read_text().count(DYNAMIC_CLOCK) == 1, "the dynamic bench's search no longer moves the clock to 5 ns"
    assert DYNAMIC.read_text().count(CYCLES) == 1, "the dynamic bench's cycles no longer take cycle_step"


# The search ends in a cell of 24 uV, with outp decided at its upper end and outn at its lower end. At the reference
# setting one search step at each end must decide the same way, so that the reference's search would end in the same
# cell. A single step at x runs with the range x +- 1 nV, and a printed offset below x means that outp rose.
def test_offset_search_step_against_reference(corner, reduced_netlist):
    offset = OFFSET.read_text()
    trip = run_decks({"search": (offset, reduced_netlist, ("offset_mv",), 1, False)}, corner,
                     "step_offset")["search"]["offset_mv"]
    ends = {"low": (trip - CELL_MV / 2) / 1000, "high": (trip + CELL_MV / 2) / 1000}
    reference = convergence.case("offset").reference
    jobs = {name: (convergence.with_setting(search(offset, steps=1, low=value - 1e-9, high=value + 1e-9), reference),
                   reduced_netlist, ("offset_mv",), 1, False) for name, value in ends.items()}
    fine = run_decks(jobs, corner, "step_offset_reference")
    outp = {name: fine[name]["offset_mv"] < ends[name] * 1000 for name in ends}
    print(f"benches: offset {trip:+.5f} mV at the bench's setting; at {reference.label()} outp "
          f"{'rises' if outp['high'] else 'falls'} at {ends['high'] * 1000:+.5f} mV and "
          f"{'rises' if outp['low'] else 'falls'} at {ends['low'] * 1000:+.5f} mV", flush=True)
    assert outp == {"low": False, "high": True}


# The first ten cycles (warm-up and the eight alternating at 1 mV) make t_dec_alternating_ns, energy_pj and
# kickback_mv. The reference run takes the bench's trip point instead of searching again.
def test_dynamic_cycles_step_against_reference(corner, reduced_netlist):
    ten = edit(edit(DYNAMIC.read_text(), "let ncycles = 30", "let ncycles = 10"), CYCLES, TEN_CYCLES)
    coarse = run_decks({"coarse": (ten, reduced_netlist, DYNAMIC_FIGURES, 1, False)}, corner, "step_dynamic")["coarse"]
    trip = coarse["offset_mv"] / 1000
    entry = convergence.case("dynamic")
    fine_deck = convergence.with_setting(search(ten, steps=0, low=trip, high=trip), entry.reference)
    fine = run_decks({"fine": (fine_deck, reduced_netlist, DYNAMIC_FIGURES, 1, False)}, corner,
                     "step_dynamic_reference")["fine"]
    print(f"benches: dynamic {coarse} at the bench's setting against {fine} at {entry.reference.label()}", flush=True)
    assert fine["offset_mv"] == pytest.approx(coarse["offset_mv"], abs=1e-6)
    assert fine["failed_cycles"] == coarse["failed_cycles"] == 0
    rows = {name: entry.rows[name] for name in ("t_dec_alternating_ns", "energy_pj", "kickback_mv")}
    for figure, reference, candidate, passes, bound in convergence.compare(rows, fine, coarse):
        assert passes, f"{figure}: {candidate} at the bench's setting, {reference} at the reference, {bound}"


# The search of 13 steps of 155 ns against the former 16 steps of 200 ns with the clock's first edge at 50 ns, both
# reading the second decision at the end of its evaluation phase, on the schematic with the mismatch of seed 3
def test_search_against_former_search(corner, schematic_netlist):
    offset = OFFSET.read_text()
    former = search(edit(offset, OFFSET_CLOCK, OFFSET_CLOCK.replace(" 5n ", " 50n ")), steps=16, stop_ns=200)
    jobs = {
        "search": (offset, schematic_netlist, ("offset_mv",), 3, True),
        "former": (former, schematic_netlist, ("offset_mv",), 3, True),
    }
    results = run_decks(jobs, corner, "search_former")
    resolution = 200 / 2**SEARCH_STEPS
    print(f"benches: offset {results['search']['offset_mv']:+.4f} mV, former search "
          f"{results['former']['offset_mv']:+.4f} mV, resolution {resolution:.4f} mV", flush=True)
    assert results["search"]["offset_mv"] == pytest.approx(results["former"]["offset_mv"], abs=resolution)


# noise bench, on a stand-in with a linear preamplifier of known noise
NOISE = ROOT / "designs" / "comparator" / "benches" / "noise.sp"
NOISE_STANDIN = ROOT / "tests" / "cases" / "standin_noise.spice"
NOISE_FLICKER_STANDIN = ROOT / "tests" / "cases" / "standin_flicker.spice"
NOISE_FIGURES = ("noise_gain", "noise_corner_mhz", "noise_band_mhz", "trnoise_step_ns", "noise_density_nv",
                 "trnoise_amplitude_uv", "noise_pred_mv", "noise_trip_mv", "noise_band_low_khz", "noise_flicker_nv",
                 "noise_flicker_alpha", "trnoise_flicker_namp_uv")
NOISE_GROUP = pytest.mark.xdist_group("benches_noise")
BOLTZMANN = 1.380649e-23
# the band's lower edge, the inverse of one input level's run of 61 cycles
NOISE_BAND_LOW = 1 / 6.1e-6


@pytest.fixture(scope="module")
def noise_results(corner):
    runs = []
    for name, sense, standin in (("plain", 1, NOISE_STANDIN), ("swapped", -1, NOISE_STANDIN),
                                 ("flicker", 1, NOISE_FLICKER_STANDIN)):
        folder = RUNS / "noise" / f"netlist_{name}"
        folder.mkdir(parents=True, exist_ok=True)
        netlist = folder / "standin.spice"
        text, count = _set_default(standin.read_text(), "sense", sense)
        assert count == 1
        netlist.write_text(text)
        deck = runner.prepare(NOISE.read_text(), netlist, corner, {"vcm": 1.6}, 1)
        runs.append(runner.Run(name, deck, RUNS / "noise" / name, NOISE_FIGURES))
    runner.run_all(runs, "noise")
    return {run.name: (run.result, run.folder) for run in runs}


def _standin_noise_by_hand():
    """The stand-in's static case by hand: gain 5 / |1 + j f / fc| with fc = 1 / (2 pi 10 kOhm 1 pF), output noise
    2 x 4 k T R through the same pole, at 27 C. The deck's band ends at the first point of its 20-a-decade grid where
    the gain is below 1: 5 / sqrt(1 + (f / fc)^2) = 1 at fc sqrt(24) = 77.97 MHz, so 10^(158 / 20) Hz = 79.43 MHz."""
    import numpy as np

    fc = 1 / (2 * math.pi * 10e3 * 1e-12)
    band = 10 ** (158 / 20)
    step = 1 / (2 * band)
    thermal = 2 * 4 * BOLTZMANN * 300.15 * 10e3
    power = thermal * fc * (math.atan(band / fc) - math.atan(NOISE_BAND_LOW / fc))
    frequency = np.logspace(math.log10(NOISE_BAND_LOW), 10, 200001)
    carried = np.trapezoid(25 / (1 + (frequency / fc) ** 2) * np.sinc(frequency * step) ** 4, frequency)
    density = math.sqrt(power / carried)
    return {"band_mhz": band / 1e6, "step_ns": step * 1e9, "pred_mv": 1e3 * math.sqrt(power) / 5,
            "density_nv": density * 1e9, "amplitude_uv": 1e6 * density / math.sqrt(2) / math.sqrt(2 * step)}


@NOISE_GROUP
def test_noise_static_case_by_hand(noise_results):
    # pred 0.01702 mV, density 3.90 nV/sqrt(Hz) and 24.6 uV a source, within the deck's coarse grid; a missing
    # sqrt(2) split or NT in place of 2 NT would be 41 % off
    figures, _ = noise_results["plain"]
    hand = _standin_noise_by_hand()
    print(f"noise: deck {figures}, by hand {hand}")
    assert figures["noise_gain"] == pytest.approx(5.0, rel=1e-3)
    # the corner is the grid's first point past fc = 15.92 MHz, 10^(145 / 20) Hz
    assert figures["noise_corner_mhz"] == pytest.approx(10 ** (145 / 20) / 1e6, rel=1e-3)
    assert figures["noise_band_mhz"] == pytest.approx(hand["band_mhz"], rel=1e-3)
    assert figures["trnoise_step_ns"] == pytest.approx(hand["step_ns"], rel=1e-3)
    assert figures["noise_pred_mv"] == pytest.approx(hand["pred_mv"], rel=0.03)
    assert figures["noise_density_nv"] == pytest.approx(hand["density_nv"], rel=0.03)
    assert figures["trnoise_amplitude_uv"] == pytest.approx(
        figures["noise_density_nv"] * 1e-3 / math.sqrt(2) / math.sqrt(2 * figures["trnoise_step_ns"] * 1e-9), rel=1e-4)


@NOISE_GROUP
def test_noise_flicker_sized_by_hand(noise_results):
    # Each 1 MOhm load carries I = 1.65 V / 1.01 MOhm and adds KF I^2 / f on 10 kOhm || 1 MOhm; the two sides add
    # and refer to the input through the gain 5 x 1 / 1.01, so K = 2 KF I^2 Rp^2 / g^2 and alpha 1. A trnoise input
    # then takes NAMP = sqrt(K / 2 x 2 pi NT / (2 NT)) = sqrt(pi K / 2), whatever its step; a factor of 2 in NAMP or
    # an exponent of the wrong sign fails
    import numpy as np
    from anofit import noise

    figures, _ = noise_results["flicker"]
    current, parallel, gain = 1.65 / 1.01e6, 1 / (1 / 10e3 + 1 / 1e6), 5 / 1.01
    density = 2 * 1e-6 * current**2 * parallel**2 / gain**2
    print(f"noise: flicker stand-in {figures}, K {density:.4g} V^2")
    assert figures["noise_band_low_khz"] == pytest.approx(NOISE_BAND_LOW / 1e3, rel=1e-4)
    assert figures["noise_flicker_alpha"] == pytest.approx(1.0, abs=0.01)
    assert figures["noise_flicker_nv"] == pytest.approx(1e9 * math.sqrt(density / 1e3), rel=0.01)
    assert figures["trnoise_flicker_namp_uv"] == pytest.approx(1e6 * math.sqrt(math.pi * density / 2), rel=0.01)
    namp = noise.flicker_namp(figures["noise_flicker_nv"] ** 2 * 1e-18 * 1e3 ** figures["noise_flicker_alpha"],
                              figures["noise_flicker_alpha"], figures["trnoise_step_ns"] * 1e-9)
    assert figures["trnoise_flicker_namp_uv"] == pytest.approx(namp * 1e6, rel=1e-3)

    # the band's power through the pole from 1 / 6.1 us, thermal and 1/f, referred to the input
    fc = 1 / (2 * math.pi * parallel * 1e-12)
    band = figures["noise_band_mhz"] * 1e6
    frequency = np.logspace(math.log10(NOISE_BAND_LOW), math.log10(band), 200001)
    output = (2 * 4 * BOLTZMANN * 300.15 * parallel + 2 * 1e-6 * current**2 * parallel**2 / frequency) / (
        1 + (frequency / fc) ** 2)
    predicted = 1e3 * math.sqrt(np.trapezoid(output, frequency)) / gain
    assert figures["noise_pred_mv"] == pytest.approx(predicted, rel=0.03)


def test_flicker_namp_by_hand():
    from anofit import noise
    # alpha 1: NAMP^2 = K / 2 x 2 pi NT / (2 NT) = pi K / 2; alpha 2 at NT 1 ns: K / 2 x (2 pi 1e-9)^2 / 2e-9
    assert noise.flicker_namp(1e-12, 1.0, 5e-9) == pytest.approx(math.sqrt(math.pi * 1e-12 / 2), rel=1e-12)
    assert noise.flicker_namp(1e-6, 2.0, 1e-9) == pytest.approx(
        math.sqrt(1e-6 / 2 * (2 * math.pi * 1e-9) ** 2 / 2e-9), rel=1e-12)
    for density, alpha, step in ((0.0, 1.0, 1e-9), (1e-12, 0.0, 1e-9), (1e-12, 2.5, 1e-9), (1e-12, 1.0, -1e-9)):
        with pytest.raises(AnofitError, match="not a 1/f source"):
            noise.flicker_namp(density, alpha, step)


@NOISE_GROUP
def test_noise_counts_recover_the_sources(noise_results):
    # The stand-in decides on the input alone, so its decisions scatter with the two trnoise sources: each holds
    # its amplitude a at its grid points and is linear in between, whose variance averaged over the phase of the
    # clock against the grid is 2/3 a^2, so sigma = sqrt(2 x 2/3) a for the difference. A factor of 2 fails.
    from anofit import noise

    figures, folder = noise_results["plain"]
    static, levels = noise.read_counts(folder / noise.COUNTS)
    assert static["noise_pred_mv"] == pytest.approx(figures["noise_pred_mv"], rel=1e-4)
    expected = math.sqrt(4 / 3) * figures["trnoise_amplitude_uv"] * 1e-3
    fit = noise.probit_fit([level[0] for level in levels], [level[1] for level in levels],
                           [level[1] + level[2] for level in levels])
    print(f"noise: counts {levels}, fit {fit}, expected sigma {expected:.4g} mV")
    assert fit is not None
    assert expected / 1.5 < fit[1] < expected * 1.5
    assert sum(level[3] for level in levels) == 0


@NOISE_GROUP
def test_noise_swapped_sense_gives_no_fit(noise_results):
    from anofit import noise

    figures, folder = noise_results["swapped"]
    assert abs(figures["noise_trip_mv"]) == 100
    _, levels = noise.read_counts(folder / noise.COUNTS)
    assert noise.probit_fit([level[0] for level in levels], [level[1] for level in levels],
                            [level[1] + level[2] for level in levels]) is None


def test_output_load_matches_the_port_table():
    # the README's port table names the load of each output, and the dynamic bench puts that load on both
    table = [line for line in (ROOT / "README.md").read_text().splitlines() if line.startswith("| outp, outn |")]
    assert len(table) == 1, "the README's port table has no single row for outp and outn"
    stated = re.search(r"drives at most (\d+(?:\.\d+)?) fF", table[0])
    assert stated, "the port table's outp and outn row names no load"
    loads = {}
    for line in DYNAMIC.read_text().splitlines():
        words = line.split()
        if len(words) == 4 and words[0].lower().startswith("c") and words[2] == "0":
            loads[words[1]] = words[3]
    assert loads == {"outp": f"{stated.group(1)}f", "outn": f"{stated.group(1)}f"}
