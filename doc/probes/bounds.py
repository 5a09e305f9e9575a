# Layouts at the size bounds through signoff
#
# Writes the netlist and draws the layout of every bound case (anofit.bounds.cases: each size of each group alone at
# either end, every group at once at either end, today's and the seed's sizes), then runs signoff's drc, lvs and pex
# on each in a folder of its own under build/probes/bounds, WORKERS at a time, and prints the verdicts, the drawn
# area and the extracted wiring. With no CASE given it writes them as a table to reports/layout-bounds.md.
# usage: .venv/bin/python doc/probes/bounds.py WORKERS [CASE ...]   (from the repository root)

import json
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from anofit import bounds, kit, sizes

OUT = Path("build/probes/bounds")
REPORT = Path("reports/layout-bounds.md")
SIGNOFF = Path("signoff/comparator.toml")


def config(case, folder):
    """signoff's configuration with its include and the comparator's cell, on this case's layout and netlist."""
    project = tomllib.loads(SIGNOFF.read_text())
    cell = dict(next(entry for entry in project["cell"] if entry["name"] == "comparator"))
    cell.update(layout=f"{folder}/comparator.gds", schematic=f"{folder}/comparator.spice")

    # Judge Magic's own extraction of the case, because the reduced netlist is that of the main layout
    cell.pop("extracted", None)
    lines = [f"# Bound case {case}, written by doc/probes/bounds.py from {SIGNOFF}",
             f'include = "{project["include"]}"', f'name = "bounds-{slug(case)}"', "", "[[cell]]"]
    lines += [f'{key} = "{value}"' for key, value in cell.items()]
    return "\n".join(lines) + "\n"


def slug(case):
    return re.sub(r"[^a-z0-9]+", "-", case.lower()).strip("-")


def run(case, groups):
    folder = OUT / slug(case)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sizes.toml").write_text(sizes.dump(groups, f"Bound case {case}, written by doc/probes/bounds.py"))
    (folder / "signoff.toml").write_text(config(case, folder))
    env = kit.environment()
    anofit = ".venv/bin/anofit"
    steps = [[anofit, "netlist", "comparator", "--sizes", str(folder / "sizes.toml"),
              "--out", str(folder / "comparator.spice")],
             [anofit, "layout", "comparator", "--sizes", str(folder / "sizes.toml"), "--out", str(folder)],
             ["signoff", "run", str(folder / "signoff.toml"), "--only", "drc,lvs,pex", "-v"]]
    log = []
    for step in steps:
        result = subprocess.run(step, capture_output=True, text=True, env=env, stdin=subprocess.DEVNULL)
        log.append(result.stdout + result.stderr)
        if step[0] != "signoff" and result.returncode:
            break
    (folder / "probe.log").write_text("\n".join(log))
    text = log[-1]
    verdicts = {name: verdict for verdict, name in re.findall(r"^(PASS|FAIL)\s+(drc|lvs|pex)\b", text, re.M)}
    report = Path("build/signoff") / f"bounds-{slug(case)}" / "report.json"
    figures = json.loads(report.read_text()).get("figures", {}) if report.exists() else {}
    return case, verdicts, figures.get("comparator.area_um2"), figures.get("comparator.wiring_fF")


def write_report(rows, passed):
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "anofit", "designs"], capture_output=True,
                           text=True).stdout.strip()
    lines = ["# Layouts at the size bounds", "",
             "Written by `.venv/bin/python doc/probes/bounds.py WORKERS` on commit "
             f"{commit}{' with uncommitted changes to anofit or designs' if dirty else ''}. Each case draws the "
             "layout of one size set with `anofit layout comparator --sizes` and runs `signoff run --only drc,lvs,pex` "
             "on it. The area is signoff's comparator.area_um2 of the drawn cell and the wiring its "
             "comparator.wiring_fF of the extracted netlist.", "",
             f"{passed} of {len(rows)} cases pass drc, lvs and pex.", "",
             "| Case | drc | lvs | pex | Area, um^2 | Wiring, fF |", "|---|---|---|---|---|---|"]
    for case, verdicts, area, wiring in rows:
        figures = [f"{area:.0f}" if area else "none", f"{wiring:.1f}" if wiring else "none"]
        lines.append(f"| {case} | " + " | ".join(verdicts.get(n, "not run") for n in ("drc", "lvs", "pex")) +
                     " | " + " | ".join(figures) + " |")
    REPORT.write_text("\n".join(lines) + "\n")
    print(f"bounds: wrote {REPORT}")


def main(argv):
    if len(argv) < 2:
        raise SystemExit("usage: bounds.py WORKERS [CASE ...]")
    workers = int(argv[1])
    limits = bounds.load("designs/comparator/bounds.toml")
    cases = bounds.cases(limits, sizes.load("designs/comparator/sizes.toml"),
                         sizes.load("designs/comparator/seed.toml"))
    chosen = argv[2:] or list(cases)
    os.environ.setdefault("OMP_NUM_THREADS", "1")
    print(f"bounds: {len(chosen)} cases, {workers} at a time")
    rows = []
    with ThreadPoolExecutor(workers) as pool:
        for case, verdicts, area, wiring in pool.map(lambda case: run(case, cases[case]), chosen):
            line = " ".join(f"{name} {verdicts.get(name, 'NOT RUN')}" for name in ("drc", "lvs", "pex"))
            print(f"bounds: {case}: {line}, area {area} um2, wiring {wiring} fF", flush=True)
            rows.append((case, verdicts, area, wiring))
    failed = [case for case, verdicts, *_ in rows if any(verdicts.get(n) != "PASS" for n in ("drc", "lvs", "pex"))]
    if not argv[2:]:
        write_report(rows, len(rows) - len(failed))
    print(f"bounds: {len(rows) - len(failed)} of {len(rows)} cases pass drc, lvs and pex")
    for case in failed:
        print(f"bounds: failed {case} (log {OUT / slug(case) / 'probe.log'})")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
