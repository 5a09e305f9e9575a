Second review of the plan
=========================

These cases came from a second reading of the plan and the specification. Each one that held for the plan is
kept below with the rule that answers it and where that rule lives. The simulations named here ran on the
extracted netlist of the layout (``signoff extract signoff/comparator.toml comparator``) with the kit's combined
model library, one run per corner and common mode, through ``doc/probes/run.sh``.

Decision time must time the expected output
-------------------------------------------

The plan times ``t_dec_ns`` to the first rise of either output. A wrong decision, or both outputs passing vdd/2
while the latch nodes fall together, would then read as a fast and valid decision. The dynamic bench must time
the rise of the output that the input asks for and print 50 ns when the other output crosses vdd/2 during the
evaluation phase.

A slow ramp of the differential input from -4 mV to +4 mV in 0.4 mV steps (``doc/probes/ramp.sp`` at tt and 1.6
V, ss_hot and sf_cold at 0.8 V, fs_cold at 2.4 V) found no cycle in which both outputs rose above 0 V during
evaluation. The decisions flipped once, between +0.2 and +0.6 mV at tt and at sf_cold, between -0.2 and +0.2 mV
at fs_cold, and between +1.8 and +2.2 mV at ss_hot. The ss_hot figure is a systematic offset that the offset
rows, whose samples run at tt, do not see.

The dynamic bench (``designs/comparator/benches/dynamic.sp``) now times the output that each cycle's input asks
for, and counts a cycle as 50 ns when that output does not rise before the clock falls, when the other output
passes vdd/2, or when either output was not low at the clock edge. ``tests/test_benches.py`` runs the bench on a
behavioural stand-in that decides the wrong way, raises both outputs or never decides, and each reads 50 ns.

A small input after a large one
-------------------------------

A SAR conversion can follow a full-scale comparison with one of 1 mV of the other sign. No bench of the plan
does this, and a slow preamplifier would carry the large input into the next decision.

The shortest run (``doc/probes/large_small.sp``: +1 V, trip point -1 mV, -1 V, trip point +1 mV, twice) first
failed at sf_cold and 0.8 V and at tt and 1.6 V. Probes of the preamplifier outputs showed why. When the latch
recharges its nodes at the start of reset, the side that decided last rises later and kicks ap and an apart by
30 to 45 mV. The equalizing switch across ap and an opened about 1 ns into reset, before that kick had decayed,
and the preamplifier then needed most of the reset phase to remove it. The switch across ap and an now takes its
gate from an inverter with a weak pull-up (groups delay_n and delay_p), so it opens only about 3 ns into reset,
after the latch has recharged, while the tails turn on at once. With that change the same run decided all eight
cycles correctly at tt (1.6 V), sf_cold (0.8 V) and fs_cold (2.4 V), with the trip points of the ramp above. At
ss_hot and 0.8 V it still fails: after -1 V, an input 1 mV above the trip point decided for outn in both
repeats, while the cycles after +1 V decided correctly. There the PMOS pair alone drives the outputs through the
folding mirrors, and the common mode of ap and an is still about 0.3 V from its operating point at the end of
reset, so the preamplifier has not recovered. This case stays open as a listed miss for the sizing steps. The
dynamic bench must include such cycles in both polarities and count a wrong decision as 50 ns. The dynamic bench
now counts a wrong decision as 50 ns, but its cycles after a large input are not built yet. With the cycles it has,
the decision_time row is met at every corner and common mode, so signoff requires its pending row to be removed,
and this case stays open outside signoff/pending until the bench holds those cycles. The circuit has changed since
these probes (tail limiters behind switches), and they have not been run again on it.

Latch noise in the noise figure
-------------------------------

The plan's trnoise sources carry only what ``.noise`` sees with the latch in reset, so the latch's own noise
divided by the preamplifier gain is printed but not judged. The noise figure must add the latch's input-referred
noise at each corner and common mode as a root sum of squares, and the refinement must score the same sum. The
noise bench is not built yet, and the rule stands in the reason of ``comparator:spec:noise``.

Trials that are all random draws
--------------------------------

Optuna's TPE sampler draws at random until ten trials have finished, so a study of two batches of eight asks
every trial at random, while the record would name TPE as the method. CI must reproduce the signed-off sizes
from a committed trial record of a full study by rerunning its last batch with the fixed seed. The refinement is
not built yet, and the rule stands in the reason of the pending row ``anofit:refine``.
