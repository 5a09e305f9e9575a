# anofit command line

import argparse
import sys
from pathlib import Path

from . import AnofitError, netlist, sizes
from .comparator import NMOS as NMOS_DEVICE, PMOS as PMOS_DEVICE

BLOCKS = ("comparator",)
EXTRACTED = "build/extracted/comparator.spice"
SCHEMATIC = "build/designs/comparator/comparator.spice"
REDUCED = "build/reduced/comparator.spice"


def _sizes_path(block):
    return Path("designs") / block / "sizes.toml"


def cmd_netlist(args):
    source = args.sizes or _sizes_path(args.block)
    groups = sizes.load(source)
    out = Path(args.out or Path("build/designs") / args.block / f"{args.block}.spice")
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(netlist.spice(groups, str(source)))
    print(f"netlist: {len(groups)} device groups from {source} -> {out}")


def cmd_layout(args):
    from . import layout

    source = args.sizes or _sizes_path(args.block)
    groups = sizes.load(source)
    out = Path(args.out or "build/layout")
    layout.draw(groups, out, args.block)


def cmd_seed(args):
    from . import seed

    out = Path(args.out or Path("build/designs") / args.block / "seed.toml")
    print(f"seed: tables from {args.tables}, carried sizes from {_sizes_path(args.block)}")
    record = seed.seed(tables_folder=args.tables, sizes_path=_sizes_path(args.block))

    # Place the seed's own sizes for their area and wiring
    if not seed.place(record, Path("build/seed/cells")):
        print(f"seed: the layout module cannot place the seed's sizes, so area and wiring are not known "
              f"({record.placement})")
    for name, figure in record.figures.items():
        print(f"seed: {name} = {figure['value']:.4g} {figure['unit']}")
    print(f"seed: preamplifier {record.topology['preamplifier']}")
    print(f"seed: wrote {seed.write(record, out)}")


def cmd_kit(args):
    from . import kit

    print(kit.root())


def cmd_spinit(args):
    from . import kit

    print(kit.userinit())


def cmd_models(args):
    from . import models

    if args.bench:
        from . import bench

        bench.load_times(args.section, args.bench)
        return
    print(models.deck(args.section))


def cmd_montecarlo(args):
    from . import montecarlo

    netlist = args.netlist or montecarlo.SCHEMATIC
    command = f"anofit montecarlo {args.block} --samples {args.samples} --seed {args.seed}"
    if args.netlist:
        command += f" --netlist {args.netlist}"
    if args.signoff:
        command += f" --signoff {args.signoff}"
    if args.out:
        command += f" --out {args.out}"
    montecarlo.run(netlist, args.corner, args.samples, args.seed, args.out or montecarlo.REPORT, command, args.signoff)


def cmd_check(args):
    if args.name == "seed":
        return cmd_check_seed(args)
    if args.name == "noise-static":
        return cmd_check_noise_static(args)
    if args.name == "noise-erf":
        return cmd_check_noise_erf(args)
    if args.name == "noise-latch":
        return cmd_check_noise_latch(args)
    if args.name == "noise-flicker":
        return cmd_check_noise_flicker(args)
    if args.name == "recovery":
        return cmd_check_recovery(args)
    if args.name == "offset-corners":
        return cmd_check_offset_corners(args)
    if args.name == "offset-sampled":
        return cmd_check_offset_sampled(args)
    from . import checks, pending

    key = "checks:offset_ramp"
    problems = checks.offset_ramp(args.netlist or REDUCED, args.seed)
    for problem in problems:
        print(f"offset_ramp: FAIL {problem}")
    listed = pending.reason(key)
    if problems and listed is None:
        raise AnofitError(f"the slow-ramp check failed ({len(problems)} problems)")
    if problems:
        print(f"offset_ramp: listed miss, {key} in {pending.PENDING}: {listed}")
        return
    if listed is not None:
        raise AnofitError(f"the slow-ramp check passes: remove the row {key} from {pending.PENDING}")
    print("offset_ramp: PASS")


