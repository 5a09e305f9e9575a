# Convergence study of the benches' tolerance and largest time steps

import math
import re
from dataclasses import dataclass
from pathlib import Path

from . import AnofitError, checks, runner
from .montecarlo import digest

CORNERS = ("tt", "ss_hot")
VCM = 0.8
SEED = 1
REDUCED = Path("build/reduced/comparator.spice")
SCHEMATIC = Path("build/designs/comparator/comparator.spice")
REPORT = Path("build/reports/convergence.md")
LABEL = "convergence"
RAMP_HALF_SPAN_MV = 0.6
# the noise records' own seeds, apart from the mismatch seed
RECORD_SEED = 2024
# The reference's tolerance. At 1e-4 and 0.025 ns the latch check's counts at tt lay 2 and 3 cycles from those at
# 1e-5 and 1e-6 with 0.025 to 2 ns, which agreed with each other, so the reference takes 1e-5, and its steps at 1e-4
# are the last candidate. The first runs, which size the noise and place the ramp and the levels, keep 1e-4.
REFERENCE_RELTOL = 1e-5
FIRST_RELTOL = 1e-4
# small slack on each bound, so that a difference of exactly the bound passes whatever the float rounding
SLACK = 1e-9


@dataclass(frozen=True)
class Setting:
    reltol: float
    steps: tuple  # (name, largest step in ns) for each transient of the deck

    def label(self):
        return ", ".join([f"reltol {self.reltol:g}"] + [f"{name} {ns:g} ns" for name, ns in self.steps])

    def tag(self):
        """A short name for run folders."""
        return "_".join([f"r{self.reltol:g}"] + [f"{ns:g}" for _, ns in self.steps])


@dataclass(frozen=True)
class Rule:
    kind: str  # abs, rel, rel_or_abs or count
    bound: float
    floor: float = 0.0  # rel_or_abs: the absolute bound that also passes

    def text(self):
        if self.kind == "abs":
            return f"within {self.bound:g}"
        if self.kind == "rel":
            return f"within {self.bound:.1%}"
        if self.kind == "rel_or_abs":
            return f"within {self.bound:.0%} or {self.floor:g}"
        return "equal" if self.bound == 0 else f"within {self.bound:g} cycle"


TRIP = Rule("abs", 0.010)  # mV
DECISION = Rule("rel_or_abs", 0.01, 0.020)  # ns
ENERGY = Rule("rel", 0.005)
KICKBACK = Rule("rel", 0.02)
COUNT = Rule("count", 1)
STATIC_RMS = Rule("rel", 0.01)


def _is_figure(value):
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value)


def judge(rule, reference, candidate):
    """Whether a candidate's figure agrees with the reference's under a rule; a figure that is not a finite number
    stops with an error."""
    for value in (reference, candidate):
        if not _is_figure(value):
            raise AnofitError(f"{value!r} is not a figure")
    difference = abs(candidate - reference)
    if rule.kind == "abs":
        bound = rule.bound
    elif rule.kind == "rel":
        if reference == 0:
            raise AnofitError("a relative bound needs a reference other than 0")
        bound = rule.bound * abs(reference)
    elif rule.kind == "rel_or_abs":
        bound = max(rule.bound * abs(reference), rule.floor)
    elif rule.kind == "count":
        if reference != int(reference) or candidate != int(candidate):
            raise AnofitError(f"{reference!r} and {candidate!r} are not both counts")
        bound = rule.bound
    else:
        raise AnofitError(f"no kind of rule {rule.kind!r}")
    return difference <= bound * (1 + SLACK) + SLACK * 1e-3


def compare(rows, reference, candidate):
    """One line (figure, reference, candidate, passes, note) for each figure of the rows; a figure that a run did
    not give, or gave garbled, fails."""
    lines = []
    for figure, rule in rows.items():
        ours, theirs = reference.get(figure), candidate.get(figure)
        if not _is_figure(ours):
            lines.append((figure, ours, theirs, False, "no reference figure"))
        elif not _is_figure(theirs):
            lines.append((figure, ours, theirs, False, "no figure"))
        else:
            lines.append((figure, ours, theirs, judge(rule, ours, theirs), rule.text()))
    return lines


