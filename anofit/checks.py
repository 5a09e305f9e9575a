# Checks of the benches against a second method

import math
import re
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import AnofitError, runner
from .montecarlo import BENCH as OFFSET_BENCH, signoff_samples, spread

RAMP_DECK = Path("designs/comparator/checks/ramp.sp")
RAMP_CORNER = "tt"
RAMP_VCM = 1.6
PLANT_MV = 5.0
TOLERANCE_MV = 0.2
RAMP_HALF_SPAN_MV = 0.6
RAMP_CYCLES = 60


@dataclass(frozen=True)
class Ramp:
    trip_mv: float
    flip_span_mv: float
    flips: int
    first_decision: int


def plant(deck_text, millivolts, source="deck"):
    """Put a series source of the given voltage between inp's source and the inp pin."""
    lines = deck_text.splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) > 2 and words[0].lower() == "vinp" and words[1].lower() == "inp":
            # Under KLU two sources in series with nothing else on the node between them stalled the time step
            # on the schematic netlist, so 1 Ohm separates them
            lines[index:index + 1] = [
                " ".join([words[0], "inp_source"] + words[2:]),
                "rplant inp_source inp_drive 1",
                f"vplant inp inp_drive dc {millivolts}m",
            ]
            return "\n".join(lines) + "\n"
    raise AnofitError(f"{source}: no source line 'vinp inp ...' to plant a series source on")


def judge_ramp(bisection_mv, planted_mv, up, down, plant_mv=PLANT_MV, tolerance_mv=TOLERANCE_MV):
    """Lines that describe every way the check fails; empty when it passes."""
    problems = []
    shift = planted_mv - bisection_mv
    if abs(shift + plant_mv) > tolerance_mv:
        problems.append(
            f"the planted +{plant_mv} mV moved the binary-search offset by {shift:+.3f} mV, not {-plant_mv:+.1f} mV "
            f"within {tolerance_mv} mV"
        )
    for name, ramp, first in (("rising", up, 0), ("falling", down, 1)):
        if ramp.flips < 1:
            problems.append(f"the {name} ramp never changed its decision")
            continue
        if ramp.first_decision != first:
            wanted = "outn" if first == 0 else "outp"
            problems.append(f"the {name} ramp started with the wrong decision (wanted {wanted} first)")
        if ramp.flip_span_mv > tolerance_mv:
            problems.append(f"the {name} ramp changed its decision over {ramp.flip_span_mv:.3f} mV, wider than {tolerance_mv} mV")
    if not problems:
        ramp_mv = (up.trip_mv + down.trip_mv) / 2
        if abs(ramp_mv - planted_mv) > tolerance_mv:
            problems.append(
                f"the ramps give {ramp_mv:+.3f} mV and the binary search {planted_mv:+.3f} mV, "
                f"{abs(ramp_mv - planted_mv):.3f} mV apart (at most {tolerance_mv} mV)"
            )
    return problems


def _ramp(result):
    return Ramp(result["trip_mv"], result["flip_span_mv"], int(round(result["flips"])), int(round(result["first_decision"])))


def offset_ramp(netlist, seed):
    netlist = Path(netlist)
    if not netlist.is_file():
        raise AnofitError(f"{netlist}: no such netlist (run 'make extract')")
    corner = runner.corner(RAMP_CORNER)
    try:
        bench = OFFSET_BENCH.read_text()
        ramp_deck = RAMP_DECK.read_text()
    except FileNotFoundError as error:
        raise AnofitError(f"{error.filename}: no such file") from None
    folder = runner.RUNS / "offset_ramp"

    # binary search with and without the planted source
    def offset_run(name, text):
        deck = runner.prepare(text, netlist, corner, {"vcm": RAMP_VCM}, seed, mismatch=True, source=str(OFFSET_BENCH))
        return runner.Run(name, deck, folder / name, ("offset_mv",))

    searches = runner.run_all(
        [offset_run("search", bench), offset_run("search_planted", plant(bench, PLANT_MV, str(OFFSET_BENCH)))],
        "offset_ramp",
    )
    bisection_mv, planted_mv = (run.result["offset_mv"] for run in searches)

    # slow ramps both ways about the planted trip point
    def ramp_run(name, start_mv, end_mv):
        params = {
            "vcm": RAMP_VCM,
            "ramp_from": f"{start_mv:.6f}m",
            "ramp_to": f"{end_mv:.6f}m",
            "ramp_cycles": RAMP_CYCLES,
        }
        text = plant(ramp_deck, PLANT_MV, str(RAMP_DECK))
        deck = runner.prepare(text, netlist, corner, params, seed, mismatch=True, source=str(RAMP_DECK))
        return runner.Run(name, deck, folder / name, ("trip_mv", "flip_span_mv", "flips", "first_decision"))

    low, high = planted_mv - RAMP_HALF_SPAN_MV, planted_mv + RAMP_HALF_SPAN_MV
    ramps = runner.run_all([ramp_run("ramp_rising", low, high), ramp_run("ramp_falling", high, low)], "offset_ramp")
    up, down = (_ramp(run.result) for run in ramps)

    print(f"offset_ramp: {netlist}, corner {corner.name}, vcm {RAMP_VCM} V, mismatch seed {seed}")
    print(f"offset_ramp: binary search {bisection_mv:+.4f} mV, with +{PLANT_MV} mV planted on inp {planted_mv:+.4f} mV")
    print(
        f"offset_ramp: rising ramp {up.trip_mv:+.4f} mV ({up.flips} flips over {up.flip_span_mv:.3f} mV), "
        f"falling ramp {down.trip_mv:+.4f} mV ({down.flips} flips over {down.flip_span_mv:.3f} mV), "
        f"mean {(up.trip_mv + down.trip_mv) / 2:+.4f} mV"
    )
    return judge_ramp(bisection_mv, planted_mv, up, down)


# Seed figures against a finished signoff run, at one point
SEED_CORNER = "tt"
SEED_VCM = 1.6
SEED_POINT = f"{SEED_CORNER} vcm={SEED_VCM}"
SEED_CELLS = Path("build/seed/cells")
SEED_CHECKS = (
    # name, figure of the seed, source and key of signoff's figure, kind, bound
    ("offset", "offset_sigma_mv", ("row", "offset_sigma"), "relative", 0.3),
    ("decision", "decision_time_ns", ("decided", "decision_time"), "factor", 1.5),
    ("energy", "energy_pj", ("row", "energy"), "relative", 0.3),
    ("area", "area_um2", ("figure", "comparator.area_um2"), "relative", 0.3),
    ("wiring", "wiring_ff", ("figure", "comparator.wiring_fF"), "factor", 1.5),
)
# The dynamic bench's figure for a cycle that does not decide
UNDECIDED_NS = 50.0


def seed_estimates(groups, tables_folder, forms=None):
    """The seed's equations at given sizes, with the placement's area and wiring, at the check's point; forms, a
    dict, receives the printed equations of the energy and the decision's stages."""
    from . import seed, tables

    corner = runner.corner(SEED_CORNER)
    nmos = tables.load("nfet_g5v0d10v5", corner.name, folder=tables_folder)
    pmos = tables.load("pfet_g5v0d10v5", corner.name, folder=tables_folder)
    placed = seed.placement(groups, SEED_CELLS)
    estimates = seed.evaluate(groups, nmos, pmos, corner.vdd, SEED_VCM, wiring=placed.pop("nets"),
                              strips=placed.pop("strips"), coupling=placed.pop("coupling"), forms=forms)
    estimates.update(placed)
    return estimates