def cmd_check_noise_static(args):
    from . import checks, pending

    key = "checks:noise_static"
    netlist = args.netlist or SCHEMATIC
    figures, seconds, agrees, ratio = checks.noise_static(netlist, args.seed)
    print(f"noise_static: {netlist}, corner {checks.NOISE_CORNER}, vcm {checks.NOISE_VCM} V, clk held low, "
          f"{checks.NOISE_WINDOW_US:g} us after {checks.NOISE_SETTLE_US:g} us, {seconds:.1f} s")
    print(f"noise_static: .noise density {figures['noise_density_nv']:.4g} nV/sqrt(Hz), band "
          f"{figures['noise_band_mhz']:.4g} MHz, trnoise step {figures['trnoise_step_ns']:.4g} ns, "
          f"noise_pred_mv {figures['noise_pred_mv']:.4g}")
    print(f"noise_static: output on the latch's gates {figures['static_rms_mv']:.4g} mV rms from the trnoise "
          f"sources (mean {figures['static_mean_mv']:+.4g} mV), {figures['noise_band_rms_mv']:.4g} mV rms from "
          f".noise over the same band, ratio {ratio:.3f}, within {checks.NOISE_TOLERANCE:.0%}: "
          f"{'PASS' if agrees else 'FAIL'}")
    listed = pending.reason(key)
    if not agrees and listed is None:
        raise AnofitError(f"the static noise check failed: ratio {ratio:.3f}")
    if not agrees:
        print(f"noise_static: listed miss, {key} in {pending.PENDING}: {listed}")
        return
    if listed is not None:
        raise AnofitError(f"the static noise check passes: remove the row {key} from {pending.PENDING}")
    print("noise_static: PASS")


def cmd_check_noise_flicker(args):
    from . import checks

    name = "noise_flicker"
    netlist = args.netlist or SCHEMATIC
    result = checks.noise_flicker(args.report, netlist, args.seed)
    corner, vcm, share = result["point"]
    static = result["static"]
    print(f"{name}: {netlist}, {corner} at {vcm:g} V, the largest 1/f share of {args.report} ({share:.4g} %)")
    print(f"{name}: static case: 1/f density {static['noise_flicker_nv']:.4g} nV/sqrt(Hz) at 1 kHz, exponent "
          f"{static['noise_flicker_alpha']:.4g}, trnoise step {static['trnoise_step_ns']:.4g} ns, NAMP "
          f"{static['trnoise_flicker_namp_uv']:.4g} uV a side, band {static['noise_band_low_khz']:.4g} kHz to "
          f"{static['noise_band_mhz']:.4g} MHz")
    print(f"{name}: the source alone, {checks.FLICKER_RUNS} runs of {checks.FLICKER_RUN_NS:g} ns in "
          f"{checks.FLICKER_PROCESSES} ngspice processes, periodogram over the runs and each octave against "
          f"{result['density']:.4g} V^2 / f^{static['noise_flicker_alpha']:.4g}")
    print(f"{name}: each process's level, the geometric mean of its octaves' ratios: "
          f"{', '.join(f'{level:.3f}' for level in result['levels'])}")
    for edge, bins, ratio in result["ratios"]:
        print(f"{name}: octave from {edge / 1e3:.5g} kHz, {bins} bins a run: ratio {ratio:.3f}")
    passes, worst = checks.judge_flicker(result["ratios"])
    print(f"{name}: worst octave from {worst[0] / 1e3:.5g} kHz, ratio {worst[2]:.3f}, every octave within "
          f"{checks.FLICKER_TOLERANCE:.0%}: {'PASS' if passes else 'FAIL'}")
    _listed(name, "checks:noise_flicker", passes, f"the 1/f source check failed: ratio {worst[2]:.3f}")


def _listed(name, key, passes, failure):
    """The verdict against signoff/pending: a listed miss prints, an unlisted one or a listed pass stops."""
    from . import pending

    listed = pending.reason(key, pending.PENDING)
    if not passes and listed is None:
        raise AnofitError(failure)
    if not passes:
        print(f"{name}: listed miss, {key} in {pending.PENDING}: {listed}")
        return
    if listed is not None:
        raise AnofitError(f"the check passes: remove the row {key} from {pending.PENDING}")
    print(f"{name}: PASS")


def _counts(name, counts, seconds):
    levels, ones, decided, undecided = counts
    for level, one, total, left, took in zip(levels, ones, decided, undecided, seconds):
        print(f"{name}: input {level:+.4f} mV: {one} ones of {total} decided cycles, {left} undecided ({took:.1f} s)")


