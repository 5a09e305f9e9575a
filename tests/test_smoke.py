# Comparator smoke test

import os
import re
import subprocess
import time
import tomllib
from pathlib import Path

import pytest

from anofit import AnofitError, kit

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "smoke.sp"
LIMITS = ROOT / "signoff" / "comparator.limits.toml"
RUNS = ROOT / "build" / "runs" / "smoke"

COMMON_MODES = (0.8, 1.6, 2.4)
LOG_TAIL = 20

# cycles and input of smoke.sp
CYCLES = 4
INPUT_V = 0.010

# thresholds as fractions of vdd
HIGH = 0.9
LOW = 0.1

NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")


class FigureError(Exception):
    pass


# parse the printed figures
def parse_number(name, text):
    words = text.split()
    if not words or not NUMBER.fullmatch(words[0]):
        raise FigureError(f"{name}: {text.strip()!r} is not a number")
    return float(words[0])


def read_figures(text, names):
    """Return {name: value} from the 'name = number' lines of an ngspice log."""
    figures = {}
    for line in text.splitlines():
        name, equals, value = line.partition("=")
        name = name.strip()
        if not equals or name not in names:
            continue
        if name in figures:
            raise FigureError(f"{name}: printed more than once")
        figures[name] = parse_number(name, value)
    for name in names:
        if name not in figures:
            raise FigureError(f"{name}: no line in the log")
    return figures


def figure_names():
    names = []
    for cycle in range(1, CYCLES + 1):
        names.append(f"input_edge{cycle}")
        for output in ("outp", "outn"):
            names += [f"{output}_reset{cycle}", f"{output}_eval{cycle}"]
    return names


# judge the decisions
def judge(figures, vdd):
    """Return one line for every cycle that did not reset or decide as its input asks."""
    problems = []
    high, low = HIGH * vdd, LOW * vdd
    for cycle in range(1, CYCLES + 1):
        outp_reset, outn_reset = figures[f"outp_reset{cycle}"], figures[f"outn_reset{cycle}"]
        if outp_reset >= low or outn_reset >= low:
            problems.append(f"cycle {cycle} reset: outp {outp_reset:.3f} V, outn {outn_reset:.3f} V, not both below {low:.2f} V")

        input_v = figures[f"input_edge{cycle}"]
        if abs(abs(input_v) - INPUT_V) > 0.1 * INPUT_V:
            problems.append(f"cycle {cycle}: input {input_v * 1e3:.2f} mV at the edge, not +-{INPUT_V * 1e3:.0f} mV")
            continue
        winner, loser = ("outp", "outn") if input_v > 0 else ("outn", "outp")
        high_v, low_v = figures[f"{winner}_eval{cycle}"], figures[f"{loser}_eval{cycle}"]
        if high_v <= high or low_v >= low:
            problems.append(
                f"cycle {cycle} at {input_v * 1e3:+.0f} mV: {winner} {high_v:.3f} V (above {high:.2f} V wanted), "
                f"{loser} {low_v:.3f} V (below {low:.2f} V wanted)"
            )
    return problems


# read the corners
def load_corners():
    with open(LIMITS, "rb") as handle:
        corners = tomllib.load(handle).get("corner", [])
    for corner in corners:
        missing = [key for key in ("name", "process", "vdd", "temp") if key not in corner]
        if missing:
            raise FigureError(f"{LIMITS}: corner {corner.get('name', '?')} has no {missing[0]}")
    if not corners:
        raise FigureError(f"{LIMITS}: no [[corner]] tables")
    return corners


CORNERS = {corner["name"]: corner for corner in load_corners()}
POINTS = [(name, vcm) for name in CORNERS for vcm in COMMON_MODES]


def folder_name(corner_name, vcm):
    return f"{corner_name}_{vcm}"


def log_tail(text):
    return "\n".join(text.splitlines()[-LOG_TAIL:])


# fill in the deck
def fill_deck(text, library, section, netlist, vdd, vcm, temp):
    """Replace the deck's own model, netlist, supply, common-mode and temperature lines."""
    settings = {
        ".lib": f".lib {library} {section}",
        ".include": f".include {netlist}",
        ".param vdd": f".param vdd={vdd}",
        ".param vcm": f".param vcm={vcm}",
        ".temp": f".temp {temp}",
    }
    lines, found = [], set()
    for line in text.splitlines():
        words = line.split()
        key = words[0].lower() if words else ""
        if key == ".param" and len(words) > 1:
            key = ".param " + words[1].split("=")[0].lower()
        if key in settings:
            if key in found:
                raise FigureError(f"{DECK}: more than one {key} line")
            found.add(key)
            line = settings[key]
        lines.append(line)
    missing = [key for key in settings if key not in found]
    if missing:
        raise FigureError(f"{DECK}: no {missing[0]} line to set")
    return "\n".join(lines) + "\n"


# run one point
def simulate(folder, deck_text):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "smoke.sp").write_text(deck_text)
    start = time.monotonic()
    with open(folder / "smoke.log", "w") as log:
        result = subprocess.run(
            ["ngspice", "-b", "smoke.sp"],
            cwd=folder, stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT, env=kit.ngspice_environment(),
        )
    return result.returncode, time.monotonic() - start


def netlist_for_test(request):
    choice = os.environ.get("ANOFIT_SMOKE_NETLIST", "schematic")
    if choice not in ("extracted", "schematic"):
        pytest.fail(f"ANOFIT_SMOKE_NETLIST={choice!r} is neither extracted nor schematic", pytrace=False)
    return request.getfixturevalue(f"{choice}_netlist")


# Each point is a test of its own with one ngspice run, so the test workers share the points. The test checks function
# on the schematic netlist; signoff's dynamic bench judges the extracted netlist's decisions at the same points.
@pytest.mark.parametrize("corner_name, vcm", POINTS, ids=[folder_name(*point) for point in POINTS])
def test_decides(request, corner_name, vcm):
    netlist = netlist_for_test(request)
    try:
        library = kit.library()
    except AnofitError as error:
        pytest.fail(str(error), pytrace=False)
    corner = CORNERS[corner_name]
    text = fill_deck(DECK.read_text(), library, corner["process"], netlist, corner["vdd"], vcm, corner["temp"])
    folder = RUNS / folder_name(corner_name, vcm)
    code, seconds = simulate(folder, text)
    print(f"smoke: {folder_name(corner_name, vcm)} on {netlist.relative_to(ROOT)} in {seconds:.1f} s", flush=True)

    log = (folder / "smoke.log").read_text(errors="replace")
    where = folder / "smoke.log"
    if code:
        pytest.fail(f"ngspice failed with exit {code}, {where}:\n{log_tail(log)}", pytrace=False)
    try:
        figures = read_figures(log, figure_names())
    except FigureError as error:
        pytest.fail(f"{error}, {where}:\n{log_tail(log)}", pytrace=False)

    problems = judge(figures, corner["vdd"])
    assert not problems, f"{corner_name} at {vcm} V:\n" + "\n".join(problems)