def judge_seed(estimate, measured, kind, bound):
    """Whether an estimate agrees with its measured figure; returns (agrees, ratio)."""
    for value in (estimate, measured):
        if not isinstance(value, (int, float)) or not value > 0 or value != value or value == float("inf"):
            raise AnofitError(f"{value!r} is not a positive figure")
    ratio = estimate / measured
    if kind == "relative":
        return abs(ratio - 1) <= bound, ratio
    if kind == "factor":
        return 1 / bound <= ratio <= bound, ratio
    raise AnofitError(f"no kind of bound {kind!r}")


def signoff_row(report_dir, row, point=SEED_POINT):
    """One row's value at one point from a signoff run's spec/values.csv."""
    found = signoff_values(report_dir).get((row, point), [])
    if len(found) != 1:
        raise AnofitError(f"{Path(report_dir) / 'spec' / 'values.csv'}: {len(found)} values of {row} at {point}")
    return found[0]


def signoff_figure(report_dir, name):
    import json

    path = Path(report_dir) / "report.json"
    try:
        figures = json.loads(path.read_text())["figures"]
    except FileNotFoundError:
        raise AnofitError(f"{path}: no such file") from None
    except (ValueError, KeyError, TypeError):
        raise AnofitError(f"{path}: no figures") from None
    if name not in figures:
        raise AnofitError(f"{path}: no figure {name}")
    return float(figures[name])


def decided_time(report_dir, point=SEED_POINT):
    """The dynamic bench's longest decided 1 mV cycle at a point (ns) and where it was read: the decision_time row
    when every cycle decided, else the longest of the alternating cycles from that point's log, which follow no
    large input. A point where those do not decide either cannot be compared."""
    value = signoff_row(report_dir, "decision_time", point)
    if value < UNDECIDED_NS:
        return value, f"row decision_time at {point}"
    corner, vcm = point.split(" vcm=")
    log = Path(report_dir) / "spec" / "dynamic" / f"{corner}_vcm_{vcm}" / "run.log"
    try:
        text = log.read_text(errors="replace")
    except FileNotFoundError:
        raise AnofitError(f"{log}: no such file, so the decided cycles at {point} are not known") from None
    alternating = runner.parse_figures(text, ("t_dec_alternating_ns",), str(log))["t_dec_alternating_ns"]
    if not alternating < UNDECIDED_NS:
        raise AnofitError(f"{log}: no 1 mV cycle decides at {point}, so the decision time has nothing to compare with")
    return alternating, f"t_dec_alternating_ns at {point}, where the row reads {value:g} ns"


def seed_against_signoff(report_dir, estimates):
    """Each seed figure beside the signoff run's; returns rows (name, estimate, measured, ratio, agrees, kind, bound,
    where the measured figure was read)."""
    rows = []
    for name, figure, (source, key), kind, bound in SEED_CHECKS:
        if figure not in estimates:
            raise AnofitError(f"the seed has no figure {figure}")
        if source == "row":
            measured, where = signoff_row(report_dir, key), f"row {key} at {SEED_POINT}"
        elif source == "decided":
            measured, where = decided_time(report_dir)
        else:
            measured, where = signoff_figure(report_dir, key), f"figure {key} of the whole layout"
        agrees, ratio = judge_seed(estimates[figure], measured, kind, bound)
        rows.append((name, estimates[figure], measured, ratio, agrees, kind, bound, where))
    return rows


def seed_verdict(rows, listed, key="checks:seed_equations"):
    """Lines to print for the seed check and an error, or None: a miss needs the pending row, and an
    agreement on every figure needs the row gone."""
    lines, misses = [], []
    for name, estimate, measured, ratio, agrees, kind, bound, where in rows:
        bound_text = f"within {bound:.0%}" if kind == "relative" else f"within a factor of {bound}"
        lines.append(f"{'PASS' if agrees else 'FAIL'} {name}: seed {estimate:.4g}, signoff {measured:.4g} ({where}), "
                     f"ratio {ratio:.3f}, {bound_text}")
        if not agrees:
            misses.append(name)
    if misses and listed is None:
        return lines, f"the seed disagrees with signoff on {', '.join(misses)}"
    if misses:
        return lines + [f"listed miss, {key} in signoff/pending: {listed}"], None
    if listed is not None:
        return lines, f"every seed figure agrees: remove the row {key} from signoff/pending"
    return lines, None


# The noise bench's trnoise sources against .noise, in the static case (clk held low)
NOISE_BENCH = Path("designs/comparator/benches/noise.sp")
NOISE_MARKER = "* transients under KLU, with only the outputs kept"
NOISE_CORNER = "tt"
NOISE_VCM = 1.6
NOISE_TOLERANCE = 0.10
NOISE_SETTLE_US = 1.0
NOISE_WINDOW_US = 20.0
NOISE_FIGURES = ("static_rms_mv", "noise_band_rms_mv", "static_mean_mv")
# Tolerance and largest time step of the checks' own transients, from the convergence study (reports/convergence.md)
STATIC_RELTOL, STATIC_MAX_STEP_NS = 1e-4, 2.0
ERF_RELTOL, ERF_MAX_STEP_NS = 1e-5, 2.0
LATCH_RELTOL, LATCH_MAX_STEP_NS = 1e-5, 2.0

# Appended to the bench's static case in place of its search and cycles: the clock's first edge moves past the
# end, so clk stays low, the trnoise sources get the bench's sizing, and the differential output on the latch's
# gates is kept. Its spread about its mean over the window is set against .noise's output over the bench's band
# from 1 / window up: the band's upper end B is 1 / (2 NT), the trnoise sources' own limit.
NOISE_STATIC_TAIL = """let band_start = 1 / {window}u
let band_power = 0
let k = 1
while k < nf
  if frequency[k - 1] ge band_start & frequency[k] le band
    let band_power = band_power + cumulative[k] - cumulative[k - 1]
  end
  let k = k + 1
end
let noise_band_rms_mv = 1000 * sqrt(band_power)
echo "noise_band_rms_mv = $&noise_band_rms_mv"
option klu
save xdut.ap xdut.an
let clock[2] = 1
alter @vckin[pulse] = clock
alter @inoise_p[trnoise] = [ $&current $&nt 0 0 ]
alter @inoise_n[trnoise] = [ $&current $&nt 0 0 ]
tran 0.1n {end}u 0 {step}n
let out_diff = v(xdut.ap) - v(xdut.an)
meas tran out_mean avg out_diff from={settle}u to={end}u
meas tran out_rms rms out_diff from={settle}u to={end}u
let static_mean_mv = 1000 * out_mean
let static_rms_mv = 1000 * sqrt(out_rms * out_rms - out_mean * out_mean)
echo "static_rms_mv = $&static_rms_mv"
echo "static_mean_mv = $&static_mean_mv"
.endc

.end
"""


def noise_static_deck(bench_text, source=str(NOISE_BENCH), step_ns=None):
    """The noise bench cut after its static case, with the static transient appended."""
    lines = bench_text.splitlines()
    if NOISE_MARKER not in lines:
        raise AnofitError(f"{source}: no line {NOISE_MARKER!r} to cut the static case at")
    head = lines[:lines.index(NOISE_MARKER)]
    step_ns = STATIC_MAX_STEP_NS if step_ns is None else step_ns
    tail = NOISE_STATIC_TAIL.format(settle=NOISE_SETTLE_US, end=NOISE_SETTLE_US + NOISE_WINDOW_US,
                                    window=NOISE_WINDOW_US, step=f"{step_ns:g}")
    return "\n".join(head) + "\n" + tail


def judge_noise_static(static_mv, band_mv, tolerance=NOISE_TOLERANCE):
    """The transient's output noise against .noise's over the same band: (agrees, ratio)."""
    for value in (static_mv, band_mv):
        if not isinstance(value, (int, float)) or not value > 0 or value != value or value == float("inf"):
            raise AnofitError(f"{value!r} is not a positive noise figure")
    ratio = static_mv / band_mv
    return abs(ratio - 1) <= tolerance, ratio