def cmd_check_noise_erf(args):
    from . import checks, noise

    name = "noise_erf"
    netlist = args.netlist or SCHEMATIC
    result = checks.noise_erf(netlist, args.seed, args.tables)
    head, bench, seconds = result["head"], result["bench"], result["seconds"]
    print(f"{name}: {netlist}, corner {checks.NOISE_CORNER}, vcm {checks.NOISE_VCM} V; static case and trip search "
          f"{seconds['head']:.1f} s: trip {head['noise_trip_mv']:+.4f} mV, noise_pred_mv {head['noise_pred_mv']:.4g}")
    for note in result["notes"]:
        print(f"{name}: bench: {note}")
    print(f"{name}: bench, {seconds['bench']:.1f} s: noise_fit_mv {bench['noise_fit_mv']:.4g} "
          f"+- {bench['noise_se_mv']:.3g} (probit on 5 inputs of 60 cycles)")
    _counts(name, result["counts"], seconds["levels"])
    print(f"{name}: {len(checks.ERF_LEVELS)} inputs of {checks.ERF_CYCLES} cycles side by side, the longest "
          f"{max(seconds['levels']):.1f} s")
    fit = result["fit"]
    if fit is None:
        print(f"{name}: FAIL no erf fit: fewer than two inputs with mixed counts, no convergence, or ones falling")
        return _listed(name, "checks:noise_erf", False, "the erf check failed: no erf fit")
    if bench["noise_fit_mv"] == noise.NOT_FITTED_MV:
        print(f"{name}: FAIL the bench gave no probit fit")
        return _listed(name, "checks:noise_erf", False, "the erf check failed: the bench gave no fit")
    centre, sigma, error = fit
    passes, ratio = checks.judge_ratio(bench["noise_fit_mv"], sigma, checks.ERF_LOW, checks.ERF_HIGH)
    print(f"{name}: erf by least squares on the fractions ({seconds['fit']:.2f} s): centre {centre:+.4f} mV, "
          f"sigma {sigma:.4g} +- {error:.3g} mV")
    print(f"{name}: noise_fit_mv {bench['noise_fit_mv']:.4g} / erf sigma {sigma:.4g} = {ratio:.3f}, within "
          f"{checks.ERF_LOW} to {checks.ERF_HIGH}: {'PASS' if passes else 'FAIL'}; noise_pred_mv "
          f"{head['noise_pred_mv']:.4g}")
    _listed(name, "checks:noise_erf", passes, f"the erf check failed: ratio {ratio:.3f}")


def cmd_check_noise_latch(args):
    from . import checks

    name = "noise_latch"
    netlist = args.netlist or SCHEMATIC
    result = checks.noise_latch(netlist, args.seed, args.tables)
    head, seconds = result["head"], result["seconds"]
    print(f"{name}: {netlist}, corner {checks.NOISE_CORNER}, vcm {checks.NOISE_VCM} V; static case, trip search "
          f"and probe {seconds['head']:.1f} s: trip {head['noise_trip_mv']:+.4f} mV, gain {head['noise_gain']:.4g}, "
          f"latch gates at {head['noise_vgate']:.4g} V")
    print(f"{name}: the bench's equation: {result['form']}, {result['equation_mv']:.4g} mV")
    print(f"{name}: one latch input device alone: {head['latch_density_nv']:.4g} nV/sqrt(Hz) at its gate at "
          f"{checks.LATCH_FREQUENCY_HZ / 1e9:g} GHz; {result['amplitude_uv']:.4g} uV rms at each gate with a "
          f"sample every {checks.LATCH_STEP_NS} ns from {checks.LATCH_WINDOW_NS[0]:g} to {checks.LATCH_WINDOW_NS[1]:+g} "
          f"ns about each rising clock edge, the inputs' noise silent")
    _counts(name, result["counts"], seconds["levels"])
    fit = result["fit"]
    if fit is None:
        print(f"{name}: FAIL no probit: fewer than two inputs with mixed counts, no convergence, or ones falling")
        return _listed(name, "checks:noise_latch", False, "the latch check failed: no fit")
    centre, sigma, error = fit
    passes, ratio = checks.judge_ratio(sigma, result["equation_mv"], 1 / checks.LATCH_FACTOR, checks.LATCH_FACTOR)
    print(f"{name}: probit on {len(checks.LATCH_LEVELS)} inputs of {checks.LATCH_CYCLES} cycles: centre "
          f"{centre:+.4f} mV, sigma {sigma:.4g} +- {error:.3g} mV at the input")
    print(f"{name}: noise at the latch's gates {sigma:.4g} mV / equation {result['equation_mv']:.4g} mV = "
          f"{ratio:.3f}, within a factor of {checks.LATCH_FACTOR}: {'PASS' if passes else 'FAIL'}")
    _listed(name, "checks:noise_latch", passes, f"the latch check failed: ratio {ratio:.3f}")


