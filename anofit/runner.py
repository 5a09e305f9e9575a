# ngspice runner

import concurrent.futures
import math
import os
import re
import shutil
import subprocess
import time
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import AnofitError, kit

LIMITS = Path("signoff/comparator.limits.toml")
RUNS = Path("build/runs")
# wall and CPU seconds of a run, beside its log
SECONDS = "seconds.txt"
# Transient tolerance of every run, from the convergence study (reports/convergence.md)
RELTOL = 1e-4

NUMBER = re.compile(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?")
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(.*)$")

# ngspice lines that void a run
FAILURE = re.compile(
    r"^\s*(error|fatal)\b|\berror:|\bfatal error\b|singular matrix|timestep too small|warning from checkvalid",
    re.IGNORECASE,
)


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float


@dataclass
class Run:
    """One ngspice process: a deck with anofit's header, in a folder of its own."""

    name: str
    deck: str
    folder: Path
    figures: tuple = ()
    result: dict = field(default_factory=dict)
    seconds: float = 0.0
    cpu_seconds: float = 0.0


def load_toml(path):
    path = Path(path)
    try:
        return tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise AnofitError(f"{path}: no such file") from None
    except tomllib.TOMLDecodeError as error:
        raise AnofitError(f"{path}: not valid TOML ({error})") from None


def load_corners(path=LIMITS):
    data = load_toml(path)
    corners = {}
    for entry in data.get("corner", []):
        missing = [key for key in ("name", "process", "vdd", "temp") if key not in entry]
        if missing:
            raise AnofitError(f"{path}: a corner has no {missing[0]}")
        corners[entry["name"]] = Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]))
    if not corners:
        raise AnofitError(f"{path}: no [[corner]] tables")
    return corners


def corner(name, path=LIMITS):
    corners = load_corners(path)
    if name not in corners:
        raise AnofitError(f"{path}: no corner {name}")
    return corners[name]


def row_points(name, path=LIMITS):
    """The common modes at which a row of the specification is judged."""
    data = load_toml(path)
    for row in data.get("spec", []):
        if row.get("name") == name:
            points = row.get("at", {}).get("vcm")
            if not points or not all(isinstance(value, (int, float)) for value in points):
                raise AnofitError(f"{path}: row {name} lists no vcm points")
            return [float(value) for value in points]
    raise AnofitError(f"{path}: no row {name}")


def _is_model_line(line):
    words = line.split()
    return bool(words) and words[0].lower() in (".lib", ".include", ".inc")


def prepare(deck_text, netlist, corner, params, seed, mismatch=False, source="deck", models=None):
    """The deck with its own .lib and .include lines replaced by anofit's header.

    models is a deck from anofit.models.deck(corner.process) to include in place of the kit's library.
    """
    lines = deck_text.splitlines()
    if not lines or not lines[0].startswith("*"):
        raise AnofitError(f"{source}: the first line is not a title line")
    if not any(line.strip().lower() == ".end" for line in lines):
        raise AnofitError(f"{source}: no .end line")
    body = [line for line in lines[1:] if not _is_model_line(line) and line.strip().lower() != ".end"]

    # Set the seed in every run, because without it each reset draws a new mismatch sample
    header = [
        lines[0],
        f"* anofit header: {corner.name}, section {corner.process}, {corner.vdd} V, {corner.temp} C, seed {seed}",
        f".include {Path(models).resolve()}" if models else f".lib {kit.library()} {corner.process}",
        f".include {Path(netlist).resolve()}",
        f".temp {corner.temp}",
        f".options seed={seed} reltol={RELTOL:g}",
    ]
    settings = {"vdd": corner.vdd, **params}
    if mismatch:
        settings["MC_MM_SWITCH"] = 1
    footer = [".param " + " ".join(f"{key}={value}" for key, value in settings.items()), ".end", ""]
    return "\n".join(header + body + footer)


RELTOL_LINE = re.compile(r"^option reltol=(\S+)$")


