#!/usr/bin/env bash
# The dynamic bench with its input step moved inside the input window: each cycle's input changes STEP ns after the
# reset starts (negative: in the evaluation before it, after the decision) and settles 1 ns later. Runs ngspice on
# NETLIST with the corner's device section and temperature at VDD; the netlist's wiring stays as extracted.
# usage: doc/probes/window.sh NETLIST CORNER VCM VDD STEP   (CORNER: tt ss_hot ff_cold sf_cold fs_cold)
set -euo pipefail
netlist=$(realpath "$1") corner=$2 vcm=$3 vdd=$4 step=$5
cd "$(dirname "$0")/../.."
case $corner in
    tt) section=tt temp=27 ;; ss_hot) section=ss temp=125 ;; ff_cold) section=ff temp=-40 ;;
    sf_cold) section=sf temp=-40 ;; fs_cold) section=fs temp=-40 ;;
    *) echo "window.sh: no corner $corner" >&2; exit 2 ;;
esac
out=build/runs/probes/window_${corner}_${vcm}_${vdd}_${step}
mkdir -p "$out"
cp "$netlist" "$out/comparator.spice"
PDK_ROOT=$(.venv/bin/anofit kit)
SPICE_USERINIT_DIR=$(.venv/bin/anofit spinit)
export PDK_ROOT SPICE_USERINIT_DIR

# Move the step, and check that both edits landed
settled=$(python3 -c "print($step + 1)")
sed -e "s#^\.lib \(.*\) tt#.lib \1 $section\n.temp $temp#" -e "s#^\.include ../comparator.spice#.include comparator.spice#" \
    -e "s#^\.param vcm=1.6#.param vcm=$vcm#" -e "s#^\.param vdd=3.3#.param vdd=$vdd#" \
    -e "s#^  let wave\[index\] = (k - 1) \* 100n + 5n#  let wave[index] = (k - 1) * 100n + 1e-9 * (${step})#" \
    -e "s#^  let wave\[index + 2\] = (k - 1) \* 100n + 6n#  let wave[index + 2] = (k - 1) * 100n + 1e-9 * (${settled})#" \
    designs/comparator/benches/dynamic.sp > "$out/dynamic.sp"
if [ "$(grep -c "1e-9 \* (${step})\|1e-9 \* (${settled})" "$out/dynamic.sp")" != 2 ]; then
    echo "window.sh: the step edits did not apply" >&2; exit 1
fi
# Time the hold in the reset that starts at 1000 ns: hold falls through 1.6 V, by the first node of the net
node=$(grep -o "\bhold\(__[A-Za-z0-9_]*\)\?\b" "$out/comparator.spice" | head -1)
timing="meas tran hold_at when v(xdut.${node})=1.6 fall=1 from=1000n\nlet hold_end_ns = 1e9 * (hold_at - 1000n)\necho \"hold_end_ns = \$\&hold_end_ns\""
sed -i "s#^\.endc#$timing\n.endc#" "$out/dynamic.sp"
cd "$out"
ngspice -b dynamic.sp > dynamic.log 2>&1
echo "$corner $vcm V $vdd V step $step ns: $(grep -E '^(offset_mv|t_dec_ns|failed_after_large|failed_recovery|energy_pj|hold_end_ns) =' dynamic.log | tr '\n' ' ')"
