#!/usr/bin/env bash
# doc/probes/memory.sh at every corner's device section and temperature, at 0.8, 1.6 and 2.4 V, after 0, -1, -0.25,
# +0.25 and +1 V, WORKERS runs side by side; prints each trip point after 0 V and the others' shift from it, in mV
# usage: doc/probes/memory_table.sh NETLIST WORKERS
set -euo pipefail
netlist=$(realpath "$1") workers=$2
cd "$(dirname "$0")/../.."
corners="tt:tt:27 ss_hot:ss:125 ff_cold:ff:-40 sf_cold:sf:-40 fs_cold:fs:-40"
amps="0 -1 -0.25 0.25 1"

# Run every point, one ngspice a worker
for entry in $corners; do
    IFS=: read -r _ section temp <<< "$entry"
    for vcm in 0.8 1.6 2.4; do
        for amp in $amps; do echo "$section $temp $vcm $amp"; done
    done
done | xargs -P "$workers" -L 1 bash -c 'bash doc/probes/memory.sh "$0" "$1" "$2" "$3" "$4" | grep "^MEM" | sed "s/^/$1 $2 $3 /"' "$netlist" > build/runs/probes/memory_table.txt

# One line a corner and common mode
echo "corner vcm after_0V shift_-1V shift_-0.25V shift_+0.25V shift_+1V"
for entry in $corners; do
    IFS=: read -r name section temp <<< "$entry"
    for vcm in 0.8 1.6 2.4; do
        awk -v s="$section" -v t="$temp" -v v="$vcm" -v n="$name" '
            $1 == s && $2 == t && $3 == v { trip[$5] = $6 }
            END {
                if (!("0" in trip)) { print n, v, "missing"; exit 1 }
                line = n " " v " " sprintf("%+.3f", trip["0"])
                split("-1 -0.25 0.25 1", order, " ")
                for (i = 1; i <= 4; i++) {
                    if (!(order[i] in trip)) { print n, v, "missing", order[i]; exit 1 }
                    line = line " " sprintf("%+.3f", trip[order[i]] - trip["0"])
                }
                print line
            }' build/runs/probes/memory_table.txt
    done
done