def noise_static(netlist, seed):
    """Run the static case of the noise bench with its trnoise sources on; returns (figures, agrees, ratio)."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise AnofitError(f"{netlist}: no such netlist (run 'make netlist')")
    try:
        bench = NOISE_BENCH.read_text()
    except FileNotFoundError:
        raise AnofitError(f"{NOISE_BENCH}: no such file") from None
    corner = runner.corner(NOISE_CORNER)
    text = runner.with_reltol(noise_static_deck(bench), STATIC_RELTOL, str(NOISE_BENCH))
    deck = runner.prepare(text, netlist, corner, {"vcm": NOISE_VCM}, seed, source=str(NOISE_BENCH))
    folder = runner.RUNS / "noise_static"
    run = runner.Run("static", deck, folder / "static", NOISE_FIGURES + ("noise_pred_mv", "trnoise_step_ns",
                                                                        "noise_band_mhz", "noise_density_nv"))
    runner.run_all([run], "noise_static")
    agrees, ratio = judge_noise_static(run.result["static_rms_mv"], run.result["noise_band_rms_mv"])
    return run.result, run.seconds, agrees, ratio


# The bench's noise_fit_mv against an erf fit, and the latch's share against noise at the latch's gates. Both run
# the noise bench's static case and trip search first (the head), then count cycles at fixed inputs side by side
# in designs/comparator/checks/noise_cycles.sp.
CYCLES_DECK = Path("designs/comparator/checks/noise_cycles.sp")
HEAD_MARKER = "* the counts for the post script"
HEAD_FIGURES = ("noise_gain", "noise_vgate", "noise_pred_mv", "noise_trip_mv", "trnoise_step_ns",
                "trnoise_current_na", "head_ok")
CYCLE_FIGURES = ("cycle_level_mv", "cycle_ones", "cycle_zeros", "cycle_undecided")
ERF_LEVELS = (-2.0, -1.5, -1.0, -0.5, 0.0, 0.5, 1.0, 1.5, 2.0)  # in noise_pred_mv about the trip point
ERF_CYCLES = 200
ERF_LOW, ERF_HIGH = 0.6, 1.6
# in the equation's latch share about the trip point, spaced so that a sigma from a tenth of the equation's to
# three times it meets at least two levels with mixed counts
LATCH_LEVELS = (-2.0, -1.0, -0.5, -0.25, 0.0, 0.25, 0.5, 1.0, 2.0)
LATCH_CYCLES = 80
LATCH_WINDOW_NS = (-1.0, 6.0)  # about each rising clock edge
LATCH_RESISTOR_OHM = 1e3  # in series with each gate, the noise a current across it
LATCH_FACTOR = 1.6
LATCH_STEP_NS = 0.05
LATCH_FREQUENCY_HZ = 1e9
LATCH_PAIR = ("xmn_lin_p", "xmn_lin_n")

# Appended to the head: the figures that the cycles need, printed only when the static case and the search worked
HEAD_TAIL = """if broken = 0
  let trnoise_current_na = current * 1e9
  echo "noise_vgate = $&noise_vgate"
  echo "trnoise_current_na = $&trnoise_current_na"
  echo "head_ok = 1"
end
"""

# One latch input device alone, for its noise density: gate at the preamplifier's output common mode from the
# static case, source and body at ground, drain at vdd through a noiseless 1 kOhm, as at the start of the latch's
# integration. Its density at LATCH_FREQUENCY_HZ, above its 1/f corner, sizes the sources at the pair's gates.
PROBE_LINES = """* the latch check's probe: one latch input device alone (anofit.checks.PROBE_LINES)
vgprobe gprobe 0 dc 2 ac 1
vdprobe dsupply 0 dc {{vdd}}
rdprobe dsupply dprobe 1k noisy=0
xprobe dprobe gprobe 0 0 sky130_fd_pr__{device} w={w} l={l}
"""
PROBE_TAIL = """option sparse
save all
alter vgprobe dc = $&noise_vgate
noise v(dprobe) vgprobe lin 1 {frequency} {frequency}
let latch_density_nv = 1e9 * inoise_spectrum
echo "latch_density_nv = $&latch_density_nv"
"""


def noise_head_deck(bench_text, tail="", probe="", source=str(NOISE_BENCH)):
    """The noise bench up to its counts (static case and trip search), with the probe's devices and a tail."""
    lines = bench_text.splitlines()
    cut = [index for index, line in enumerate(lines) if line.startswith(HEAD_MARKER)]
    if not cut:
        raise AnofitError(f"{source}: no line starting {HEAD_MARKER!r} to cut the bench at")
    head = lines[:cut[0]]
    if probe:
        control = [index for index, line in enumerate(head) if line.strip().lower() == ".control"]
        if not control:
            raise AnofitError(f"{source}: no .control line")
        head[control[0]:control[0]] = probe.rstrip("\n").splitlines() + [""]
    return "\n".join(head) + "\n" + HEAD_TAIL + tail + ".endc\n\n.end\n"


def latch_gate_current(density, step=LATCH_STEP_NS * 1e-9):
    """rms current (A) across a gate's series resistor for a white density (V/sqrt(Hz)) at that gate, with a new
    sample every step (s): density / sqrt(2 step) / LATCH_RESISTOR_OHM."""
    if not density > 0 or not step > 0:
        raise AnofitError(f"density {density!r} and step {step!r} must be positive")
    return density / math.sqrt(2 * step) / LATCH_RESISTOR_OHM


def latch_noise_pwl(current, cycles, seed, step=LATCH_STEP_NS * 1e-9):
    """Breakpoints (s, A) of one gate's noise current: Gaussian samples of rms current (A) every step, drawn by numpy
    with a fixed seed, in a window about each evaluation of the noise deck (its clock rises at 50 ns and every
    100 ns after) and zero between them, when the latch carries no current and makes no noise. Between samples the
    current is linear, as trnoise's, so its spectrum is the same e^2 sinc^4(f step)."""
    if not current > 0 or not step > 0 or cycles < 1:
        raise AnofitError(f"current {current!r}, step {step!r} and cycles {cycles!r} must be positive")
    generator = np.random.default_rng(seed)
    before, after = LATCH_WINDOW_NS[0] * 1e-9, LATCH_WINDOW_NS[1] * 1e-9
    samples = int(round((after - before) / step))
    points = [(0.0, 0.0)]
    for cycle in range(cycles + 1):
        edge = 50e-9 + cycle * 100e-9
        values = current * generator.standard_normal(samples - 1)
        points.append((edge + before, 0.0))
        points += [(edge + before + (index + 1) * step, float(value)) for index, value in enumerate(values)]
        points.append((edge + after, 0.0))
    return points


def _pwl_lines(name, plus, minus, points, digits=6):
    """A pwl source's lines, its times printed with digits after the point."""
    lines = [f"{name} {plus} {minus} pwl("]
    for index in range(0, len(points), 6):
        lines.append("+ " + " ".join(f"{time:.{digits}e} {value:.6e}" for time, value in points[index:index + 6]))
    lines.append("+ )")
    return lines


def noise_record(current, step, stop, seed):
    """Breakpoints (s, A) of a noise current as trnoise draws it: a Gaussian sample of rms current (A) every step
    (s), linear between them, from numpy with a fixed seed. It starts at 0, so the operating point sees no noise."""
    if not current > 0 or not step > 0 or not stop > 0:
        raise AnofitError(f"current {current!r}, step {step!r} and stop {stop!r} must be positive")
    count = int(math.ceil(stop / step)) + 1
    values = current * np.random.default_rng(seed).standard_normal(count)
    values[0] = 0.0
    return [(index * step, float(value)) for index, value in enumerate(values)]