def with_reltol(text, reltol, source="deck"):
    """The deck with its control block's own 'option reltol=' line set to reltol, or with one put after 'set
    num_threads=1' when it has none."""
    lines = text.splitlines()
    own = [index for index, line in enumerate(lines) if RELTOL_LINE.match(line.strip())]
    starts = [index for index, line in enumerate(lines) if line.strip() == "set num_threads=1"]
    if len(own) > 1:
        raise AnofitError(f"{source}: {len(own)} lines that set reltol in the control block, where one is needed")
    if own:
        lines[own[0]] = f"option reltol={reltol:g}"
    elif len(starts) == 1:
        lines.insert(starts[0] + 1, f"option reltol={reltol:g}")
    else:
        raise AnofitError(f"{source}: {len(starts)} lines 'set num_threads=1' where one starts the control block")
    return "\n".join(lines) + "\n"


def parse_figures(text, names, source="log"):
    """Read 'name = number' lines for the names asked; a missing or garbled one stops with an error."""
    for line in text.splitlines():
        if FAILURE.search(line):
            raise AnofitError(f"{source}: ngspice reported: {line.strip()}")
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        words = value.split()
        if not words or not NUMBER.fullmatch(words[0]):
            raise AnofitError(f"{source}: {name} = {value.strip()!r} is not a number")
        number = float(words[0])
        if not math.isfinite(number):
            raise AnofitError(f"{source}: {name} is {number}")
        if name in found:
            raise AnofitError(f"{source}: {name} is printed more than once")
        found[name] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise AnofitError(f"{source}: no line '{missing[0]} = number'")
    return found


def _simulate(folder, deck, environment):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text(deck)
    start = time.monotonic()
    with open(folder / "run.log", "w") as log:
        process = subprocess.Popen(
            ["ngspice", "-b", "run.sp"],
            cwd=folder,
            stdin=subprocess.DEVNULL,
            stdout=log,
            stderr=subprocess.STDOUT,
            env=environment,
        )
        # Wait through wait4 for the run's own CPU time, which the pool's other runs do not blur
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    seconds, cpu_seconds = time.monotonic() - start, usage.ru_utime + usage.ru_stime
    (folder / SECONDS).write_text(f"{seconds:.3f} {cpu_seconds:.3f}\n")
    return process.returncode, seconds, cpu_seconds


def commit():
    """The checkout's commit for a report, marked when files that git tracks differ from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True, check=True,
                              stdin=subprocess.DEVNULL).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True,
                                 text=True, check=True, stdin=subprocess.DEVNULL).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        raise AnofitError("git cannot name the commit of this checkout, which the report must give") from None
    return f"{head} with uncommitted changes" if changed else head


def default_workers():
    """Runs at a time: ANOFIT_WORKERS when it is set, else the cores that this process may use."""
    value = os.environ.get("ANOFIT_WORKERS")
    if value is None:
        return len(os.sched_getaffinity(0))
    if not value.isdigit() or int(value) < 1:
        raise AnofitError(f"ANOFIT_WORKERS={value!r} is not a whole number of at least 1")
    return int(value)


def run_all(runs, label="runs", workers=None):
    """Run every deck, one worker a core and one thread a run, and read its figures."""
    if shutil.which("ngspice") is None:
        raise AnofitError("ngspice is not on PATH")
    workers = workers or default_workers()
    environment = kit.ngspice_environment(OMP_NUM_THREADS="1")
    for run in runs:
        if run.folder.exists():
            shutil.rmtree(run.folder)
    print(f"{label}: {len(runs)} ngspice runs, {workers} workers", flush=True)
    start = time.monotonic()
    failures = []
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {pool.submit(_simulate, run.folder, run.deck, environment): run for run in runs}
        for done, future in enumerate(concurrent.futures.as_completed(futures), 1):
            run = futures[future]
            code, run.seconds, run.cpu_seconds = future.result()
            log_path = run.folder / "run.log"
            try:
                if code:
                    raise AnofitError(f"{log_path}: ngspice exited {code}")
                run.result = parse_figures(log_path.read_text(errors="replace"), run.figures, str(log_path))
                status = " ".join(f"{name}={value:.6g}" for name, value in run.result.items())
            except AnofitError as error:
                failures.append(str(error))
                status = "failed"
            print(f"{label}: {done}/{len(runs)} {run.name} {status} ({run.seconds:.1f} s, {run.cpu_seconds:.1f} CPU-s)",
                  flush=True)
    print(f"{label}: done in {time.monotonic() - start:.1f} s", flush=True)
    if failures:
        raise AnofitError(f"{len(failures)} of {len(runs)} runs failed; first: {failures[0]}")
    return runs
