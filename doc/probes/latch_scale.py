# Probe of the latch-noise check: its cycles with the density at the latch's gates scaled
#
# Runs the check's static case, search and probe, then the check's cycles (anofit.checks.noise_latch) with the
# gates' noise current times SCALE, at the trip point and at +-1 and +-2 SIGMA_MV from it, 80 cycles each, and
# prints the counts and the probit's sigma. A sigma that follows SCALE shows that the check measures the noise
# that it puts on the gates. Schematic netlist, tt, 1.6 V.
# usage: .venv/bin/python doc/probes/latch_scale.py SCALE SIGMA_MV [SEED]   (from the repository root)

import sys

from anofit import checks, noise, runner, sizes

NETLIST = "build/designs/comparator/comparator.spice"
LEVELS = (-2.0, -1.0, 0.0, 1.0, 2.0)


def main(scale, unit_mv, seed):
    latch = sizes.load("designs/comparator/sizes.toml")["latch_in"]
    probe = checks.PROBE_LINES.format(device=latch.device, w=f"{latch.w:.2f}", l=f"{latch.l:.2f}")
    tail = checks.PROBE_TAIL.format(frequency=checks.LATCH_FREQUENCY_HZ)
    corner, _, cycles, head = checks._head(NETLIST, seed, "latch_scale", tail, probe)
    current = scale * checks.latch_gate_current(head.result["latch_density_nv"] * 1e-9)
    trip = head.result["noise_trip_mv"]
    folder = runner.RUNS / "latch_scale"
    text = open(NETLIST).read()
    runs = []
    for index, x in enumerate(LEVELS):
        points = {side: checks.latch_noise_pwl(current, checks.LATCH_CYCLES, [seed, index, number])
                  for number, side in enumerate("pn")}
        edited = folder / f"netlist{index}.spice"
        edited.write_text(checks.latch_netlist(text, points, NETLIST))
        runs.append(checks._cycle_run(f"level{index}", folder, cycles, edited, corner, seed,
                                      {"cycles": checks.LATCH_CYCLES, "level": f"{trip + x * unit_mv:.6f}m"}))
    runner.run_all(runs, "latch_scale")
    levels, ones, decided, _ = checks.cycle_counts(runs)
    for level, one, total in zip(levels, ones, decided):
        print(f"latch_scale: input {level:+.4f} mV: {one} ones of {total}")
    fit = noise.probit_fit(levels, ones, decided)
    print(f"latch_scale: density times {scale:g}: " + ("no fit" if fit is None else
                                                       f"sigma {fit[1]:.4f} +- {fit[2]:.4f} mV, centre {fit[0]:+.4f} mV"))


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        sys.exit(__doc__ if __doc__ else "usage: latch_scale.py SCALE SIGMA_MV [SEED]")
    main(float(sys.argv[1]), float(sys.argv[2]), int(sys.argv[3]) if len(sys.argv) == 4 else 7)
