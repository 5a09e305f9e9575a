# Model load times

import shutil
import statistics
import subprocess
import time

from . import AnofitError, kit, models, runner

FOLDER = runner.RUNS / "bench"
FIGURES = ("id_n", "id_p")

# One device of each kind, biased in saturation, so that the run is almost all model loading
DECK = """* Model load time
{models}
.temp 27

vdn dn 0 1.5
vgn gn 0 1.2
vdp dp 0 1.8
vgp gp 0 2.1
vdd vdd 0 3.3
xn dn gn 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=9 l=1
xp dp gp vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=9 l=2

.control
set num_threads=1
op
let id_n = -i(vdn)
let id_p = i(vdp)
echo "id_n = $&id_n"
echo "id_p = $&id_p"
.endc
.end
"""


def _run(folder):
    environment = kit.ngspice_environment(OMP_NUM_THREADS="1")
    start = time.monotonic()
    with open(folder / "run.log", "w") as log:
        completed = subprocess.run(
            ["ngspice", "-b", "run.sp"], cwd=folder, stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT,
            env=environment,
        )
    seconds = time.monotonic() - start
    log_path = folder / "run.log"
    if completed.returncode:
        raise AnofitError(f"{log_path}: ngspice exited {completed.returncode}")
    return seconds, runner.parse_figures(log_path.read_text(errors="replace"), FIGURES, str(log_path))


def load_times(section, runs):
    """Time ngspice on the same two-device deck with the full library and with the cut-down deck, one after the other."""
    if runs < 1:
        raise AnofitError(f"--bench needs at least 1 run, not {runs}")
    if shutil.which("ngspice") is None:
        raise AnofitError("ngspice is not on PATH")

    # Find or write the cut-down deck first, so that its one-off cost is shown apart
    start = time.monotonic()
    deck = models.deck(section)
    print(f"bench: cut-down deck {deck} ({time.monotonic() - start:.2f} s to find or write)", flush=True)

    lines = {
        "full library": f".lib {kit.library()} {section}",
        "cut-down deck": f".include {deck}",
    }
    folders = {}
    for name, line in lines.items():
        folder = FOLDER / name.replace(" ", "_")
        if folder.exists():
            shutil.rmtree(folder)
        folder.mkdir(parents=True)
        (folder / "run.sp").write_text(DECK.format(models=line))
        folders[name] = folder

    # Alternate the two, so that a change in machine load falls on both
    times = {name: [] for name in lines}
    figures = {}
    for number in range(1, runs + 1):
        for name, folder in folders.items():
            seconds, figures[name] = _run(folder)
            times[name].append(seconds)
            print(f"bench: {name} run {number}/{runs} {seconds:.3f} s", flush=True)

    for name, values in times.items():
        print(
            f"bench: {name}: median {statistics.median(values):.3f} s, min {min(values):.3f} s, "
            f"max {max(values):.3f} s over {runs} runs, section {section}, 1 thread"
        )
    full, cut = (statistics.median(times[name]) for name in lines)
    print(f"bench: ratio of medians (full / cut-down) {full / cut:.1f}")
    for figure in FIGURES:
        values = [figures[name][figure] for name in lines]
        print(f"bench: {figure} full {values[0]:.6e} A, cut-down {values[1]:.6e} A, "
              f"difference {abs(values[1] / values[0] - 1) * 100:.2g} %")