def cmd_check_seed(args):
    from . import checks, pending

    forms = {}
    estimates = checks.seed_estimates(sizes.load(_sizes_path(args.block)), args.tables, forms)
    for name, value in estimates.items():
        print(f"seed_check: equations at the signed-off sizes, {checks.SEED_POINT}: {name} = {value:.4g}")
    for name, form in forms.items():
        print(f"seed_check: {name}: {form}")
    rows = checks.seed_against_signoff(args.report, estimates)
    lines, error = checks.seed_verdict(rows, pending.reason("checks:seed_equations"))
    for line in lines:
        print(f"seed_check: {line}")
    if error:
        raise AnofitError(error)


def _judged(name, key, judged, total):
    """Print a signoff-run check's lines; a point that cannot be judged stops it, whatever signoff/pending lists."""
    for line in judged.lines:
        print(f"{name}: {line}")
    if judged.unread:
        raise AnofitError(f"the {name} check cannot run: {len(judged.unread)} of {total} points not judged")
    _listed(name, key, not judged.misses, f"the {name} check failed at {len(judged.misses)} of {total} points")


def cmd_check_recovery(args):
    from . import checks

    name = "recovery"
    print(f"{name}: {args.report}, failed_recovery of the dynamic bench at every corner of {args.limits} and every "
          f"common mode of its dynamic rows, held at 0 of {checks.RECOVERY_CYCLES} cycles")
    points, judged = checks.recovery(args.report, args.limits)
    _judged(name, "checks:recovery", judged, len(points))


def cmd_check_offset_corners(args):
    from . import checks

    name = "offset_corners"
    print(f"{name}: {args.report}, {checks.REFERENCE_CORNER}'s sampled mean and sigma from spec/values.csv, moved "
          f"by each corner's shift of the dynamic bench's offset_mv from {checks.REFERENCE_CORNER}'s")
    sampled = checks.read_sampled(args.sampled) if args.sampled else None
    if sampled:
        print(f"{name}: the sampled spreads of {args.sampled} in place of the estimate at "
              f"{', '.join(point.label for point in sampled)}")
    points, judged = checks.offset_corners(args.report, args.limits, sampled=sampled)
    _judged(name, "checks:offset_corners", judged, len(points))


def cmd_check_offset_sampled(args):
    from . import checks, montecarlo

    name = "offset_sampled"
    points = checks.sampled_points(args.points, args.limits)
    count = montecarlo.signoff_count(args.limits)
    limit_sigma, low, high = montecarlo.limits(args.limits)
    print(f"{name}: the offset bench through signoff sim at {', '.join(point.label for point in points)} "
          f"({args.points}), samples 1 to {count} as signoff draws them at tt, sigma held within {limit_sigma:g} mV "
          f"and mean +- 3 sigma within {low:g} to {high:+g} mV")
    # no figures file of an earlier run outlives a run that stops
    checks.SAMPLED_CSV.unlink(missing_ok=True)
    spreads = checks.run_offset_sampled(points, count)
    judged, figures = checks.judge_offset_sampled(spreads, limit_sigma, low, high)
    print(f"{name}: wrote {checks.write_sampled(figures)}")
    _judged(name, "checks:offset_sampled", judged, len(points))


