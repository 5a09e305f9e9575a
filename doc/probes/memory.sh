#!/usr/bin/env bash
# Trip point of the cycle after a large input, and node voltages just before the input changes (c_) and at the end of
# that cycle's reset (e_), with 0 V in that cycle
# usage: doc/probes/memory.sh NETLIST SECTION TEMP VCM AMP [SWITCH]   (AMP in volts, signed; SWITCH in ns, when the
# input leaves the large value, default 205, 5 ns into the reset)
set -euo pipefail
netlist=$(realpath "$1") section=$2 temp=$3 vcm=$4 amp=$5 switch=${6:-205}
cd "$(dirname "$0")"
name=memory_$(basename "$(dirname "$netlist")")_${section}_${temp}_${vcm}_${amp}_${switch}
mkdir -p ../../build/runs/probes

# Take the kit root that anofit finds, so the decks' .lib lines expand to it, and the kit's spinit
PDK_ROOT=$(../../.venv/bin/anofit kit)
SPICE_USERINIT_DIR=$(cd ../.. && .venv/bin/anofit spinit)
export PDK_ROOT SPICE_USERINIT_DIR

# Probe each net just before the input changes and at the end of the reset, by its first node in the netlist
probes=""
for net in ap an fp fn tp tn tp_limiter tn_limiter eqd enb hold holdb lp ln xp xn tl; do
    node=$(grep -o "\b${net}\(__[A-Za-z0-9_]*\)\?\b" "$netlist" | head -1 || true)
    [ -n "$node" ] && probes+="meas tran c_${net} find v(x1.${node}) at=$((switch - 1)).9n\\nmeas tran e_${net} find v(x1.${node}) at=249.5n\\n"
done
sed -e "s/SECTION/$section/; s/TEMP/$temp/; s/VCM/$vcm/g; s/AMP/$amp/g; s/SWITCH1/$((switch + 1))n/; s/SWITCH/${switch}n/; s#NETLIST#$netlist#; s#PROBES#$probes#" \
    memory.sp > "../../build/runs/probes/$name.sp"
cd ../../build/runs/probes
ngspice -b "$name.sp" > "$name.log" 2>&1
grep '^MEM\|^[ce]_' "$name.log"