def with_records(text, records, source="deck"):
    """The deck with its trnoise input currents (inoise_p, inoise_n) replaced by pwl records, and the lines that
    alter their trnoise parameters dropped. records maps p and n to breakpoints."""
    lines, out, found = text.splitlines(), [], set()
    for line in lines:
        words = line.split()
        name = words[0].lower() if words else ""
        if name in ("inoise_p", "inoise_n") and len(words) > 3:
            side = name[-1]
            # Times rounded to 7 digits left uneven intervals, and at 0.025 and 0.02 ns ngspice then stopped at a
            # clock edge with a time step too small, so they keep 13
            out += _pwl_lines(name, words[1], words[2], records[side], digits=12)
            found.add(side)
        elif name == "alter" and len(words) > 1 and words[1].lower().startswith(("@inoise_p[trnoise]",
                                                                                  "@inoise_n[trnoise]")):
            continue
        else:
            out.append(line)
    if found != {"p", "n"}:
        raise AnofitError(f"{source}: no noise sources inoise_p and inoise_n to replace")
    return "\n".join(out) + "\n"


def latch_netlist(text, noise=None, source="netlist"):
    """The netlist with a noise voltage in series with each gate of the latch input pair, made by a current across
    a noiseless 1 kOhm: noise maps the side (p, n) to the current's breakpoints, and None gives no current."""
    lines = text.splitlines()
    added, found = [], 0
    for index, line in enumerate(lines):
        words = line.split()
        if words and words[0].lower() in LATCH_PAIR:
            side = words[0].lower()[-1]
            gate = f"{words[2]}_latch_noise"
            # a trnoise voltage source in series with the gate stopped at the first clock edge, time step too small
            added.append(f"rlatch_noise_{side} {words[2]} {gate} {LATCH_RESISTOR_OHM:g} noisy=0")
            if noise is not None:
                added += _pwl_lines(f"ilatch_noise_{side}", words[2], gate, noise[side])
            lines[index] = " ".join(words[:2] + [gate] + words[3:])
            found += 1
    if found != len(LATCH_PAIR):
        raise AnofitError(f"{source}: {found} of the latch input pair's devices {', '.join(LATCH_PAIR)} found")
    ends = [index for index, line in enumerate(lines) if line.strip().lower().startswith(".ends")]
    if not ends:
        raise AnofitError(f"{source}: no .ends line")
    lines[ends[0]:ends[0]] = added
    return "\n".join(lines) + "\n"


def judge_ratio(value, reference, low, high):
    """(passes, ratio) of two positive figures, the ratio value / reference within low to high."""
    for figure in (value, reference):
        if isinstance(figure, bool) or not isinstance(figure, (int, float)) or not math.isfinite(figure) \
                or not figure > 0:
            raise AnofitError(f"{figure!r} is not a positive noise figure")
    ratio = value / reference
    return low <= ratio <= high, ratio


def cycle_counts(runs):
    """(levels in mV, ones, decided cycles, undecided cycles) from the cycle runs' figures, in level order."""
    rows = sorted((run.result["cycle_level_mv"], int(run.result["cycle_ones"]), int(run.result["cycle_zeros"]),
                   int(run.result["cycle_undecided"])) for run in runs)
    return ([row[0] for row in rows], [row[1] for row in rows], [row[1] + row[2] for row in rows],
            [row[3] for row in rows])


def _head(netlist, seed, name, tail="", probe=""):
    netlist = Path(netlist)
    if not netlist.is_file():
        raise AnofitError(f"{netlist}: no such netlist (run 'make netlist')")
    try:
        bench = NOISE_BENCH.read_text()
        cycles = CYCLES_DECK.read_text()
    except FileNotFoundError as error:
        raise AnofitError(f"{error.filename}: no such file") from None
    corner = runner.corner(NOISE_CORNER)
    deck = runner.prepare(noise_head_deck(bench, tail, probe), netlist, corner, {"vcm": NOISE_VCM}, seed,
                          source=str(NOISE_BENCH))
    figures = HEAD_FIGURES + (("latch_density_nv",) if probe else ())
    run = runner.Run("head", deck, runner.RUNS / name / "head", figures)
    runner.run_all([run], name)
    if abs(run.result["noise_trip_mv"]) >= 99.9:
        raise AnofitError(f"the trip search ended at its bound, {run.result['noise_trip_mv']:+.1f} mV")
    return corner, bench, cycles, run


def _cycle_run(name, folder, cycles_text, netlist, corner, seed, params):
    deck = runner.prepare(cycles_text, netlist, corner, {"vcm": NOISE_VCM, **params}, seed, source=str(CYCLES_DECK))
    return runner.Run(name, deck, folder / name, CYCLE_FIGURES)


def erf_level_deck(cycles_text, current, step, seed, index):
    """The cycles deck of one erf input, with seeded records of the bench's noise current (A) and step (s) in place
    of its trnoise sources. trnoise runs stopped now and then with a time step too small at a clock edge, and such a
    stop cannot be made again, so each input draws its own records from the check's seed and its index."""
    stop = (ERF_CYCLES + 1) * 100e-9
    records = {side: noise_record(current, step, stop, [seed, index, number]) for number, side in enumerate("pn")}
    return with_records(cycles_text, records, str(CYCLES_DECK))


def noise_erf(netlist, seed, tables_folder="build/tables"):
    """The bench's noise_fit_mv and an erf fit over ERF_LEVELS of ERF_CYCLES cycles, at tt and 1.6 V."""
    from . import noise, sizes, tables
    from .comparator import NMOS, PMOS

    label = "noise_erf"
    corner, bench, cycles, head = _head(netlist, seed, label)
    trip, pred = head.result["noise_trip_mv"], head.result["noise_pred_mv"]
    folder = runner.RUNS / label
    bench_deck = runner.prepare(bench, netlist, corner, {"vcm": NOISE_VCM}, seed, source=str(NOISE_BENCH))
    bench_run = runner.Run("bench", bench_deck, folder / "bench", ("noise_pred_mv", "noise_trip_mv"))
    params = {"cycles": ERF_CYCLES, "max_step": f"{ERF_MAX_STEP_NS:g}n"}
    cycles = runner.with_reltol(cycles, ERF_RELTOL, str(CYCLES_DECK))
    current, step = head.result["trnoise_current_na"] * 1e-9, head.result["trnoise_step_ns"] * 1e-9
    level_runs = [_cycle_run(f"level{index}", folder, erf_level_deck(cycles, current, step, seed, index), netlist,
                             corner, seed, {**params, "level": f"{trip + x * pred:.6f}m"})
                  for index, x in enumerate(ERF_LEVELS)]
    runner.run_all([bench_run] + level_runs, label)

    groups = sizes.load("designs/comparator/sizes.toml")
    nmos = tables.load(NMOS, corner.name, folder=tables_folder)
    pmos = tables.load(PMOS, corner.name, folder=tables_folder)
    figures, notes = noise.bench_figures(folder / "bench", groups, nmos, pmos, corner.vdd, corner.temp)
    levels, ones, decided, undecided = cycle_counts(level_runs)
    start = time.monotonic()
    fit = noise.erf_fit(levels, ones, decided)
    seconds = {"head": head.seconds, "bench": bench_run.seconds,
               "levels": [run.seconds for run in level_runs], "fit": time.monotonic() - start}
    return {"head": head.result, "bench": figures, "notes": notes, "counts": (levels, ones, decided, undecided),
            "fit": fit, "seconds": seconds}


