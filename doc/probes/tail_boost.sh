#!/usr/bin/env bash
# The memory probe on an extracted netlist with one device added across a pair's tail during the hold: a PMOS from
# vdd to tp with its gate on holdb, or an NMOS from tn to vss with its gate on hold, of the given length and 0.42 um
# wide. Prints the trip point after 0 V and after AMP.
# usage: doc/probes/tail_boost.sh NETLIST p|n LENGTH SECTION TEMP VCM AMP
set -euo pipefail
netlist=$(realpath "$1") side=$2 length=$3 section=$4 temp=$5 vcm=$6 amp=$7
cd "$(dirname "$0")/../.."
out=build/runs/probes/boost_${side}_${length}
mkdir -p "$out"

# First node of each net in the netlist
node() { grep -o "\b$1\(__[A-Za-z0-9_]*\)\?\b" "$netlist" | head -1 || true; }
case $side in
    p) device="Xboost $(node tp) $(node holdb) $(node vdd) $(node vdd) sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=$length" ;;
    n) device="Xboost $(node tn) $(node hold) $(node vss) $(node vss) sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=$length" ;;
    *) echo "tail_boost.sh: side p or n, not $side" >&2; exit 2 ;;
esac
sed "s#^\.ends comparator#$device\n.ends comparator#" "$netlist" > "$out/comparator.spice"
grep -q '^Xboost ' "$out/comparator.spice" || { echo "tail_boost.sh: no .ends line in $netlist" >&2; exit 1; }
for input in 0 "$amp"; do
    bash doc/probes/memory.sh "$out/comparator.spice" "$section" "$temp" "$vcm" "$input" | grep '^MEM'
done