def accepted(rows, results, reference, setting, corners):
    """Whether a setting agrees with the reference on every figure at every corner. results maps (setting,
    corner) to figures; a setting or corner that no run gave fails."""
    for corner in corners:
        if (setting, corner) not in results or (reference, corner) not in results:
            return False
        if not all(line[3] for line in compare(rows, results[(reference, corner)], results[(setting, corner)])):
            return False
    return True


def cheapest(rows, results, cost, reference, candidates, corners):
    """The accepted candidate of least CPU time over the corners, or None; cost maps (setting, corner) to CPU-s."""
    passed = [setting for setting in candidates if accepted(rows, results, reference, setting, corners)]
    if not passed:
        return None
    return min(passed, key=lambda setting: sum(cost.get((setting, corner), math.inf) for corner in corners))


# Deck edits

RELTOL_LINE = runner.RELTOL_LINE


def with_setting(text, setting, source="deck"):
    """The deck with the setting's tolerance in place of its own (runner.with_reltol, as the checks set theirs) and
    its largest steps in place of the deck's own: a 'let NAME = ...' line in the control block or a '.param
    NAME=...' line."""
    lines = runner.with_reltol(text, setting.reltol, source).splitlines()
    for name, ns in setting.steps:
        pattern = re.compile(rf"^(let {re.escape(name)} = |\.param {re.escape(name)}=)\S+$")
        found = [index for index, line in enumerate(lines) if pattern.match(line.strip())]
        if len(found) != 1:
            raise AnofitError(f"{source}: {len(found)} lines that set {name}, where one is needed")
        lines[found[0]] = pattern.sub(lambda match: f"{match.group(1)}{ns:g}n", lines[found[0]].strip())
    return "\n".join(lines) + "\n"


def deck_reltol(text, source="deck"):
    """The tolerance that a deck runs at: its control block's 'option reltol=' line, or else its '.options' line's
    reltol."""
    own = [RELTOL_LINE.match(line.strip()).group(1) for line in text.splitlines() if RELTOL_LINE.match(line.strip())]
    if not own:
        own = [match.group(1) for line in text.splitlines()
               if line.lower().startswith(".options") and (match := re.search(r"\breltol=(\S+)", line))]
    if len(own) != 1:
        raise AnofitError(f"{source}: {len(own)} settings of reltol, where one is needed")
    try:
        return float(own[0])
    except ValueError:
        raise AnofitError(f"{source}: reltol={own[0]} is not a number") from None


# The cases: each bench and each check that simulates, with its reference, its candidates and its figures

def _steps(names, *values):
    return tuple(zip(names, values))


@dataclass(frozen=True)
class Case:
    name: str
    netlist: str  # reduced or schematic: the netlist that the bench or check runs on in CI
    steps: tuple  # the deck's step names
    reference: Setting
    candidates: tuple
    rows: dict
    about: str

    @staticmethod
    def make(name, netlist, steps, fine, candidates, rows, about, committed=None):
        """fine: the reference's steps; it runs at REFERENCE_RELTOL, and the same steps at FIRST_RELTOL are the last
        candidate."""
        def setting(values):
            reltol, *ns = values
            return Setting(reltol, _steps(steps, *ns))

        chosen = tuple(setting(values) for values in candidates) + (setting((FIRST_RELTOL,) + fine),)
        if committed:
            chosen = (setting(committed),) + chosen
        return Case(name, netlist, steps, setting((REFERENCE_RELTOL,) + fine), chosen, rows, about)

    def first(self):
        """The setting of the first runs, whose figures set the other runs' inputs."""
        return Setting(FIRST_RELTOL, self.reference.steps)


LEVELS = range(5)
ERF_LEVELS = range(len(checks.ERF_LEVELS))
LATCH_LEVELS = range(len(checks.LATCH_LEVELS))

