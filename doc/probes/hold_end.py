#!/usr/bin/env python3
# When the hold ends: the time from clk falling through vdd/2 to hold falling through 1.6 V, in the reset after one
# evaluation of +1 mV, on NETLIST at each CORNER:VDD:VCM (the corner's section and temperature, VDD in place of its
# supply). Run from the repository root:
#   .venv/bin/python doc/probes/hold_end.py build/reduced/comparator.spice ss_hot:3.3:0.8 ff_cold:3.6:0.8
import sys
from dataclasses import replace
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from anofit import runner  # noqa: E402

DECK = """* hold end
vdd vdd 0 {vdd}
vss vss 0 0
vddck vddck 0 {vdd}
vckin ckin 0 pulse({vdd} 0 5n 0.2n 0.2n 49.8n 100n)
vinp inp 0 dc {vcm + 0.0005}
vinn inn 0 dc {vcm - 0.0005}
xdut inp inn clk outp outn vdd vss comparator
xckn clk ckin vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
xckp clk ckin vddck vddck sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5
.control
set num_threads=1
option reltol=1e-5
tran 0.1n 106n 0 1n
meas tran ckfall when v(clk)=1.65 fall=1 from=50n
meas tran hold_at when v(xdut.hold)=1.6 fall=1 from=56n
let hold_end_ns = 1e9 * (hold_at - ckfall)
echo "hold_end_ns = $&hold_end_ns"
.endc
.end
"""


def main(netlist, points):
    runs = []
    for point in points:
        name, vdd, vcm = point.split(":")
        corner = replace(runner.corner(name), vdd=float(vdd))
        text = runner.prepare(DECK, netlist, corner, {"vcm": float(vcm)}, 1, source="hold_end")
        runs.append(runner.Run(point, text, runner.RUNS / "probes" / f"hold_end_{name}_{vdd}_{vcm}", ("hold_end_ns",)))
    runner.run_all(runs, "hold_end")
    for run in runs:
        print(f"hold_end: {run.name}: {run.result['hold_end_ns']:.2f} ns")


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2:])