def noise_latch(netlist, seed, tables_folder="build/tables"):
    """The latch share by noise at the latch input pair's gates during each evaluation, against the bench's
    equation, at tt and 1.6 V."""
    from . import noise, sizes, tables
    from .comparator import NMOS, PMOS

    label = "noise_latch"
    groups = sizes.load("designs/comparator/sizes.toml")
    latch = groups["latch_in"]
    probe = PROBE_LINES.format(device=latch.device, w=f"{latch.w:.2f}", l=f"{latch.l:.2f}")
    corner, _, cycles, head = _head(netlist, seed, label, PROBE_TAIL.format(frequency=LATCH_FREQUENCY_HZ), probe)
    nmos = tables.load(NMOS, corner.name, folder=tables_folder)
    pmos = tables.load(PMOS, corner.name, folder=tables_folder)
    equation_mv, form = noise.latch_share(groups, nmos, pmos, corner.vdd, corner.temp, head.result["noise_vgate"],
                                          head.result["noise_gain"])
    current = latch_gate_current(head.result["latch_density_nv"] * 1e-9)

    folder = runner.RUNS / label
    trip = head.result["noise_trip_mv"]
    text = Path(netlist).read_text()
    cycles = runner.with_reltol(cycles, LATCH_RELTOL, str(CYCLES_DECK))
    params = {"cycles": LATCH_CYCLES, "max_step": f"{LATCH_MAX_STEP_NS:g}n"}
    level_runs = []
    for index, x in enumerate(LATCH_LEVELS):
        # each level draws its own samples, from the check's seed and its index
        noise_points = {side: latch_noise_pwl(current, LATCH_CYCLES, [seed, index, number])
                        for number, side in enumerate("pn")}
        edited = folder / f"netlist{index}.spice"
        edited.parent.mkdir(parents=True, exist_ok=True)
        edited.write_text(latch_netlist(text, noise_points, str(netlist)))
        level_runs.append(_cycle_run(f"level{index}", folder, cycles, edited, corner, seed,
                                     {**params, "level": f"{trip + x * equation_mv:.6f}m"}))
    runner.run_all(level_runs, label)
    levels, ones, decided, undecided = cycle_counts(level_runs)
    fit = noise.probit_fit(levels, ones, decided)
    seconds = {"head": head.seconds, "levels": [run.seconds for run in level_runs]}
    return {"head": head.result, "equation_mv": equation_mv, "form": form, "amplitude_uv": current * LATCH_RESISTOR_OHM * 1e6,
            "counts": (levels, ones, decided, undecided), "fit": fit, "seconds": seconds}


# The noise bench's 1/f sources alone, against the density that sized them, at the point of the largest 1/f share
# of a finished signoff run
FLICKER_RUNS = 800
FLICKER_PROCESSES = 8
FLICKER_RUN_NS = 6100.0  # one input level's run of 61 cycles, as in the bench
FLICKER_TOLERANCE = 0.10
FLICKER_STATIC_FIGURES = ("noise_flicker_nv", "noise_flicker_alpha", "trnoise_step_ns", "trnoise_flicker_namp_uv",
                          "noise_band_low_khz", "noise_band_mhz")

FLICKER_DECK = """* The noise bench's 1/f source alone, {runs} runs of {run_ns:g} ns
vflicker a 0 dc 0 trnoise(0 {step!r} {alpha!r} {namp!r})
rflicker a 0 1k noisy=0

.control
set num_threads=1
set wr_singlescale
let k = 0
while k < {runs}
  tran {step!r} {run_ns:g}n
  linearize v(a)
  wrdata run{{$&k}}.txt v(a)
  destroy all
  let k = k + 1
end
echo "flicker_runs = $&k"
.endc

.end
"""


def largest_flicker_point(report_dir):
    """(corner, vcm, share %) of the noise runs of a finished signoff run with the largest noise_flicker_pct."""
    runs = Path(report_dir) / "spec" / "noise"
    folders = sorted(runs.glob("*_vcm_*")) if runs.is_dir() else []
    if not folders:
        raise AnofitError(f"{runs}: no noise runs")
    best = None
    for folder in folders:
        log = folder / "post.log"
        try:
            text = log.read_text(errors="replace")
        except FileNotFoundError:
            raise AnofitError(f"{log}: no such file") from None
        share = runner.parse_figures(text, ("noise_flicker_pct",), str(log))["noise_flicker_pct"]
        corner, vcm = folder.name.split("_vcm_")
        if best is None or share > best[2]:
            best = (corner, float(vcm), share)
    return best


def flicker_static_deck(bench_text, source=str(NOISE_BENCH)):
    """The noise bench's static case alone, which sizes the sources."""
    lines = bench_text.splitlines()
    if NOISE_MARKER not in lines:
        raise AnofitError(f"{source}: no line {NOISE_MARKER!r} to cut the static case at")
    return "\n".join(lines[:lines.index(NOISE_MARKER)]) + "\n.endc\n\n.end\n"


def read_flicker_runs(folder, runs):
    """The sampled source of each run (V) and the sample step (s), from its wrdata files."""
    records, step = [], None
    for index in range(runs):
        path = Path(folder) / f"run{index}.txt"
        try:
            data = np.loadtxt(path, ndmin=2)
        except FileNotFoundError:
            raise AnofitError(f"{path}: no such file") from None
        except ValueError:
            raise AnofitError(f"{path}: not columns of numbers") from None
        if data.shape[1] != 2 or len(data) < 16 or not np.all(np.isfinite(data)):
            raise AnofitError(f"{path}: not a sampled record of time and value")
        steps = np.diff(data[:, 0])
        if not np.all(steps > 0) or np.ptp(steps) > 1e-6 * steps.mean():
            raise AnofitError(f"{path}: the samples are not evenly spaced")
        step = steps.mean() if step is None else step
        records.append(data[:, 1])
    if len({len(record) for record in records}) != 1:
        raise AnofitError(f"{folder}: the runs differ in length")
    return records, step


def octave_ratios(records, step, density, alpha, low, high):
    """The periodogram of the records, averaged over them and then over each octave from low up to high (Hz),
    against the one-sided density density / f^alpha (V^2/Hz): [(octave's lower edge, bins, ratio)]."""
    if not records or not step > 0 or not density > 0 or not low > 0 or not high > low:
        raise AnofitError("no records, or a step, density or band that is not positive")
    spectrum = None
    for record in records:
        values = np.asarray(record, dtype=float)
        power = np.abs(np.fft.rfft(values - values.mean())) ** 2 * 2 * step / len(values)
        spectrum = power if spectrum is None else spectrum + power
    spectrum /= len(records)
    frequency = np.fft.rfftfreq(len(records[0]), step)
    ratios, edge = [], low
    while edge * (1 - 1e-9) < high:
        inside = (frequency >= edge * (1 - 1e-9)) & (frequency < min(2 * edge, high) * (1 - 1e-9))
        if inside.any():
            reference = density / frequency[inside] ** alpha
            ratios.append((edge, int(inside.sum()), float(np.mean(spectrum[inside] / reference))))
        edge *= 2
    if not ratios:
        raise AnofitError("no periodogram bin lies in the band")
    return ratios


def judge_flicker(ratios, tolerance=FLICKER_TOLERANCE):
    """(agrees, worst octave): every octave within tolerance of 1, and the octave furthest from 1."""
    if not ratios:
        raise AnofitError("no octaves to judge")
    for _, _, ratio in ratios:
        if not math.isfinite(ratio) or not ratio > 0:
            raise AnofitError(f"{ratio!r} is not a periodogram ratio")
    worst = max(ratios, key=lambda item: abs(item[2] - 1))
    return abs(worst[2] - 1) <= tolerance, worst