CASES = (
    Case.make("offset", "reduced", ("search_step",), (0.025,),
              ((1e-4, 1), (1e-4, 2), (1e-4, 5), (3e-4, 2), (1e-5, 2), (1e-5, 5)),
              {"offset_mv": TRIP}, "the offset bench's 13-step search",
              committed=(1e-3, 0.1)),
    Case.make("dynamic", "reduced", ("search_step", "cycle_step"), (0.025, 0.02),
              ((1e-4, 2, 1), (1e-4, 2, 0.5), (1e-4, 2, 0.2), (1e-4, 0.5, 0.5), (1e-4, 0.5, 0.2), (1e-4, 0.5, 0.1),
               (1e-4, 0.1, 0.1), (1e-5, 2, 2), (1e-5, 2, 1), (1e-5, 2, 0.5), (1e-5, 1, 1)),
              {"offset_mv": TRIP, "t_dec_alternating_ns": DECISION, "energy_pj": ENERGY, "kickback_mv": KICKBACK,
               "failed_cycles": COUNT},
              "the dynamic bench whole: its search and 30 cycles",
              committed=(1e-3, 0.1, 0.05)),
    Case.make("noise", "reduced", ("search_step", "cycle_step"), (0.025, 0.025),
              ((1e-4, 2, 2), (1e-4, 2, 1), (1e-4, 2, 0.5), (1e-5, 2, 2), (1e-5, 2, 1), (1e-5, 1, 1)),
              {"noise_trip_mv": TRIP, **{f"ones_{level}": COUNT for level in LEVELS}},
              "the noise bench's search, and its 5 inputs of 60 cycles with one pwl noise record",
              committed=(1e-3, 0.1, 0.1)),
    Case.make("ramp", "reduced", ("ramp_step",), (0.025,),
              ((1e-4, 1), (1e-4, 2), (1e-4, 5), (1e-5, 2), (1e-5, 5)),
              {"trip_mv": TRIP, "flips": COUNT},
              "the slow-ramp check's ramp of 60 cycles over 1.2 mV about the trip point",
              committed=(1e-3, 0.1)),
    Case.make("noise_static", "schematic", ("static_step",), (0.025,),
              ((1e-4, 0.5), (1e-4, 1), (1e-4, 2), (1e-5, 1), (1e-5, 2)),
              {"static_rms_mv": STATIC_RMS},
              "the static noise check's 21 us with clk low and one pwl noise record",
              committed=(1e-3, 0.1)),
    Case.make("noise_erf", "schematic", ("max_step",), (0.025,),
              ((1e-4, 0.5), (1e-4, 1), (1e-4, 2), (1e-5, 1), (1e-5, 2)),
              {f"ones_{level}": COUNT for level in ERF_LEVELS},
              "the erf check's 9 inputs of 200 cycles with one pwl noise record",
              committed=(1e-3, 0.1)),
    Case.make("noise_latch", "schematic", ("max_step",), (0.025,),
              ((1e-4, 0.5), (1e-4, 1), (1e-4, 2), (1e-5, 1), (1e-5, 2)),
              {f"ones_{level}": COUNT for level in LATCH_LEVELS},
              "the latch check's 9 inputs of 80 cycles with its seeded noise at the latch's gates",
              committed=(1e-3, 0.1)),
)
DECKS = {
    "offset": Path("designs/comparator/benches/offset.sp"),
    "dynamic": Path("designs/comparator/benches/dynamic.sp"),
    "noise": Path("designs/comparator/benches/noise.sp"),
    "ramp": checks.RAMP_DECK,
}
# the checks' constants in anofit/checks.py: tolerance and largest step
CHECK_SETTINGS = {"noise_static": ("STATIC_RELTOL", "STATIC_MAX_STEP_NS"), "noise_erf": ("ERF_RELTOL", "ERF_MAX_STEP_NS"),
                  "noise_latch": ("LATCH_RELTOL", "LATCH_MAX_STEP_NS")}
