# Checks of the benches against a second method

from dataclasses import dataclass
from pathlib import Path

from . import AnofitError, runner
from .montecarlo import BENCH as OFFSET_BENCH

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
    # name, figure of the seed, row of spec/values.csv or figure of report.json, kind, bound
    ("offset", "offset_sigma_mv", ("row", "offset_sigma"), "relative", 0.3),
    ("decision", "decision_time_ns", ("row", "decision_time"), "factor", 1.5),
    ("energy", "energy_pj", ("row", "energy"), "relative", 0.3),
    ("area", "area_um2", ("figure", "comparator.area_um2"), "relative", 0.3),
    ("wiring", "wiring_ff", ("figure", "comparator.wiring_fF"), "factor", 1.5),
)


def seed_estimates(groups, tables_folder):
    """The seed's equations at given sizes, with the placement's area and wiring, at the check's point."""
    from . import seed, tables

    corner = runner.corner(SEED_CORNER)
    nmos = tables.load("nfet_g5v0d10v5", corner.name, folder=tables_folder)
    pmos = tables.load("pfet_g5v0d10v5", corner.name, folder=tables_folder)
    placed = seed.placement(groups, SEED_CELLS)
    estimates = seed.evaluate(groups, nmos, pmos, corner.vdd, SEED_VCM, wiring=placed.pop("nets"))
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
    import csv

    path = Path(report_dir) / "spec" / "values.csv"
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError:
        raise AnofitError(f"{path}: no such file") from None
    reader = csv.DictReader(lines)
    if not reader.fieldnames or not {"row", "where", "value"} <= set(reader.fieldnames):
        raise AnofitError(f"{path}: no row, where and value columns")
    found = [entry for entry in reader if entry["row"] == row and entry["where"].split(",")[0].strip() == point]
    if len(found) != 1:
        raise AnofitError(f"{path}: {len(found)} values of {row} at {point}")
    try:
        return float(found[0]["value"])
    except ValueError:
        raise AnofitError(f"{path}: {row} at {point} is {found[0]['value']!r}") from None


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


def seed_against_signoff(report_dir, estimates):
    """Each seed figure beside the signoff run's; returns rows (name, estimate, measured, ratio, agrees)."""
    rows = []
    for name, figure, (source, key), kind, bound in SEED_CHECKS:
        if figure not in estimates:
            raise AnofitError(f"the seed has no figure {figure}")
        measured = signoff_row(report_dir, key) if source == "row" else signoff_figure(report_dir, key)
        agrees, ratio = judge_seed(estimates[figure], measured, kind, bound)
        rows.append((name, estimates[figure], measured, ratio, agrees, kind, bound))
    return rows


def seed_verdict(rows, listed, key="checks:seed_equations"):
    """Lines to print for the seed check and an error, or None: a miss needs the pending row, and an
    agreement on every figure needs the row gone."""
    lines, misses = [], []
    for name, estimate, measured, ratio, agrees, kind, bound in rows:
        bound_text = f"within {bound:.0%}" if kind == "relative" else f"within a factor of {bound}"
        lines.append(f"{'PASS' if agrees else 'FAIL'} {name}: seed {estimate:.4g}, signoff {measured:.4g}, "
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
tran 0.1n {end}u 0 0.1n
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


def noise_static_deck(bench_text, source=str(NOISE_BENCH)):
    """The noise bench cut after its static case, with the static transient appended."""
    lines = bench_text.splitlines()
    if NOISE_MARKER not in lines:
        raise AnofitError(f"{source}: no line {NOISE_MARKER!r} to cut the static case at")
    head = lines[:lines.index(NOISE_MARKER)]
    tail = NOISE_STATIC_TAIL.format(settle=NOISE_SETTLE_US, end=NOISE_SETTLE_US + NOISE_WINDOW_US,
                                    window=NOISE_WINDOW_US)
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
    deck = runner.prepare(noise_static_deck(bench), netlist, corner, {"vcm": NOISE_VCM}, seed, source=str(NOISE_BENCH))
    folder = runner.RUNS / "noise_static"
    run = runner.Run("static", deck, folder / "static", NOISE_FIGURES + ("noise_pred_mv", "trnoise_step_ns",
                                                                        "noise_band_mhz", "noise_density_nv"))
    runner.run_all([run], "noise_static")
    agrees, ratio = judge_noise_static(run.result["static_rms_mv"], run.result["noise_band_rms_mv"])
    return run.result, run.seconds, agrees, ratio
