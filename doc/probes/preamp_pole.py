#!/usr/bin/env python3
# The preamplifier in reset, by .ac about its operating point with clk held low and the hold cleared: the
# differential gain from the input to ap - an at 1 kHz and the frequency where it has fallen by 3 dB, on NETLIST at
# each CORNER:VCM. Run from the repository root:
#   .venv/bin/python doc/probes/preamp_pole.py build/reduced/comparator.spice ss_hot:0.8 tt:0.8
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from anofit import runner  # noqa: E402

DECK = """* preamplifier pole in reset
vdd vdd 0 {vdd}
vss vss 0 0
vddck vddck 0 {vdd}
vckin ckin 0 dc {vdd}
vinp inp 0 dc {vcm} ac 0.5
vinn inn 0 dc {vcm} ac -0.5
xdut inp inn clk outp outn vdd vss comparator
xckn clk ckin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
xckp clk ckin vddck vddck sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
.control
set num_threads=1
ac dec 50 1k 1g
let g = mag(v(xdut.ap) - v(xdut.an))
meas ac gain find g at=1k
let g3 = gain / sqrt(2)
meas ac pole_hz when g = g3 fall=1
echo "preamp_gain = $&gain"
echo "preamp_pole_hz = $&pole_hz"
.endc
.end
"""


def main(netlist, points):
    runs = []
    for point in points:
        name, vcm = point.split(":")
        text = runner.prepare(DECK, netlist, runner.corner(name), {"vcm": float(vcm)}, 1, source="preamp_pole")
        runs.append(runner.Run(point, text, runner.RUNS / "probes" / f"preamp_pole_{name}_{vcm}",
                               ("preamp_gain", "preamp_pole_hz")))
    runner.run_all(runs, "preamp_pole")
    for run in runs:
        print(f"preamp_pole: {run.name}: gain {run.result['preamp_gain']:.3f}, pole "
              f"{run.result['preamp_pole_hz'] / 1e6:.2f} MHz, time constant "
              f"{1e9 / (2 * 3.141592653589793 * run.result['preamp_pole_hz']):.1f} ns")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2:])