DYNAMIC_FIGURES = ("offset_mv", "t_dec_alternating_ns", "energy_pj", "kickback_mv", "failed_cycles")


def case(name):
    for entry in CASES:
        if entry.name == name:
            return entry
    raise AnofitError(f"no case {name}; the cases are {', '.join(entry.name for entry in CASES)}")


def _read(path):
    try:
        return Path(path).read_text()
    except FileNotFoundError:
        raise AnofitError(f"{path}: no such file") from None


class Study:
    """The runs of the chosen cases at each corner: the references that set the others' inputs first, then every
    setting side by side."""

    def __init__(self, names, workers=None, reuse=False):
        self.cases = [case(name) for name in names]
        self.workers = workers
        self.reuse = reuse
        self.netlists = {"reduced": REDUCED, "schematic": SCHEMATIC}
        for kind in {entry.netlist for entry in self.cases}:
            if not self.netlists[kind].is_file():
                raise AnofitError(f"{self.netlists[kind]}: no such netlist (run 'make reduce' and 'make netlist')")
        self.corners = {name: runner.corner(name) for name in CORNERS}
        self.folder = runner.RUNS / LABEL
        self.results, self.cost, self.runs = {}, {}, []
        self.inputs = {}

    def _run(self, name, text, netlist, corner, figures, params=None, source="deck"):
        deck = runner.prepare(text, netlist, corner, {"vcm": VCM, **(params or {})}, SEED, mismatch=True,
                              source=source)
        return runner.Run(name, deck, self.folder / name, figures)

    def _go(self, runs, label):
        kept = [run for run in runs if self.reuse and _kept(run)]
        if kept:
            print(f"{LABEL} {label}: {len(kept)} runs taken from their folders, whose deck and netlist are unchanged",
                  flush=True)
        left = [run for run in runs if run not in kept]
        try:
            runner.run_all(left, f"{LABEL} {label}", self.workers)
        except AnofitError as error:
            print(f"{LABEL}: {error}", flush=True)
        for run in left:
            if run.result:
                (run.folder / INPUTS).write_text(_inputs(run.deck) + "\n")
        self.runs += runs

    # first runs: the inputs of the ramp and of the noise cases
    def prepare(self):
        wanted = {entry.name for entry in self.cases}
        runs = {}
        for corner in self.corners.values():
            if "ramp" in wanted:
                deck = with_setting(_read(DECKS["offset"]), case("offset").first(), str(DECKS["offset"]))
                runs[("offset", corner.name)] = self._run(f"first_offset_{corner.name}", deck, REDUCED, corner,
                                                          ("offset_mv",))
            if "noise" in wanted:
                runs[("noise", corner.name)] = self._head(corner, "reduced", "first_noise")
            if wanted & {"noise_static", "noise_erf", "noise_latch"}:
                runs[("schematic", corner.name)] = self._head(corner, "schematic", "first_schematic", probe=True)
        self._go(list(runs.values()), "first")
        for key, run in runs.items():
            if not run.result:
                raise AnofitError(f"the first run {run.name} failed, so the cases that need it cannot run")
            self.inputs[key] = run.result

    def _head(self, corner, kind, prefix, setting=None, probe=False):
        bench = _read(checks.NOISE_BENCH)
        tail, lines = "", ""
        figures = checks.HEAD_FIGURES
        if probe:
            latch = _sizes()["latch_in"]
            lines = checks.PROBE_LINES.format(device=latch.device, w=f"{latch.w:.2f}", l=f"{latch.l:.2f}")
            tail = checks.PROBE_TAIL.format(frequency=checks.LATCH_FREQUENCY_HZ)
            figures = figures + ("latch_density_nv",)
        text = checks.noise_head_deck(bench, tail, lines)
        text = with_setting(text, setting or case("noise").first(), str(checks.NOISE_BENCH))
        return self._run(f"{prefix}_{corner.name}", text, self.netlists[kind], corner, figures)

    def _record(self, inputs, stop, seed):
        current = inputs["trnoise_current_na"] * 1e-9
        step = inputs["trnoise_step_ns"] * 1e-9
        return {side: checks.noise_record(current, step, stop, [RECORD_SEED, seed, number])
                for number, side in enumerate("pn")}

    def _setting_runs(self, entry, setting, corner, tag):
        """(runs, collect) of one case at one setting and corner; collect turns the runs' results into figures."""
        name = f"{entry.name}_{tag}_{corner.name}"
        index = CORNERS.index(corner.name)
        if entry.name in ("offset", "dynamic"):
            text = with_setting(_read(DECKS[entry.name]), setting, str(DECKS[entry.name]))
            figures = ("offset_mv",) if entry.name == "offset" else DYNAMIC_FIGURES
            runs = [self._run(name, text, REDUCED, corner, figures)]
            return runs, lambda: dict(runs[0].result)
        if entry.name == "ramp":
            trip = self.inputs[("offset", corner.name)]["offset_mv"]
            text = with_setting(_read(DECKS["ramp"]), setting, str(DECKS["ramp"]))
            params = {"ramp_from": f"{trip - RAMP_HALF_SPAN_MV:.6f}m", "ramp_to": f"{trip + RAMP_HALF_SPAN_MV:.6f}m",
                      "ramp_cycles": checks.RAMP_CYCLES}
            runs = [self._run(name, text, REDUCED, corner, ("trip_mv", "flip_span_mv", "flips", "first_decision"),
                              params)]
            return runs, lambda: dict(runs[0].result)
        if entry.name == "noise":
            inputs = self.inputs[("noise", corner.name)]
            head = self._head(corner, "reduced", f"{entry.name}_{tag}_head", setting)
            records = self._record(inputs, 6.1e-6, index)
            runs = [head] + self._levels(name, corner, setting, REDUCED, inputs, records,
                                         [inputs["noise_trip_mv"] + (level - 2) * inputs["noise_pred_mv"]
                                          for level in LEVELS], 60)
            return runs, lambda: self._counts(runs[1:], {"noise_trip_mv": head.result.get("noise_trip_mv")})
        inputs = self.inputs[("schematic", corner.name)]
        if entry.name == "noise_static":
            step = dict(setting.steps)["static_step"]
            text = checks.noise_static_deck(_read(checks.NOISE_BENCH), step_ns=step)
            text = with_setting(text, Setting(setting.reltol, ()), str(checks.NOISE_BENCH))
            stop = (checks.NOISE_SETTLE_US + checks.NOISE_WINDOW_US) * 1e-6
            text = checks.with_records(text, self._record(inputs, stop, 10 + index), str(checks.NOISE_BENCH))
            runs = [self._run(name, text, SCHEMATIC, corner, checks.NOISE_FIGURES)]
            return runs, lambda: dict(runs[0].result)
        if entry.name == "noise_erf":
            records = self._record(inputs, (checks.ERF_CYCLES + 1) * 100e-9, 20 + index)
            levels = [inputs["noise_trip_mv"] + x * inputs["noise_pred_mv"] for x in checks.ERF_LEVELS]
            runs = self._levels(name, corner, setting, SCHEMATIC, inputs, records, levels, checks.ERF_CYCLES)
            return runs, lambda: self._counts(runs)
        if entry.name == "noise_latch":
            runs = self._latch(name, corner, setting, inputs)
            return runs, lambda: self._counts(runs)
        raise AnofitError(f"no runs for case {entry.name}")

    def _levels(self, name, corner, setting, netlist, inputs, records, levels, cycles):
        text = checks.with_records(_read(checks.CYCLES_DECK), records, str(checks.CYCLES_DECK))
        text = with_setting(text, Setting(setting.reltol, (("max_step", setting.steps[-1][1]),)),
                            str(checks.CYCLES_DECK))
        return [self._run(f"{name}_level{index}", text, netlist, corner, checks.CYCLE_FIGURES,
                          {"level": f"{level:.6f}m", "cycles": cycles}, str(checks.CYCLES_DECK))
                for index, level in enumerate(levels)]

    def _latch(self, name, corner, setting, inputs):
        from . import noise, tables
        from .comparator import NMOS, PMOS

        groups = _sizes()
        nmos = tables.load(NMOS, corner.name, folder="build/tables")
        pmos = tables.load(PMOS, corner.name, folder="build/tables")
        equation_mv, _ = noise.latch_share(groups, nmos, pmos, corner.vdd, corner.temp, inputs["noise_vgate"],
                                           inputs["noise_gain"])
        current = checks.latch_gate_current(inputs["latch_density_nv"] * 1e-9)
        text = with_setting(_read(checks.CYCLES_DECK), Setting(setting.reltol, (("max_step", setting.steps[0][1]),)),
                            str(checks.CYCLES_DECK))
        netlist_text = SCHEMATIC.read_text()
        runs = []
        for index, x in enumerate(checks.LATCH_LEVELS):
            # the same samples as the check draws at this level, for every setting
            points = {side: checks.latch_noise_pwl(current, checks.LATCH_CYCLES, [SEED, index, number])
                      for number, side in enumerate("pn")}
            edited = self.folder / f"{name}_netlist{index}.spice"
            edited.parent.mkdir(parents=True, exist_ok=True)
            edited.write_text(checks.latch_netlist(netlist_text, points, str(SCHEMATIC)))
            level = inputs["noise_trip_mv"] + x * equation_mv
            runs.append(self._run(f"{name}_level{index}", text, edited, corner, checks.CYCLE_FIGURES,
                                  {"level": f"{level:.6f}m", "cycles": checks.LATCH_CYCLES}, str(checks.CYCLES_DECK)))
        return runs

    @staticmethod
    def _counts(runs, figures=None):
        figures = dict(figures or {})
        for index, run in enumerate(runs):
            if "cycle_ones" in run.result:
                figures[f"ones_{index}"] = run.result["cycle_ones"]
        return figures

    def run(self):
        self.prepare()
        plans = []
        for entry in self.cases:
            for setting in (entry.reference,) + entry.candidates:
                tag = setting.tag()
                for corner in self.corners.values():
                    runs, collect = self._setting_runs(entry, setting, corner, tag)
                    plans.append((entry, setting, corner.name, runs, collect))
        # longest first, so that the pool's last runs are short ones
        every = sorted((run for plan in plans for run in plan[3]), key=_weight, reverse=True)
        self._go(every, "settings")
        for entry, setting, corner, runs, collect in plans:
            self.results[(entry.name, setting, corner)] = collect()
            self.cost[(entry.name, setting, corner)] = sum(run.cpu_seconds for run in runs) if all(
                run.result for run in runs) else math.inf
        return self

    def verdicts(self):
        """For each case, the accepted candidate of least CPU time, or None."""
        taken = {}
        for entry in self.cases:
            results = {(setting, corner): figures for (name, setting, corner), figures in self.results.items()
                       if name == entry.name}
            cost = {(setting, corner): value for (name, setting, corner), value in self.cost.items()
                    if name == entry.name}
            taken[entry.name] = cheapest(entry.rows, results, cost, entry.reference, entry.candidates, CORNERS)
        return taken