def cmd_noise_fit(args):
    import os

    from . import noise, runner, tables

    folder = args.dir or os.environ.get("SIGNOFF_DIR")
    name = args.corner or os.environ.get("SIGNOFF_CORNER")
    if not folder or not name:
        raise AnofitError("noise-fit needs the run folder and the corner: --dir and --corner, or SIGNOFF_DIR and "
                          "SIGNOFF_CORNER from signoff")
    corner = runner.corner(name)
    vdd = float(os.environ.get("SIGNOFF_VDD", corner.vdd))
    temp = float(os.environ.get("SIGNOFF_TEMP", corner.temp))
    nmos = tables.load(NMOS_DEVICE, corner.name, folder=args.tables)
    pmos = tables.load(PMOS_DEVICE, corner.name, folder=args.tables)
    figures, notes = noise.bench_figures(folder, sizes.load(_sizes_path(args.block)), nmos, pmos, vdd, temp)
    for note in notes:
        print(f"noise-fit: {note}")
    for line in noise.figure_lines(figures):
        print(line)


def cmd_noise_scatter(args):
    from . import scatter

    command = f"anofit noise-scatter {args.block} --runs {args.runs} --jobs {args.jobs} --out {args.out}"
    scatter.run(args.runs, args.jobs, args.out, command)


def cmd_convergence(args):
    from . import convergence

    names = args.cases.split(",") if args.cases else [entry.name for entry in convergence.CASES]
    command = f"anofit convergence {args.block} --out {args.out}"
    if args.cases:
        command += f" --cases {args.cases}"
    if args.reuse:
        command += " --reuse"
    convergence.run(names, args.out, command, args.workers, args.reuse)


def cmd_reduce(args):
    from . import reduce

    reduce.run(args.netlist, args.out)


def cmd_tables(args):
    from . import tables

    tables.build(args.limits, args.out, command=f"anofit tables --limits {args.limits} --out {args.out}")