def noise_flicker(report_dir, netlist, seed, runs=FLICKER_RUNS):
    """The noise bench's static case at the point of the largest 1/f share, then its 1/f source alone over runs
    of one input level's length; returns the point, the static figures and the octaves' ratios."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise AnofitError(f"{netlist}: no such netlist (run 'make netlist')")
    corner_name, vcm, share = largest_flicker_point(report_dir)
    corner = runner.corner(corner_name)
    try:
        bench = NOISE_BENCH.read_text()
    except FileNotFoundError:
        raise AnofitError(f"{NOISE_BENCH}: no such file") from None
    folder = runner.RUNS / "noise_flicker"
    deck = runner.prepare(flicker_static_deck(bench), netlist, corner, {"vcm": vcm}, seed, source=str(NOISE_BENCH))
    static = runner.Run("static", deck, folder / "static", FLICKER_STATIC_FIGURES)
    runner.run_all([static], "noise_flicker")
    figures = static.result
    if not figures["noise_flicker_nv"] > 0:
        raise AnofitError(f"the static case at {corner_name} and {vcm} V finds no 1/f part to check")
    step = figures["trnoise_step_ns"] * 1e-9
    alpha = figures["noise_flicker_alpha"]
    density = (figures["noise_flicker_nv"] * 1e-9) ** 2 * 1e3 ** alpha / 2
    # The level of ngspice's draws differs from process to process (0.89 in one CI run, 1.00 to 1.06 in others), so
    # the runs are split over several processes and each process's level is printed as well
    each = runs // FLICKER_PROCESSES
    deck = flicker_source_deck(figures["trnoise_flicker_namp_uv"] * 1e-6, alpha, step, each)
    sources = [runner.Run(f"source{index}", deck, folder / f"source{index}", ("flicker_runs",))
               for index in range(FLICKER_PROCESSES)]
    runner.run_all(sources, "noise_flicker")
    low, high = figures["noise_band_low_khz"] * 1e3, figures["noise_band_mhz"] * 1e6
    records, levels = [], []
    for source in sources:
        if source.result["flicker_runs"] != each:
            raise AnofitError(f"{source.folder / 'run.log'}: {source.result['flicker_runs']:g} runs, not {each}")
        own, sampled = read_flicker_runs(source.folder, each)
        records += own
        own_ratios = octave_ratios(own, sampled, density, alpha, low, high)
        levels.append(float(np.exp(np.mean(np.log([ratio for _, _, ratio in own_ratios])))))
    ratios = octave_ratios(records, sampled, density, alpha, low, high)
    return {"point": (corner_name, vcm, share), "static": figures, "density": density, "ratios": ratios,
            "levels": levels}


def flicker_source_deck(namp, alpha, step, runs=FLICKER_RUNS, run_ns=FLICKER_RUN_NS):
    """The deck of one input's 1/f source alone, as a voltage: NAMP (V), exponent, step (s)."""
    for value in (namp, alpha, step):
        if not isinstance(value, (int, float)) or not math.isfinite(value) or not value > 0:
            raise AnofitError(f"{value!r} is not a 1/f source's parameter")
    return FLICKER_DECK.format(runs=runs, run_ns=run_ns, step=float(step), alpha=float(alpha), namp=float(namp))


# Recovery and offset at every corner, from a finished signoff run's output folder
REFERENCE_CORNER = "tt"
RECOVERY_CYCLES = 4
NO_BRACKET_MV = 100.0
SPREAD_TOLERANCE = 1e-3
OFFSET_ROWS = ("offset_sigma", "offset_3sigma")


@dataclass(frozen=True)
class CornerPoint:
    corner: str
    vcm: str  # as the limits file writes it, so that labels and folders match signoff's

    @property
    def label(self):
        return f"{self.corner} vcm={self.vcm}"

    @property
    def folder(self):
        import re

        return re.sub(r"[^\w.+-]", "_", self.label)


@dataclass(frozen=True)
class Judged:
    """A check's lines to print, the points past their limits, the points that could not be judged, and the worst
    point with its figure."""
    lines: list
    misses: list
    unread: list
    worst: tuple = None


def is_dynamic_row(row):
    return str(row.get("figure", "")).startswith("dynamic.")


def is_offset_row(row):
    return row.get("name") in OFFSET_ROWS


def spec_points(limits, wanted):
    """Every corner of the limits file at each common mode of the rows that wanted picks, their union in order."""
    corners = list(runner.load_corners(limits))
    rows = [row for row in runner.load_toml(limits).get("spec", []) if wanted(row)]
    if not rows:
        raise AnofitError(f"{limits}: no [[spec]] rows of the check")
    texts = {}
    for row in rows:
        points = row.get("at", {}).get("vcm") if isinstance(row.get("at"), dict) else None
        points = points if isinstance(points, list) else [points]
        if not points or not all(isinstance(value, (int, float)) and not isinstance(value, bool) for value in points):
            raise AnofitError(f"{limits}: row {row.get('name')} lists no vcm points")
        for value in points:
            texts.setdefault(float(value), str(value))
    return [CornerPoint(corner, texts[value]) for corner in corners for value in sorted(texts)]


def dynamic_figures(report_dir, points, names):
    """The dynamic bench's figures at each point, and the reason for each point whose run cannot be read."""
    runs = Path(report_dir) / "spec" / "dynamic"
    if not runs.is_dir():
        raise AnofitError(f"{runs}: no such folder (run 'make signoff')")
    figures, unread = {}, {}
    for point in points:
        log = runs / point.folder / "run.log"
        try:
            if not log.parent.is_dir():
                raise AnofitError(f"{log.parent}: no such run folder")
            if not log.is_file():
                raise AnofitError(f"{log}: no such file")
            figures[point] = runner.parse_figures(log.read_text(errors="replace"), names, str(log))
        except AnofitError as error:
            unread[point] = str(error)
    return figures, unread


def judge_recovery(points, figures, unread):
    """failed_recovery held at zero at every point; the last line sums up and names the worst point."""
    lines, misses, bad = [], [], dict(unread)
    worst = None
    for point in points:
        count = figures.get(point, {}).get("failed_recovery")
        if point not in bad and count is None:
            bad[point] = "no failed_recovery read"
        elif point not in bad and (count != int(count) or not 0 <= count <= RECOVERY_CYCLES):
            bad[point] = f"failed_recovery = {count:g} is not a count of 0 to {RECOVERY_CYCLES} cycles"
        if point in bad:
            lines.append(f"{point.label}: FAIL cannot judge: {bad[point]}")
            continue

        # judge the count
        count = int(count)
        lines.append(f"{point.label}: {count} of {RECOVERY_CYCLES} recovery cycles wrong: "
                     f"{'PASS' if count == 0 else 'FAIL'}")
        if count:
            misses.append(point)
        if worst is None or count > worst[1]:
            worst = (point, count)

    # sum up
    summary = f"{len(points)} points, {len(misses)} with wrong recovery cycles, {len(bad)} not judged"
    if worst is not None:
        summary += f"; worst {worst[0].label}, {worst[1]} of {RECOVERY_CYCLES} cycles wrong"
    return Judged(lines + [summary], misses, [point for point in points if point in bad], worst)


def recovery(report_dir, limits=runner.LIMITS):
    """The recovery check on a finished signoff run; returns the points and their verdict."""
    points = spec_points(limits, is_dynamic_row)
    figures, unread = dynamic_figures(report_dir, points, ("failed_recovery",))
    return points, judge_recovery(points, figures, unread)


def signoff_values(report_dir):
    """Every value of spec/values.csv by row and point, the point being the words before where's first comma."""
    import csv

    path = Path(report_dir) / "spec" / "values.csv"
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise AnofitError(f"{path}: no such file") from None
    reader = csv.DictReader(text.splitlines())
    if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
        raise AnofitError(f"{path}: no row, where and value columns")
    values = {}
    for entry in reader:
        try:
            value = float(entry["value"])
        except (TypeError, ValueError):
            value = float("nan")
        if not math.isfinite(value):
            raise AnofitError(f"{path}:{reader.line_num}: {entry['row']} is {entry['value']!r}")
        point = (entry["where"] or "").split(",")[0].strip()
        values.setdefault((entry["row"], point), []).append(value)
    return values