INPUTS = "inputs.sha256"


def _bare(deck):
    """The deck without its comment lines, which do not change a run."""
    lines = deck.splitlines()
    return "\n".join(lines[:1] + [line for line in lines[1:] if not line.startswith("*")])


def _inputs(deck):
    """A digest of a deck without its comments and of every file that its .include lines name."""
    import hashlib

    digest = hashlib.sha256(_bare(deck).encode())
    for line in deck.splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include":
            digest.update(Path(words[1]).read_bytes())
    return digest.hexdigest()


def _kept(run):
    """Take a run's figures and times from its folder when the same deck on the same files ran there and its log
    gives every figure."""
    try:
        if (run.folder / INPUTS).read_text().strip() != _inputs(run.deck):
            return False
        if _bare((run.folder / "run.sp").read_text()) != _bare(run.deck):
            return False
        seconds, cpu_seconds = (float(word) for word in (run.folder / runner.SECONDS).read_text().split())
        run.result = runner.parse_figures((run.folder / "run.log").read_text(errors="replace"), run.figures,
                                          str(run.folder / "run.log"))
    except (FileNotFoundError, ValueError, AnofitError):
        run.result = {}
        return False
    run.seconds, run.cpu_seconds = seconds, cpu_seconds
    return True


def _weight(run):
    return ("_0.02" in run.name, "noise" in run.name, "dynamic" in run.name)