def parser():
    top = argparse.ArgumentParser(prog="anofit", description="sizes analog blocks on sky130")
    commands = top.add_subparsers(dest="command", required=True)

    make = commands.add_parser("netlist", help="write the schematic netlist from sizes.toml")
    make.add_argument("block", choices=BLOCKS)
    make.add_argument("--sizes", help="size file (default designs/BLOCK/sizes.toml)")
    make.add_argument("--out", help="netlist to write (default build/designs/BLOCK/BLOCK.spice)")
    make.set_defaults(run=cmd_netlist)

    draw = commands.add_parser("layout", help="write the Magic script and draw the layout")
    draw.add_argument("block", choices=BLOCKS)
    draw.add_argument("--sizes", help="size file (default designs/BLOCK/sizes.toml)")
    draw.add_argument("--out", help="layout folder (default build/layout)")
    draw.set_defaults(run=cmd_layout)

    first = commands.add_parser("seed", help="write the equation-based seed sizes and their equations")
    first.add_argument("block", choices=BLOCKS)
    first.add_argument("--tables", default="build/tables", help="gm/ID tables (default build/tables)")
    first.add_argument("--out", help="record to write (default build/designs/BLOCK/seed.toml)")
    first.set_defaults(run=cmd_seed)

    where = commands.add_parser("kit", help="print the kit root that every tool gets, or stop when the kit is missing")
    where.set_defaults(run=cmd_kit)

    start = commands.add_parser("spinit", help="copy the kit's ngspice start-up file into build/ngspice/.spiceinit and "
                                "print the folder, for SPICE_USERINIT_DIR")
    start.set_defaults(run=cmd_spinit)

    cut = commands.add_parser("models", help="print the path of the cut-down model deck of the two 5 V devices")
    cut.add_argument("--section", default="tt", help="section of the kit's library (default tt)")
    cut.add_argument("--bench", type=int, metavar="RUNS", help="time RUNS loads of the full library and of the deck")
    cut.set_defaults(run=cmd_models)

    sample = commands.add_parser("montecarlo", help="run offset samples and write their spread per common mode")
    sample.add_argument("block", choices=BLOCKS)
    sample.add_argument("--samples", type=int, required=True, help="mismatch samples at each common mode")
    sample.add_argument("--seed", type=int, required=True, help="seed of the first sample; the next ones count up")
    sample.add_argument("--corner", default="tt", help="corner of the specification (default tt)")
    sample.add_argument("--netlist", help="netlist to sample (default the schematic netlist under build/)")
    sample.add_argument("--out", help="report to write (default build/reports/montecarlo.md)")
    sample.add_argument("--signoff", help="a finished signoff run (build/signoff/comparator) whose offset samples at "
                        "tt and 0.8 V the report compares one by one with anofit's of the same seeds")
    sample.set_defaults(run=cmd_montecarlo)

    check = commands.add_parser("check", help="compare a bench's figure with a second method")
    check.add_argument("name", choices=("offset-ramp", "seed", "noise-static", "noise-erf", "noise-latch",
                                        "noise-flicker", "recovery", "offset-corners", "offset-sampled"))
    check.add_argument("block", choices=BLOCKS)
    check.add_argument("--netlist",
                       help="netlist to check (default the reduced extraction; the schematic one for the noise checks)")
    check.add_argument("--seed", type=int, default=7, help="mismatch sample (default 7)")
    check.add_argument("--report", default="build/signoff/comparator",
                       help="finished signoff run (seed, noise-flicker, recovery and offset-corners checks)")
    check.add_argument("--limits", default="signoff/comparator.limits.toml",
                       help="specification of the corners and common modes (recovery and offset-corners checks)")
    check.add_argument("--tables", default="build/tables", help="gm/ID tables (seed and noise checks)")
    check.add_argument("--points", default="designs/comparator/checks/offset_sampled.toml",
                       help="points of the offset-sampled check")
    check.add_argument("--sampled", help="the offset-sampled check's figures, which the offset-corners check takes "
                       "in place of its estimate at their points")
    check.set_defaults(run=cmd_check)

    fit = commands.add_parser("noise-fit", help="the noise bench's post script: probit fit, latch share, noise_mv")
    fit.add_argument("block", choices=BLOCKS)
    fit.add_argument("--dir", help="the noise deck's run folder (default $SIGNOFF_DIR)")
    fit.add_argument("--corner", help="corner of the specification (default $SIGNOFF_CORNER)")
    fit.add_argument("--tables", default="build/tables", help="gm/ID tables (default build/tables)")
    fit.set_defaults(run=cmd_noise_fit)

    repeat = commands.add_parser("noise-scatter", help="run the noise bench many times at tt and 1.6 V through signoff "
                                 "sim and write the spread of its figure (outside CI)")
    repeat.add_argument("block", choices=BLOCKS)
    repeat.add_argument("--runs", type=int, default=20, help="runs of the bench (default 20)")
    repeat.add_argument("--jobs", type=int, default=6, help="runs at a time (default 6)")
    repeat.add_argument("--out", default="build/reports/noise-scatter.md", help="report to write")
    repeat.set_defaults(run=cmd_noise_scatter)

    study = commands.add_parser("convergence", help="run each bench and check at candidate tolerances and largest "
                                "steps against a fine reference, and take the cheapest that agrees (outside CI)")
    study.add_argument("block", choices=BLOCKS)
    study.add_argument("--cases", help="cases to run, separated by commas (default all)")
    study.add_argument("--workers", type=int, help="runs at a time (default one a core)")
    study.add_argument("--reuse", action="store_true", help="take a run's figures from its folder when its deck and "
                       "netlist are unchanged since it ran there")
    study.add_argument("--out", default="build/reports/convergence.md", help="report to write")
    study.set_defaults(run=cmd_convergence)

    shrink = commands.add_parser("reduce", help="name the pieces of every net canonically and remove supply resistors "
                                 "that move no effective resistance by more than 1 %%")
    shrink.add_argument("block", choices=BLOCKS)
    shrink.add_argument("--netlist", default=EXTRACTED, help=f"netlist that signoff extract wrote (default {EXTRACTED})")
    shrink.add_argument("--out", default=REDUCED, help=f"netlist to write (default {REDUCED})")
    shrink.set_defaults(run=cmd_reduce)

    sweep = commands.add_parser("tables", help="sweep both devices at every corner and write the gm/ID tables")
    sweep.add_argument("--limits", default="signoff/comparator.limits.toml", help="specification whose corners are swept")
    sweep.add_argument("--out", default="build/tables", help="table folder (default build/tables)")
    sweep.set_defaults(run=cmd_tables)
    return top


def main(argv=None):
    args = parser().parse_args(argv)
    try:
        args.run(args)
    except AnofitError as error:
        print(f"anofit: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