def offset_spread(values, label, source="values.csv"):
    """The sampled mean and sigma at one point: sigma from offset_sigma, the mean halfway along offset_3sigma."""
    sigmas = values.get(("offset_sigma", label), [])
    pair = values.get(("offset_3sigma", label), [])
    if len(sigmas) != 1:
        raise AnofitError(f"{source}: {len(sigmas)} values of offset_sigma at {label}, where one is needed")
    if len(pair) != 2:
        raise AnofitError(f"{source}: {len(pair)} values of offset_3sigma at {label}, where two are needed")
    sigma = sigmas[0]
    if not sigma > 0:
        raise AnofitError(f"{source}: offset_sigma at {label} is {sigma:g}, not a positive spread")

    # take the pair's ends whatever their order, and the span must be 6 sigma or the file is garbled
    low, high = min(pair), max(pair)
    if abs(high - low - 6 * sigma) > SPREAD_TOLERANCE * 6 * sigma:
        raise AnofitError(f"{source}: offset_3sigma at {label} spans {high - low:.6g} mV, not 6 offset_sigma "
                          f"({6 * sigma:.6g} mV) within {SPREAD_TOLERANCE:g} of it")
    return (low + high) / 2, sigma


def offset_limits(limits):
    """The offset_3sigma row's min and max."""
    for row in runner.load_toml(limits).get("spec", []):
        if row.get("name") == "offset_3sigma":
            bounds = [row.get(key) for key in ("min", "max")]
            if not all(isinstance(bound, (int, float)) and not isinstance(bound, bool) for bound in bounds):
                raise AnofitError(f"{limits}: row offset_3sigma needs both a min and a max")
            return float(bounds[0]), float(bounds[1])
    raise AnofitError(f"{limits}: no row offset_3sigma")


def _widest(worst, point, ends):
    """worst as (point, end), or this point with the end of greater magnitude where it lies further out."""
    for end in ends:
        if worst is None or abs(end) > abs(worst[1]):
            worst = (point, end)
    return worst


def judge_offset_corners(points, spreads, figures, unread, low_limit, high_limit, reference=REFERENCE_CORNER,
                         sampled=None):
    """The reference corner's sampled mean and 3 sigma moved by each corner's shift of the dynamic bench's trip
    point, both ends held within the limits; spreads maps each vcm to (mean, sigma). sampled maps a point to its own
    sampled (mean, sigma), which stands there in place of the estimate, or to None where a sample found no trip
    point, which fails the point."""
    sampled = sampled or {}
    if strays := [point for point in sampled if point not in points]:
        raise AnofitError(f"a sampled spread at {strays[0].label}, which is no point of the offset rows")
    lines = [f"{reference} vcm={vcm}: sampled mean {mean:+.3f} mV, sigma {sigma:.3f} mV"
             for vcm, (mean, sigma) in spreads.items()]
    misses, bad = [], dict(unread)
    worst = None
    for point in points:
        if point in sampled and sampled[point] is None:
            lines.append(f"{point.label}: FAIL a sample at this corner (make check-offset-sampled) gives the bench's "
                         f"no-bracket marker: the trip point was not found")
            misses.append(point)
            continue
        if point in sampled:
            mean, sigma = sampled[point]
            shift, centre = 0.0, "mean"
            head = f"sampled at this corner (make check-offset-sampled): mean {mean:+.3f} mV, sigma {sigma:.3f} mV"
        else:
            base = CornerPoint(reference, point.vcm)
            own = figures.get(point, {}).get("offset_mv")
            base_mv = figures.get(base, {}).get("offset_mv")
            if point not in bad and own is None:
                bad[point] = "no offset_mv read"
            elif point not in bad and base_mv is None:
                bad[point] = f"no offset_mv read at {base.label} to take the shift from"
            elif point not in bad and point.vcm not in spreads:
                bad[point] = f"no sampled spread at {base.label}"
            if point in bad:
                lines.append(f"{point.label}: FAIL cannot judge: {bad[point]}")
                continue

            # a search that never brackets the trip point prints the marker in place of an offset
            marked = [(name, value) for name, value in ((point.label, own), (base.label, base_mv))
                      if abs(value) == NO_BRACKET_MV]
            if marked:
                name, value = marked[0]
                lines.append(f"{point.label}: FAIL offset_mv {value:+g} at {name} is the bench's no-bracket marker: "
                             f"the trip point was not found")
                misses.append(point)
                continue

            # move the sampled spread by the shift
            mean, sigma = spreads[point.vcm]
            shift, centre = own - base_mv, "mean + shift"
            head = f"shift {shift:+.3f} mV (offset_mv {own:+.4f}, {reference} {base_mv:+.4f})"
        lower, upper = mean + shift - 3 * sigma, mean + shift + 3 * sigma
        passes = low_limit <= lower and upper <= high_limit
        lines.append(f"{point.label}: {head}, {centre} - 3 sigma {lower:+.3f} mV, + 3 sigma {upper:+.3f} mV, within "
                     f"{low_limit:g} to {high_limit:+g}: {'PASS' if passes else 'FAIL'}")
        if not passes:
            misses.append(point)
        worst = _widest(worst, point, (lower, upper))

    # sum up
    summary = f"{len(points)} points, {len(misses)} failing, {len(bad)} not judged"
    if worst is not None:
        summary += f"; worst {worst[0].label}, {worst[1]:+.3f} mV"
    return Judged(lines + [summary], misses, [point for point in points if point in bad], worst)


def offset_corners(report_dir, limits=runner.LIMITS, reference=REFERENCE_CORNER, sampled=None):
    """The offset at every corner on a finished signoff run, with the sampled spreads (read_sampled) in place of the
    estimate where they were drawn; returns the points and their verdict."""
    points = spec_points(limits, is_offset_row)
    found = {row.get("name") for row in runner.load_toml(limits).get("spec", []) if is_offset_row(row)}
    if missing := [name for name in OFFSET_ROWS if name not in found]:
        raise AnofitError(f"{limits}: no row {missing[0]}")
    if reference not in {point.corner for point in points}:
        raise AnofitError(f"{limits}: no corner {reference} to take the sampled spread and the shifts from")
    low_limit, high_limit = offset_limits(limits)

    # read the sampled spread, then the dynamic runs
    values = signoff_values(report_dir)
    source = str(Path(report_dir) / "spec" / "values.csv")
    spreads = {point.vcm: offset_spread(values, point.label, source) for point in points if point.corner == reference}
    figures, unread = dynamic_figures(report_dir, points, ("offset_mv",))
    return points, judge_offset_corners(points, spreads, figures, unread, low_limit, high_limit, reference, sampled)


SAMPLED_POINTS = Path("designs/comparator/checks/offset_sampled.toml")
SAMPLED_OUT = Path("build/checks/offset_sampled")
SAMPLED_CSV = Path("build/checks/offset_sampled.csv")
SAMPLED_COLUMNS = ("corner", "vcm", "samples", "mean_mv", "sigma_mv")