def _sizes():
    from . import sizes

    return sizes.load("designs/comparator/sizes.toml")


def _value(value, digits=5):
    return f"{value:.{digits}g}" if _is_figure(value) else "none"


def report(study, taken, command):
    """The study's report in markdown."""
    lines = [
        "# Convergence study",
        "",
        "Each bench and each check that simulates was run at candidate settings of the transient tolerance (reltol) "
        f"and of its largest time steps, and at a reference of reltol {REFERENCE_RELTOL:g} with a step of 0.025 ns "
        f"(0.02 ns for the dynamic bench's cycles), at {' and '.join(CORNERS)}, {VCM} V common mode and mismatch "
        f"sample {SEED}, one ngspice process and one thread a run, on the netlist that the bench or check takes in "
        "CI. A setting is taken when it agrees with the reference on every figure at both corners, and of those the "
        "one of least CPU time, summed over the corners. The CPU seconds are each run's own, with "
        f"{study.workers or runner.default_workers()} runs side by side, one a core.",
        "",
        f"The reference's steps at reltol {FIRST_RELTOL:g} are the last candidate of each case. At that tolerance the "
        "latch check's counts at tt differed from those at 1e-5 by up to 3 cycles at every step run, while reltol "
        "1e-5 at 0.025 and 0.5 ns and reltol 1e-6 at 1 ns agreed within one cycle at the four inputs nearest the "
        "trip point (runs outside this report), so "
        f"the reference takes {REFERENCE_RELTOL:g}. The first runs, whose trip points, noise sizing and levels the "
        f"other runs take, ran at reltol {FIRST_RELTOL:g} with the reference's steps. The noise cases replace each "
        "trnoise current with one pwl record of Gaussian samples at the step and current that the bench's static "
        "case gives, drawn by numpy from a fixed seed, so that every setting sees the same noise.",
        "",
        f"Written by `{command}` on commit {runner.commit()}.",
        "",
        "| Input | sha256, first 16 digits |",
        "|---|---|",
    ]
    paths = [REDUCED, SCHEMATIC] + list(DECKS.values()) + [checks.NOISE_BENCH, checks.CYCLES_DECK]
    for path in dict.fromkeys(paths):
        lines.append(f"| {path} | {digest(path) if Path(path).is_file() else 'missing'} |")
    lines += ["", "## Settings taken", "", "| Case | Netlist | Setting taken | CPU-s, both corners | Reference CPU-s |",
              "|---|---|---|---|---|"]
    for entry in study.cases:
        choice = taken[entry.name]
        ours = sum(study.cost.get((entry.name, choice, corner), math.inf) for corner in CORNERS) if choice else None
        theirs = sum(study.cost.get((entry.name, entry.reference, corner), math.inf) for corner in CORNERS)
        lines.append(f"| {entry.name} | {entry.netlist} | {choice.label() if choice else 'none accepted'} | "
                     f"{_value(ours, 4) if choice else '-'} | {_value(theirs, 4)} |")
    for entry in study.cases:
        lines += ["", f"## {entry.name}", "", f"{entry.about[0].upper()}{entry.about[1:]}, on the {entry.netlist} "
                  "netlist. Bounds: " + ", ".join(f"{figure} {rule.text()}" for figure, rule in entry.rows.items())
                  + ". Each cell gives the figure and its difference from the reference.", ""]
        for corner in CORNERS:
            header = ["Setting", "CPU-s"] + list(entry.rows) + ["Verdict"]
            lines += [f"At {corner}:", "", "| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
            reference = study.results.get((entry.name, entry.reference, corner), {})
            for setting in (entry.reference,) + entry.candidates:
                figures = study.results.get((entry.name, setting, corner), {})
                cells = [setting.label() + (" (reference)" if setting == entry.reference else ""),
                         _value(study.cost.get((entry.name, setting, corner)), 4)]
                if setting == entry.reference:
                    cells += [_value(figures.get(figure), 6) for figure in entry.rows]
                    verdict = "reference"
                else:
                    compared = compare(entry.rows, reference, figures)
                    for figure, ours, theirs, passes, note in compared:
                        if _is_figure(ours) and _is_figure(theirs):
                            cells.append(f"{theirs:.6g} ({theirs - ours:+.3g}){'' if passes else ' FAIL'}")
                        else:
                            cells.append(f"{note} FAIL")
                    verdict = "agrees" if all(line[3] for line in compared) else "differs"
                lines.append("| " + " | ".join(cells + [verdict]) + " |")
            lines.append("")
    return "\n".join(lines).rstrip("\n") + "\n"


TAKEN_ROW = re.compile(r"^\| (\w+) \| (extracted|reduced|schematic) \| (.*?) \| .* \| .* \|$")
LABEL_PART = re.compile(r"^(\w+) ([0-9.eE+-]+)( ns)?$")


def read_taken(text, source="report"):
    """The settings that a report took, by case, from its table 'Settings taken'; a case with none, a garbled
    row or a missing table stops with an error."""
    lines = text.splitlines()
    if "## Settings taken" not in lines:
        raise AnofitError(f"{source}: no table 'Settings taken'")
    start = lines.index("## Settings taken")
    taken = {}
    for line in lines[start + 1:]:
        if line.startswith("## "):
            break
        if not line.startswith("| ") or line.startswith(("| Case ", "|---")):
            continue
        match = TAKEN_ROW.match(line)
        if not match:
            raise AnofitError(f"{source}: {line!r} is not a row of the table 'Settings taken'")
        name, _, label = match.groups()
        if label == "none accepted":
            raise AnofitError(f"{source}: the study accepted no setting for {name}")
        parts = [LABEL_PART.match(part) for part in label.split(", ")]
        if not parts or not all(parts) or parts[0].group(1) != "reltol" or parts[0].group(3):
            raise AnofitError(f"{source}: {label!r} is not a setting")
        try:
            taken[name] = Setting(float(parts[0].group(2)),
                                  tuple((part.group(1), float(part.group(2))) for part in parts[1:]))
        except ValueError:
            raise AnofitError(f"{source}: {label!r} is not a setting") from None
    if not taken:
        raise AnofitError(f"{source}: the table 'Settings taken' has no rows")
    return taken


def deck_setting(text, steps, source="deck"):
    """The largest steps that a deck sets itself, by name, from its 'let NAME = VALUEn' or '.param NAME=VALUEn'
    lines."""
    found = {}
    for name in steps:
        pattern = re.compile(rf"^(?:let {re.escape(name)} = |\.param {re.escape(name)}=)([0-9.]+)n$")
        values = [pattern.match(line.strip()).group(1) for line in text.splitlines() if pattern.match(line.strip())]
        if len(values) != 1:
            raise AnofitError(f"{source}: {len(values)} lines that set {name} in ns, where one is needed")
        found[name] = float(values[0])
    return found


def run(names, out, command, workers=None, reuse=False):
    study = Study(names, workers, reuse).run()
    taken = study.verdicts()
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(report(study, taken, command))
    print(f"{LABEL}: wrote {out}")
    for name, choice in taken.items():
        print(f"{LABEL}: {name}: {choice.label() if choice else 'no setting accepted'}")
    missing = [name for name, choice in taken.items() if choice is None]
    if missing:
        raise AnofitError(f"no candidate setting agrees with the reference for {', '.join(missing)}")
    return taken
