# Cut-down model deck

import os
import subprocess
import sys
from pathlib import Path

import pytest

from anofit import AnofitError, kit, models, runner

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCHEMATIC = ROOT / "designs" / "comparator" / "comparator.spice"
OFFSET = ROOT / "designs" / "comparator" / "benches" / "offset.sp"
DYNAMIC = ROOT / "designs" / "comparator" / "benches" / "dynamic.sp"
TWO_DEVICES = CASES / "two_devices.sp"
RUNS = ROOT / "build" / "runs" / "tests" / "models"

DYNAMIC_FIGURES = (
    "offset_mv", "t_dec_ns", "t_dec_p_ns", "t_dec_n_ns", "t_dec_after_large_ns", "failed_cycles", "failed_after_large",
    "missing_cycles", "energy_pj", "kickback_mv",
)
DEVICE_FIGURES = ("id_n", "id_p", "vth_n", "vth_p")

# The binary search of both benches resolves 200 mV / 2**13, about 24 uV. The schematic offset without mismatch is
# tens of uV, so 1 % of it is below what the bench can tell apart, and one search step is allowed instead.
OFFSET_STEP_MV = 200 / 2**13

# Mismatch must move each device's threshold by more than this, or the agreement with mismatch proves nothing
MISMATCH_MV = 0.5

RELATIVE = 0.01
OTHER_CORNERS = ("ss_hot", "ff_cold", "sf_cold", "fs_cold")
SEED = 3

# The slow-ramp check's seed, a second draw for the offset agreement; it was added after seed 3's draw came out small
RAMP_SEED = 7

# Seed 3 draws a pfet threshold shift of only 0.05 mV for the two-device deck, so it takes seed 5 (3.4 and 0.9 mV)
DEVICE_SEED = 5


pytestmark = pytest.mark.usefixtures("project_root")

# The tests that read the one pool of runs go to one test worker, which runs the pool once
POOL = pytest.mark.xdist_group("models_pool")


