# Run times of single benches, for the CI budget
#
# Runs each deck given, at tt and the common mode given, on one netlist, first one at a time and then COPIES side by
# side, and prints each run's seconds. Decks are read as they are committed; the noise-cost deck stood in for the
# noise bench before it was built (doc/probes/noise_cycles.sp).
# usage: .venv/bin/python doc/probes/cost.py NETLIST VCM COPIES DECK [DECK ...]   (from the repository root)

import sys
from pathlib import Path

from anofit import runner

FIGURES = {"offset.sp": ("offset_mv",), "dynamic.sp": ("offset_mv", "t_dec_ns"), "noise_cycles.sp": ("ones",)}


def main(argv):
    if len(argv) < 5:
        raise SystemExit("usage: cost.py NETLIST VCM COPIES DECK [DECK ...]")
    netlist, vcm, copies = Path(argv[1]), float(argv[2]), int(argv[3])
    tt = runner.load_corners()["tt"]
    for deck in map(Path, argv[4:]):
        if deck.name not in FIGURES:
            raise SystemExit(f"cost.py: no figures known for {deck.name}")
        text = runner.prepare(deck.read_text(), netlist, tt, {"vcm": vcm}, 1)
        for count in (1, copies):
            runs = [
                runner.Run(f"{deck.stem}_{count}_{index}", text, runner.RUNS / "probes" / "cost" / f"{deck.stem}_{count}_{index}",
                           FIGURES[deck.name])
                for index in range(count)
            ]
            done = runner.run_all(runs, "cost", workers=count)
            seconds = sorted(run.seconds for run in done)
            print(f"cost: {deck} on {netlist} at tt {vcm} V, {count} side by side: "
                  f"{', '.join(f'{s:.1f}' for s in seconds)} s; {done[0].result}", flush=True)


if __name__ == "__main__":
    main(sys.argv)
