# Search variants of the offset bench
#
# Runs the committed offset bench and variants of its binary search on one netlist at every corner of the
# specification and at the offset rows' common modes without mismatch, and at tt with the mismatch seeds given,
# and prints each trip point, its difference from the committed bench's and each run's time. A variant STEPS:STOP
# runs STEPS search steps, each a transient that ends at STOP ns; STEPS:STOP:DELAY also moves the clock's first
# rising edge to DELAY ns. The clock rises at DELAY and DELAY + 100 ns and falls 50 ns after each rise, so with a
# delay of 50 ns a STOP of 60 reads the first decision 10 ns after its edge and 200 the second at the end of its
# evaluation phase, and with a delay of 5 ns a STOP of 155 reads the second at the end of its evaluation phase.
# A variant's transients take a largest time step and print step of 100 ps in place of the bench's search_step, or
# STEP ps with STEPS:STOP:DELAY:STEP.
# usage: .venv/bin/python doc/probes/search.py NETLIST STEPS:STOP[:DELAY[:STEP]][,...] [SEED ...]
#        (from the repository root)

import re
import sys
from pathlib import Path

from anofit import runner

OFFSET = Path("designs/comparator/benches/offset.sp")
SEARCH = re.compile(r"while step < (\d+)\n(.*?)  tran 0\.1n (\d+)n 0 \$&search_step\n", re.S)
COMMON_MODES = (0.8, 1.6, 2.4)


CLOCK = re.compile(r"^(vckin ckin 0 pulse\(\{vdd\} 0 )(\d+)n( 0\.2n 0\.2n 49\.8n 100n\))$", re.M)


def variant(text, steps, stop_ns, delay_ns=None, step_ps=100):
    """The bench with its search cut to steps, each step's transient ended at stop_ns with a largest step of
    step_ps, and the clock delayed by delay_ns."""
    if delay_ns is not None:
        text, count = CLOCK.subn(lambda match: f"{match.group(1)}{delay_ns}n{match.group(3)}", text)
        if count != 1:
            raise SystemExit(f"search.py: {OFFSET} has no clock line of a 100 ns pulse")
    match = SEARCH.search(text)
    if not match:
        raise SystemExit(f"search.py: {OFFSET} has no search loop whose transients take search_step")
    body = match.group(2)
    step = f"{step_ps / 1000:g}n"
    loop = f"while step < {steps}\n{body}  tran {step} {stop_ns}n 0 {step}\n"
    return text[:match.start()] + loop + text[match.end():]


def main(argv):
    if len(argv) < 3:
        raise SystemExit("usage: search.py NETLIST STEPS:STOP[:DELAY[:STEP]][,...] [SEED ...]")
    netlist = Path(argv[1])
    bench = OFFSET.read_text()
    decks = {"committed": bench}
    for word in argv[2].split(","):
        numbers = [int(part) for part in word.split(":")]
        name = f"{numbers[0]}_steps_to_{numbers[1]}ns" + (f"_edge_{numbers[2]}ns" if len(numbers) > 2 else "")
        name += f"_step_{numbers[3]}ps" if len(numbers) > 3 else ""
        decks[name] = variant(bench, *numbers)
    seeds = [int(word) for word in argv[3:]]
    corners = runner.load_corners()

    # every corner and common mode without mismatch, then mismatch samples at tt
    points = [(name, vcm, 1, False) for name in corners for vcm in COMMON_MODES]
    points += [("tt", vcm, seed, True) for seed in seeds for vcm in COMMON_MODES]
    runs = []
    for corner_name, vcm, seed, mismatch in points:
        for kind, text in decks.items():
            name = f"{corner_name}_{vcm}_{f'seed{seed}' if mismatch else 'nominal'}_{kind}"
            deck = runner.prepare(text, netlist, corners[corner_name], {"vcm": vcm}, seed, mismatch=mismatch)
            runs.append(runner.Run(name, deck, runner.RUNS / "probes" / "search" / name, ("offset_mv",)))
    results = {run.name: run for run in runner.run_all(runs, "search")}

    # one line a point: each variant's trip point, its difference from the committed bench's and its time
    print("point | " + " | ".join(decks))
    for corner_name, vcm, seed, mismatch in points:
        prefix = f"{corner_name}_{vcm}_{f'seed{seed}' if mismatch else 'nominal'}"
        base = results[f"{prefix}_committed"].result["offset_mv"]
        cells = []
        for kind in decks:
            run = results[f"{prefix}_{kind}"]
            cells.append(f"{run.result['offset_mv']:+.4f} ({run.result['offset_mv'] - base:+.4f}, {run.seconds:.0f} s)")
        print(f"{prefix} | " + " | ".join(cells))


if __name__ == "__main__":
    main(sys.argv)