# Write the decks into a cache of the tests' own, so that each session generates them afresh
@pytest.fixture(scope="module", autouse=True)
def cache(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cache")
    previous = os.environ.get("XDG_CACHE_HOME")
    os.environ["XDG_CACHE_HOME"] = str(folder)
    yield folder / "anofit"
    if previous is None:
        del os.environ["XDG_CACHE_HOME"]
    else:
        os.environ["XDG_CACHE_HOME"] = previous


@pytest.fixture(scope="module")
def corners():
    return runner.load_corners()


@pytest.fixture(scope="module")
def results(corners):
    """Every ngspice run of the agreement tests, in one pool."""
    tt = corners["tt"]
    sections = sorted({corner.process for corner in corners.values()})
    decks = {"full": dict.fromkeys(sections), "cut": {section: models.deck(section) for section in sections}}
    for section, path in decks["cut"].items():
        print(f"models: cut-down deck {section} {path}", flush=True)
    jobs = {}
    for kind, deck in decks.items():
        jobs[f"dynamic_{kind}"] = (DYNAMIC, tt, DYNAMIC_FIGURES, SEED, False, deck["tt"])
        jobs[f"offset_mismatch_{kind}"] = (OFFSET, tt, ("offset_mv",), SEED, True, deck["tt"])
        jobs[f"offset_mismatch_ramp_{kind}"] = (OFFSET, tt, ("offset_mv",), RAMP_SEED, True, deck["tt"])
        jobs[f"devices_mismatch_{kind}"] = (TWO_DEVICES, tt, DEVICE_FIGURES, DEVICE_SEED, True, deck["tt"])
        for name in OTHER_CORNERS:
            corner = corners[name]
            jobs[f"devices_{name}_{kind}"] = (TWO_DEVICES, corner, DEVICE_FIGURES, SEED, False, deck[corner.process])
    jobs["devices_tt_cut"] = (TWO_DEVICES, tt, DEVICE_FIGURES, DEVICE_SEED, False, decks["cut"]["tt"])
    jobs["offset_cut"] = (OFFSET, tt, ("offset_mv",), SEED, False, decks["cut"]["tt"])

    runs = []
    for name, (bench, corner, figures, seed, mismatch, deck) in jobs.items():
        text = runner.prepare(bench.read_text(), SCHEMATIC, corner, {"vcm": 1.6}, seed, mismatch=mismatch, models=deck)
        runs.append(runner.Run(name, text, RUNS / name, figures))
    return {run.name: run.result for run in runner.run_all(runs, "models")}


def agree(full, cut, names, absolute=None):
    absolute = absolute or {}
    for name in names:
        print(f"models: {name} full {full[name]:.6g}, cut-down {cut[name]:.6g}")
        assert cut[name] == pytest.approx(full[name], rel=RELATIVE, abs=absolute.get(name, 0)), name


# agreement with the full library
@POOL
def test_dynamic_bench_agrees(results):
    agree(results["dynamic_full"], results["dynamic_cut"], DYNAMIC_FIGURES, {"offset_mv": OFFSET_STEP_MV})


def decision_delays(log):
    """Delay from the clock edge to the output that rose, by the number of the edge, from the measure lines."""
    delays = {}
    edges = []
    for line in log.read_text().splitlines():
        words = line.split()
        if len(words) >= 3 and words[1] == "=" and words[0] in ("edge", "rise_at"):
            if words[0] == "edge":
                edges.append(float(words[2]))
            else:
                delays[len(edges)] = float(words[2]) - edges[-1]
    return delays


# t_dec_ns reads the 50 ns of a failed cycle at tt on the schematic, so the cycles' own delays are compared too
@POOL
def test_dynamic_cycle_delays_agree(results):
    full, cut = (decision_delays(RUNS / f"dynamic_{kind}" / "run.log") for kind in ("full", "cut"))
    print(f"models: {len(full)} cycles decided, {min(full.values()) * 1e9:.3f} to {max(full.values()) * 1e9:.3f} ns")
    assert len(full) >= 10
    assert sorted(cut) == sorted(full)
    for edge, delay in full.items():
        assert cut[edge] == pytest.approx(delay, rel=RELATIVE), f"edge {edge}"


@POOL
def test_offset_with_mismatch_agrees(results):
    full, cut = results["offset_mismatch_full"], results["offset_mismatch_cut"]
    agree(full, cut, ("offset_mv",))


# A listed miss (signoff/pending, anofit:montecarlo): on the schematic netlist of today's sizes the draw of
# seed 3 moves the trip point by 4 of the search's steps, under the 10 that this guard asks, so the agreement above
# is shown with a draw that barely moves it. It fails strictly, so that it stops CI once the guard holds again.
@POOL
@pytest.mark.xfail(strict=True, reason="listed miss anofit:montecarlo: seed 3 moves the trip point by 4 steps")
def test_offset_mismatch_moves_the_trip_point(results):
    # Mismatch must have moved the trip point, or the comparison above proves nothing
    cut = results["offset_mismatch_cut"]
    assert abs(cut["offset_mv"] - results["offset_cut"]["offset_mv"]) > 10 * OFFSET_STEP_MV


@POOL
def test_offset_with_the_ramp_seed_agrees(results):
    full, cut = results["offset_mismatch_ramp_full"], results["offset_mismatch_ramp_cut"]
    agree(full, cut, ("offset_mv",))
    shift = abs(cut["offset_mv"] - results["offset_cut"]["offset_mv"])
    print(f"models: seed {RAMP_SEED} moves the trip point by {shift:.3f} mV, {shift / OFFSET_STEP_MV:.0f} steps")
    assert shift > 10 * OFFSET_STEP_MV


@POOL
def test_devices_with_mismatch_agree(results):
    full, cut = results["devices_mismatch_full"], results["devices_mismatch_cut"]
    agree(full, cut, DEVICE_FIGURES)
    for name in ("vth_n", "vth_p"):
        shift = 1000 * abs(cut[name] - results["devices_tt_cut"][name])
        print(f"models: mismatch moves {name} by {shift:.3f} mV")
        assert shift > MISMATCH_MV, f"{name} has no mismatch"


@POOL
@pytest.mark.parametrize("name", OTHER_CORNERS)
def test_other_sections_agree(results, name):
    full, cut = results[f"devices_{name}_full"], results[f"devices_{name}_cut"]
    agree(full, cut, DEVICE_FIGURES)

    # Each corner must differ from tt at 27 C, so that its section and temperature were applied
    for figure in ("id_n", "id_p"):
        assert cut[figure] != pytest.approx(results["devices_tt_cut"][figure], rel=0.05), f"{figure} is as at tt"


# the deck itself
def kit_copy(folder, edits=None):
    """A kit of links to the real one, with the files named in edits written out changed (None deletes)."""
    edits = edits or {}
    real = kit.root() / kit.NAME
    copy = folder / "pdk" / kit.NAME
    copy.mkdir(parents=True)
    (copy / "libs.ref").symlink_to(real / "libs.ref")
    combined = Path(kit.LIBRARY).parent
    (copy / combined).mkdir(parents=True)
    for path in sorted((real / combined).rglob("*")):
        relative = path.relative_to(real)
        target = copy / relative
        if path.is_dir():
            target.mkdir(parents=True, exist_ok=True)
            continue
        key = str(relative.relative_to(combined))
        if key not in edits:
            target.symlink_to(path)
        elif edits[key] is not None:
            target.write_text(edits[key](path.read_text()))
    for key in edits:
        assert (real / combined / key).is_file(), f"the kit has no {key} to edit"
    return copy / kit.LIBRARY


def without_subcircuit(name):
    def edit(text):
        lines = text.splitlines(keepends=True)
        start = next(index for index, line in enumerate(lines) if line.split()[:2] == [".subckt", name])
        end = next(index for index in range(start, len(lines)) if lines[index].split()[:2] == [".ends", name])
        return "".join(lines[:start] + lines[end + 1:])
    return edit


def without_parameter(name):
    def edit(text):
        kept = [line for line in text.splitlines(keepends=True) if not line.lstrip("+ ").startswith(f"{name} ")]
        assert len(kept) < len(text.splitlines()), f"no line sets {name}"
        return "".join(kept)
    return edit


def written_decks(cache):
    return sorted(path for path in cache.rglob("*") if path.is_file()) if cache.exists() else []


def test_deck_is_written_once_and_reused(cache):
    print("models: the tt deck twice from the same kit")
    first = models.deck("tt")
    stamp = first.stat().st_mtime_ns, first.stat().st_ino
    again = models.deck("tt")
    assert again == first
    assert (again.stat().st_mtime_ns, again.stat().st_ino) == stamp
    assert first.is_relative_to(cache)
    assert not first.is_relative_to(ROOT)


def test_deck_is_deterministic(tmp_path, monkeypatch):
    print("models: the ss deck in two fresh caches")
    texts = []
    for name in ("one", "two"):
        monkeypatch.setenv("XDG_CACHE_HOME", str(tmp_path / name))
        texts.append(models.deck("ss").read_bytes())
    assert texts[0] == texts[1]


def test_changed_kit_gives_new_deck(tmp_path, monkeypatch):
    print("models: a kit copy, then the same copy with one parameter file changed")
    monkeypatch.setenv("XDG_CACHE_HOME", str(tmp_path / "cache"))
    parameters = "continuous/parameters_fet_tt.spice"
    library = kit_copy(tmp_path / "before", {parameters: lambda text: text})
    before = models.deck("tt", library)
    assert models.deck("tt", library) == before

    changed = kit_copy(tmp_path / "after", {parameters: lambda text: text.replace(
        ".param sw_vth0_sky130_fd_pr__nfet_g5v0d10v5 = {0.0+", ".param sw_vth0_sky130_fd_pr__nfet_g5v0d10v5 = {0.01+")})
    after = models.deck("tt", changed)
    assert after.parent != before.parent
    assert before.is_file()
    assert "sw_vth0_sky130_fd_pr__nfet_g5v0d10v5 = {0.01+" in after.read_text()


def test_deck_keeps_mismatch_and_section_parameters():
    print("models: parameters of the tt deck")
    text = models.deck("tt").read_text()
    for line in (
        ".param MC_MM_SWITCH = 0",
        ".param mismatch_factor = 1",
        ".param sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5 = 8.200e-03",
        ".param sw_mm_vth0_sky130_fd_pr__pfet_g5v0d10v5 = 1.200e-02",
        ".option scale=1.0u",
    ):
        assert line in text.splitlines(), line
    for name in models.DEVICES:
        assert text.count(f".subckt  {name} ") == 1, name


# errors
def test_nokit_fails(tmp_path, monkeypatch):
    print("models: PDK_ROOT names a folder called nokit")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(AnofitError, match="the sky130A kit is not found"):
        models.deck("tt")


def test_nokit_fails_on_the_command_line(tmp_path):
    print("models: anofit models with PDK_ROOT at nokit")
    env = dict(os.environ, PDK_ROOT=str(tmp_path / "nokit"))
    result = subprocess.run([sys.executable, "-m", "anofit", "models"], cwd=ROOT, env=env, capture_output=True, text=True)
    assert result.returncode == 2
    assert result.stderr.startswith("anofit: the sky130A kit is not found")
    assert result.stdout == ""


@pytest.mark.parametrize("device", models.DEVICES)
def test_missing_subcircuit_fails(tmp_path, monkeypatch, device):
    print(f"models: a library without {device}")
    monkeypatch.setenv("XDG_CACHE_HOME", str(tmp_path / "cache"))
    library = kit_copy(tmp_path, {"continuous/models_fet.spice": without_subcircuit(device)})
    with pytest.raises(AnofitError, match=f"defines no subcircuit {device}$"):
        models.deck("tt", library)
    assert written_decks(tmp_path / "cache") == []


def test_missing_mismatch_parameter_fails(tmp_path, monkeypatch):
    print("models: a library without the nfet's mismatch constant")
    monkeypatch.setenv("XDG_CACHE_HOME", str(tmp_path / "cache"))
    name = "sw_mm_vth0_sky130_fd_pr__nfet_g5v0d10v5"
    library = kit_copy(tmp_path, {"continuous/models_global.spice": without_parameter(name)})
    with pytest.raises(AnofitError, match=f"{name} is used but the section does not define it"):
        models.deck("tt", library)
    assert written_decks(tmp_path / "cache") == []


def test_missing_file_fails(tmp_path, monkeypatch):
    print("models: a library whose section includes a missing file")
    monkeypatch.setenv("XDG_CACHE_HOME", str(tmp_path / "cache"))
    library = kit_copy(tmp_path, {"continuous/parameters_fet_ss.spice": None})
    with pytest.raises(AnofitError, match=r"parameters_fet_ss.spice: no such file \(included from .*sky130.lib.spice:\d+\)"):
        models.deck("ss", library)
    assert models.deck("tt", library).is_file()


def test_unknown_section_fails():
    print("models: a section that the library does not have")
    with pytest.raises(AnofitError, match="no section nokit$"):
        models.deck("nokit")


# anofit's header
def header_problems(lines, library, netlist, deck=None):
    """What is wrong with a prepared deck's model lines: the kit's library at its section without a deck, the deck's
    own include and no library line with one, and the netlist's include in both cases, each judged by its path."""
    includes = [line for line in lines if line.lower().startswith(".include")]
    libraries = [line for line in lines if line.lower().startswith(".lib")]
    problems = []
    wanted = [f".include {netlist}"] + ([f".include {deck}"] if deck else [])
    if sorted(includes) != sorted(wanted):
        problems.append(f"includes {includes}, not {wanted}")
    if deck is None and libraries != [f".lib {library} tt"]:
        problems.append(f"library lines {libraries}, not the kit's at tt")
    if deck is not None and libraries:
        problems.append(f"library lines {libraries} beside the deck")
    return problems


def test_header_names_the_deck_only_when_asked(corners):
    print("models: anofit's header with and without a model deck")
    deck = models.deck("tt")
    netlist = SCHEMATIC.resolve()
    default = runner.prepare(OFFSET.read_text(), SCHEMATIC, corners["tt"], {"vcm": 1.6}, SEED).splitlines()
    assert header_problems(default, kit.library(), netlist) == []
    chosen = runner.prepare(OFFSET.read_text(), SCHEMATIC, corners["tt"], {"vcm": 1.6}, SEED, models=deck).splitlines()
    assert header_problems(chosen, kit.library(), netlist, deck) == []


# A header whose deck include is missing, or whose kit library line stands beside the deck, fails, in a checkout
# folder whose path holds the word anofit as cloning makes it
@pytest.mark.parametrize("case", ["deck_missing", "library_beside_deck", "deck_without_asking"])
def test_wrong_header_fails(case):
    netlist = Path("/home/user/anofit/build/designs/comparator/comparator.spice")
    deck = Path("/home/user/.cache/anofit/models/tt.spice")
    library = "/opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice"
    lines = {
        "deck_missing": [f".include {netlist}"],
        "library_beside_deck": [f".lib {library} tt", f".include {deck}", f".include {netlist}"],
        "deck_without_asking": [f".lib {library} tt", f".include {deck}", f".include {netlist}"],
    }[case]
    asked = None if case == "deck_without_asking" else deck
    assert header_problems([f".lib {library} tt", f".include {netlist}"], library, netlist) == []
    assert header_problems([f".include {deck}", f".include {netlist}"], library, netlist, deck) == []
    assert header_problems(lines, library, netlist, asked) != []
