# Reduction of the extracted netlist

import random
from pathlib import Path

import pytest

from anofit import AnofitError, checks, reduce, runner

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
RUNS = ROOT / "build" / "runs" / "tests" / "reduce"
OFFSET = ROOT / "designs" / "comparator" / "benches" / "offset.sp"
DYNAMIC = ROOT / "designs" / "comparator" / "benches" / "dynamic.sp"
NOISE = ROOT / "designs" / "comparator" / "benches" / "noise.sp"
DYNAMIC_FIGURES = ("offset_mv", "t_dec_ns", "failed_cycles", "energy_pj")
CYCLES = "tran 0.1n 3010n 0 $&cycle_step"
TEN_CYCLES = "tran 0.1n 1010n 0 $&cycle_step"
NOISE_FIGURES = ("noise_gain", "noise_density_nv", "noise_band_mhz", "noise_pred_mv")

pytestmark = pytest.mark.usefixtures("project_root")


def case(name):
    return (CASES / name).read_text()


def permuted(text, seed):
    """The netlist with every piece renamed at random, its R and C lines shuffled and their ends swapped at random."""
    chooser = random.Random(seed)
    lines = text.splitlines()
    pieces = sorted({word for line in lines for word in node_words(line) if "__" in word})
    shuffled = pieces[:]
    chooser.shuffle(shuffled)
    names = {piece: f"{reduce.net_of(piece)}__z{index}" for index, piece in enumerate(shuffled)}
    body, elements = [], []
    for line in lines:
        count = len(node_words(line))
        words = line.split()
        words[1:1 + count] = [names.get(word, word) for word in words[1:1 + count]]
        if line[:1] in "RC":
            if chooser.random() < 0.5:
                words[1], words[2] = words[2], words[1]
            elements.append(" ".join(words))
        elif line[:1] == "X":
            body.append(" ".join(words))
        else:
            body.append(line)
    chooser.shuffle(elements)
    end = next(index for index, line in enumerate(body) if line.startswith(".ends"))
    return "\n".join(body[:end] + elements + body[end:]) + "\n"


def node_words(line):
    words = line.split()
    return words[1:5] if line[:1] == "X" else words[1:3] if line[:1] in "RC" else []


def resistors(text):
    return {tuple(sorted(line.split()[1:3])) + (float(line.split()[3]),) for line in text.splitlines() if line.startswith("Rw")}


# The 1 % bound by hand: 10 Ohm in parallel with R2 is 10 R2 / (10 + R2), and without R2 it is 10 Ohm, a rise of
# 10 / R2, so 0.999 % for 1001 Ohm and 1.001 % for 999 Ohm
def test_bound_removes_just_under_and_keeps_just_over():
    result = reduce.reduce(case("reduce_bound.spice"), "reduce_bound.spice")
    kept = {value for _, _, value in resistors(result.text)}
    print(f"reduce: kept {sorted(kept)}, largest change {100 * result.worst['vss']:.4f} %", flush=True)
    assert 1001.0 not in kept
    assert {10.0, 999.0} <= kept
    assert result.removed == {"vdd": (0, 0), "vss": (1, 4)}
    assert result.worst["vss"] == pytest.approx(10 / 1001, rel=1e-9)


def test_bound_by_effective_resistance():
    nodes = ["vss", "vss__a"]
    both = reduce.effective_resistances(nodes, [("vss", "vss__a", 10.0), ("vss", "vss__a", 1001.0)])
    alone = reduce.effective_resistances(nodes, [("vss", "vss__a", 10.0)])
    assert both[0, 1] == pytest.approx(10 * 1001 / 1011, rel=1e-12)
    assert reduce.largest_change(both, alone) == pytest.approx(10 / 1001, rel=1e-9)


# Each 2 kOhm tap alone moves an effective resistance by 0.60 %, both together by 1.13 %
def test_mirrored_taps_removable_alone_but_not_both():
    result = reduce.reduce(case("reduce_mirror.spice"), "reduce_mirror.spice")
    taps = [element for element in resistors(result.text) if element[2] == 2000.0]
    print(f"reduce: taps kept {taps}, largest change {100 * result.worst['vss']:.3f} %", flush=True)
    assert len(taps) == 1
    assert 0.005 < result.worst["vss"] < 0.0065


@pytest.mark.parametrize("name", ["reduce_mirror.spice", "reduce_bound.spice", "reduce_regular.spice"])
def test_permuted_copies_give_one_file(name):
    text = case(name)
    original = reduce.reduce(text, name).text
    for seed in range(4):
        copy = permuted(text, seed)
        assert copy != text
        assert reduce.reduce(copy, f"{name} permuted by seed {seed}").text == original, f"seed {seed}"


def test_main_nodes_keep_their_names():
    text = reduce.reduce(case("reduce_mirror.spice"), "reduce_mirror.spice").text
    nodes = {word for line in text.splitlines() if line[:1] in "XRC" for word in line.split()[1:5]}
    assert {"ap", "an", "vdd", "vss", "outp", "outn", "inp", "inn"} <= nodes
    assert {node for node in nodes if "__" in node} == {"ap__0", "an__0", "vdd__0", "vss__0", "vss__1", "vss__2",
                                                        "vss__3"}


