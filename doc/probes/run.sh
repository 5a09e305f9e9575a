#!/usr/bin/env bash
# Probe runs on the extracted netlist
# usage: doc/probes/run.sh DECK SECTION TEMP VCM [LOW HIGH]   (LOW and HIGH in volts, large_small.sp only)
set -euo pipefail
cd "$(dirname "$0")"
deck=$1 section=$2 temp=$3 vcm=$4 low=${5:-0} high=${6:-0}
name=${deck%.sp}_${section}_${temp}_${vcm}
mkdir -p ../../build/runs/probes

# Take the kit root that anofit finds, so the decks' .lib lines expand to it, and the kit's spinit
PDK_ROOT=$(../../.venv/bin/anofit kit)
SPICE_USERINIT_DIR=$(cd ../.. && .venv/bin/anofit spinit)
export PDK_ROOT SPICE_USERINIT_DIR
sed -e "s/SECTION/$section/; s/TEMP/$temp/; s/VCM/$vcm/; s/LOW/$low/g; s/HIGH/$high/g" \
    -e "s#../../build/extracted#$(cd ../.. && pwd)/build/extracted#" "$deck" > "../../build/runs/probes/$name.sp"
cd ../../build/runs/probes
ngspice -b "$name.sp" > "$name.log" 2>&1
grep '^CYC' "$name.log"