def sampled_points(path=SAMPLED_POINTS, limits=runner.LIMITS):
    """The points of the sampled offset check, each a corner of the limits file at a common mode of both offset
    rows, with its reason."""
    data = runner.load_toml(path)
    entries = data.get("point")
    if not isinstance(entries, list) or not entries:
        raise AnofitError(f"{path}: no [[point]] tables")
    corners = runner.load_corners(limits)
    both = set.intersection(*(set(spec_points(limits, lambda row, name=name: row.get("name") == name))
                              for name in OFFSET_ROWS))
    common = {(point.corner, float(point.vcm)): point for point in both}
    points = []
    for number, entry in enumerate(entries, 1):
        unknown = sorted(set(entry) - {"corner", "vcm", "reason"})
        if unknown:
            raise AnofitError(f"{path}: point {number} has an unknown key {unknown[0]}")
        corner, vcm, reason = entry.get("corner"), entry.get("vcm"), entry.get("reason")
        if corner not in corners:
            raise AnofitError(f"{path}: point {number}: {corner!r} is not a corner of {limits}")
        if not isinstance(vcm, (int, float)) or isinstance(vcm, bool):
            raise AnofitError(f"{path}: point {number}: vcm {vcm!r} is not a number")
        if (corner, float(vcm)) not in common:
            raise AnofitError(f"{path}: point {number}: vcm {vcm} is not a common mode of both offset rows")
        if not isinstance(reason, str) or not reason.strip():
            raise AnofitError(f"{path}: point {number} gives no reason")
        point = common[(corner, float(vcm))]
        if point in points:
            raise AnofitError(f"{path}: point {number} repeats {point.label}")
        points.append(point)
    return points


def judge_offset_sampled(spreads, limit_sigma, low_limit, high_limit):
    """Each point's sampled sigma held to limit_sigma and its mean plus and minus 3 sigma to the limits; spreads maps
    each point to its list of samples. A sample at the bench's no-bracket marker fails its point, whose figures are
    then (count, None, None)."""
    lines, misses, figures = [], [], {}
    worst = None
    for point, values in spreads.items():
        marked = [index for index, value in enumerate(values, 1) if abs(value) == NO_BRACKET_MV]
        if marked:
            lines.append(f"{point.label}: FAIL sample {marked[0]} gives the bench's no-bracket marker "
                         f"{values[marked[0] - 1]:+g} mV: the trip point was not found")
            misses.append(point)
            figures[point] = (len(values), None, None)
            continue
        mean, sigma = spread(values)
        figures[point] = (len(values), mean, sigma)
        lower, upper = mean - 3 * sigma, mean + 3 * sigma
        problems = []
        if sigma > limit_sigma:
            problems.append(f"sigma over {limit_sigma:g} mV")
        if lower < low_limit or upper > high_limit:
            problems.append(f"mean +- 3 sigma outside {low_limit:g} to {high_limit:+g} mV")
        lines.append(f"{point.label}: {len(values)} samples, mean {mean:+.3f} mV, sigma {sigma:.3f} mV, mean - 3 sigma "
                     f"{lower:+.3f} mV, + 3 sigma {upper:+.3f} mV: " + (f"FAIL {'; '.join(problems)}" if problems
                                                                         else "PASS"))
        if problems:
            misses.append(point)
        worst = _widest(worst, point, (lower, upper))
    summary = f"{len(spreads)} points, {len(misses)} failing"
    if worst is not None:
        summary += f"; widest {worst[0].label}, {worst[1]:+.3f} mV"
    return Judged(lines + [summary], misses, [], worst), figures


# In place of the mean and sigma of a point where a sample found no trip point
NO_SPREAD = "no_bracket"


def write_sampled(figures, path=None):
    """The sampled figures for the offset check at every corner, by default in SAMPLED_CSV; a point whose mean is
    None (a sample without a trip point) is written with NO_SPREAD for its mean and sigma."""
    path = Path(path or SAMPLED_CSV)
    path.parent.mkdir(parents=True, exist_ok=True)
    lines = [",".join(SAMPLED_COLUMNS)]
    lines += [f"{point.corner},{point.vcm},{count},{NO_SPREAD},{NO_SPREAD}" if mean is None else
              f"{point.corner},{point.vcm},{count},{mean:.6f},{sigma:.6f}"
              for point, (count, mean, sigma) in figures.items()]
    path.write_text("\n".join(lines) + "\n")
    return path


def read_sampled(path=SAMPLED_CSV):
    """The sampled mean and sigma by point, from the sampled check's file, None where a sample found no trip point;
    a missing or garbled file stops."""
    import csv

    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise AnofitError(f"{path}: no such file (run 'make check-offset-sampled' first)") from None
    reader = csv.DictReader(text.splitlines())
    if tuple(reader.fieldnames or ()) != SAMPLED_COLUMNS:
        raise AnofitError(f"{path}: the columns are not {', '.join(SAMPLED_COLUMNS)}")
    figures = {}
    for entry in reader:
        point = CornerPoint(entry["corner"], entry["vcm"])
        if point in figures:
            raise AnofitError(f"{path}:{reader.line_num}: {point.label} twice")
        if entry["mean_mv"] == NO_SPREAD and entry["sigma_mv"] == NO_SPREAD:
            figures[point] = None
            continue
        try:
            count, mean, sigma = int(entry["samples"]), float(entry["mean_mv"]), float(entry["sigma_mv"])
        except (TypeError, ValueError):
            raise AnofitError(f"{path}:{reader.line_num}: a figure is not a number") from None
        if count < 2 or not math.isfinite(mean) or not (math.isfinite(sigma) and sigma > 0):
            raise AnofitError(f"{path}:{reader.line_num}: {count} samples, mean {mean}, sigma {sigma} is no spread")
        figures[point] = (mean, sigma)
    return figures


def run_offset_sampled(points, count, out=SAMPLED_OUT, config=Path("signoff/comparator.toml"), workers=None):
    """The offset bench through signoff sim at each corner of the points, at their common modes, with samples 1 to
    count; returns each point's samples. A run that fails or leaves a sample unread stops the check."""
    import subprocess

    from . import kit

    workers = workers or runner.default_workers()
    by_corner = {}
    for point in points:
        by_corner.setdefault(point.corner, []).append(point.vcm)
    spreads = {}
    for corner, vcms in by_corner.items():
        folder = Path(out) / corner
        command = ["signoff", "sim", str(config), "offset", "--corner", corner, "--samples", str(count), "--at",
                   "vcm=" + ",".join(vcms), "--out", str(folder), "-j", str(workers)]
        print(f"offset_sampled: {' '.join(command)}", flush=True)
        folder.parent.mkdir(parents=True, exist_ok=True)
        log = folder.parent / f"{corner}.log"
        start = time.monotonic()
        with open(log, "w") as output:
            completed = subprocess.run(command, stdin=subprocess.DEVNULL, stdout=output, stderr=subprocess.STDOUT,
                                       env=kit.environment())
        print(f"offset_sampled: {corner}: signoff sim exited {completed.returncode} in "
              f"{time.monotonic() - start:.0f} s ({log})", flush=True)
        if completed.returncode != 0:
            raise AnofitError(f"signoff sim exited {completed.returncode} at {corner} (see {log})")
        values = signoff_values(folder)
        for point in points:
            if point.corner == corner:
                samples = signoff_samples(folder, point.corner, float(point.vcm), count)
                spreads[point] = [samples[index] for index in sorted(samples)]
                agree_with_signoff(spreads[point], values, point, str(folder / "spec" / "values.csv"))
    return spreads


def agree_with_signoff(samples, values, point, source="values.csv"):
    """The mean and sigma of the samples against those that signoff sim wrote for the same point (a second
    computation of the statistic); a difference over SPREAD_TOLERANCE of sigma stops the check."""
    mean, sigma = spread(samples)
    theirs_mean, theirs_sigma = offset_spread(values, point.label, source)
    if abs(mean - theirs_mean) > SPREAD_TOLERANCE * sigma or abs(sigma - theirs_sigma) > SPREAD_TOLERANCE * sigma:
        raise AnofitError(f"{source}: signoff sim gives mean {theirs_mean:+.4f} mV and sigma {theirs_sigma:.4f} mV at "
                          f"{point.label}, where its {len(samples)} samples give {mean:+.4f} and {sigma:.4f} mV")
    return theirs_mean, theirs_sigma