def test_devices_and_capacitors_kept_in_order():
    original = case("reduce_mirror.spice")
    text = reduce.reduce(original, "reduce_mirror.spice").text
    assert [line.split()[0] for line in text.splitlines() if line.startswith("X")] == ["X0", "X1", "X2", "X3"]
    assert sum(line.startswith("Cw") for line in text.splitlines()) == 5
    capacitance = sum(float(line.split()[3]) for line in text.splitlines() if line.startswith("Cw"))
    assert capacitance == pytest.approx(6.5e-15, rel=1e-12)


@pytest.mark.parametrize("name, message", [
    ("reduce_garbled.spice", "'1O.5' is not a number"),
    ("reduce_no_supply.spice", "no supply net vdd"),
    ("reduce_cut_pin.spice", "device X0 pin 4 is on vss__b, which no resistor joins to vss"),
])
def test_bad_netlists_fail(name, message):
    with pytest.raises(AnofitError, match=message):
        reduce.reduce(case(name), name)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(AnofitError, match="no such netlist"):
        reduce.run(tmp_path / "missing.spice", tmp_path / "out.spice")


def test_resistor_between_nets_fails():
    text = case("reduce_bound.spice").replace("Rw3 vss vss__b 999", "Rw3 vss out 999")
    with pytest.raises(AnofitError, match="joins nets"):
        reduce.reduce(text, "edited bound case")


def test_unknown_element_fails():
    text = case("reduce_bound.spice").replace("Cw1 in vss 2e-15", "D0 in vss diode")
    with pytest.raises(AnofitError, match="element D0"):
        reduce.reduce(text, "edited bound case")


# Magic's own extraction of today's layout
def test_extraction_permuted_gives_one_file(extracted_netlist):
    text = extracted_netlist.read_text()
    original = reduce.reduce(text, str(extracted_netlist)).text
    assert reduce.reduce(permuted(text, 1), "permuted extraction").text == original


def test_reduced_keeps_every_device_and_capacitor(extracted_netlist, reduced_netlist):
    magic = reduce.parse(extracted_netlist.read_text(), str(extracted_netlist))
    ours = reduce.parse(reduced_netlist.read_text(), str(reduced_netlist))
    assert [device.name for device in ours.devices] == [device.name for device in magic.devices]
    assert [device.rest for device in ours.devices] == [device.rest for device in magic.devices]
    assert sorted(value for _, _, value in ours.capacitors) == sorted(value for _, _, value in magic.capacitors)
    assert len(ours.resistors) < len(magic.resistors)
    for device, theirs in zip(ours.devices, magic.devices):
        assert [reduce.net_of(node) for node in device.nodes] == [reduce.net_of(node) for node in theirs.nodes]


# Benches on both netlists at one point
def run_pair(deck, extracted, reduced, corner, vcm, figures, seed, mismatch, label):
    runs = []
    for name, netlist in (("extracted", extracted), ("reduced", reduced)):
        text = runner.prepare(deck, netlist, corner, {"vcm": vcm}, seed, mismatch=mismatch)
        runs.append(runner.Run(name, text, RUNS / label / name, figures))
    results = {run.name: run.result for run in runner.run_all(runs, label, workers=2)}
    print(f"reduce: {label}: extracted {results['extracted']}, reduced {results['reduced']}", flush=True)
    return results["extracted"], results["reduced"]


def test_offset_on_both_netlists(extracted_netlist, reduced_netlist):
    corner = runner.load_corners()["tt"]
    magic, ours = run_pair(OFFSET.read_text(), extracted_netlist, reduced_netlist, corner, 0.8, ("offset_mv",), 1, True,
                           "offset_tt_0.8")
    assert abs(ours["offset_mv"]) < 100
    assert ours["offset_mv"] == pytest.approx(magic["offset_mv"], abs=0.01)


# The search and the first ten cycles, the warm-up and the eight alternating at 1 mV, whose worst decision is t_dec_ns
# here. With all 30 cycles t_dec_ns reads 50 ns at this point on both netlists and would compare nothing.
def test_dynamic_on_both_netlists(extracted_netlist, reduced_netlist):
    corner = runner.load_corners()["ss_hot"]
    deck = DYNAMIC.read_text()
    for old, new in (("let ncycles = 30", "let ncycles = 10"), (CYCLES, TEN_CYCLES)):
        assert deck.count(old) == 1, f"the dynamic bench no longer has exactly one '{old}'"
        deck = deck.replace(old, new)
    magic, ours = run_pair(deck, extracted_netlist, reduced_netlist, corner, 0.8, DYNAMIC_FIGURES, 1,
                           False, "dynamic_ss_hot_0.8")
    assert ours["failed_cycles"] == magic["failed_cycles"] == 0
    assert ours["t_dec_ns"] == pytest.approx(magic["t_dec_ns"], rel=0.01)
    assert ours["energy_pj"] == pytest.approx(magic["energy_pj"], rel=0.005)


def test_noise_static_case_on_both_netlists(extracted_netlist, reduced_netlist):
    corner = runner.load_corners()["tt"]
    lines = NOISE.read_text().splitlines()
    static = "\n".join(lines[:lines.index(checks.NOISE_MARKER)]) + "\n.endc\n.end\n"
    magic, ours = run_pair(static, extracted_netlist, reduced_netlist, corner, 1.6, NOISE_FIGURES, 1, False,
                           "noise_static_tt_1.6")
    assert ours["noise_gain"] == pytest.approx(magic["noise_gain"], rel=0.01)
    assert ours["noise_density_nv"] == pytest.approx(magic["noise_density_nv"], rel=0.01)
