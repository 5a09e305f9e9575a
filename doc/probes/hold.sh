#!/usr/bin/env bash
# Circuit variants against the memory after large inputs: each is the schematic netlist of commit 6af3189, the
# last one before the hold, with the edits below, run through today's dynamic bench at one corner, common mode and
# supply (default 3.3 V). Prints the bench's figures and, where the variant has one, when the equalizer gates cross
# the levels at which the switches open in the reset that starts at 1000 ns (eqd above 0.75 V, eqdb below 2.1 V).
# usage: doc/probes/hold.sh VARIANT CORNER VCM [VDD]   (CORNER: tt ss_hot ff_cold sf_cold fs_cold)
#   base      the netlist as it was
#   sources   folding diodes and diode loads get a source switch each side that opens with the tails
#   on        both tails always on
#   hold_inv  eqd pull-up 0.42 x 12 um, folding-node equalizer gate eqdb from an inverter of eqd (0.42 x 4 um
#             devices, long so that the slow eqd draws little current through them)
#   hold_2t   NMOS tail switch on en, eqd pull-up 0.42 x 18 um, folding-node equalizer gate eqdb pulled up while
#             en is low and pulled down once eqd rises (0.42 x 0.5 um devices)
#   starve    eqd pull-up from the PMOS tail limiter's node instead of vdd, eqdb as in hold_2t
#   pullup    eqd pull-up 0.42 x PULLUP_L um (default 12), eqdb as in hold_2t from 0.42 x 0.5 um devices and the NMOS
#             tail switch on en
#   ideal     eqd from en through an ideal delay of HOLD_NS ns (default 6) on its rise, eqdb its ideal complement,
#             the NMOS tail switch on en; ideal sources, for the hold's length only
set -euo pipefail
variant=$1 corner=$2 vcm=$3 vdd=${4:-3.3}
cd "$(dirname "$0")/../.."
case $corner in
    tt) section=tt temp=27 ;; ss_hot) section=ss temp=125 ;; ff_cold) section=ff temp=-40 ;;
    sf_cold) section=sf temp=-40 ;; fs_cold) section=fs temp=-40 ;;
    *) echo "hold.sh: no corner $corner" >&2; exit 2 ;;
esac
out=build/runs/probes/hold_${variant}${PULLUP_L:-}${HOLD_NS:-}_${corner}_${vcm}_${vdd}
mkdir -p "$out"
PDK_ROOT=$(.venv/bin/anofit kit)
SPICE_USERINIT_DIR=$(.venv/bin/anofit spinit)
export PDK_ROOT SPICE_USERINIT_DIR

n=sky130_fd_pr__nfet_g5v0d10v5 p=sky130_fd_pr__pfet_g5v0d10v5
eqdb_2t="Xmn_eqdb eqdb eqd vss vss $n w=0.42 l=0.50\nXmp_eqdb eqdb en vdd vdd $p w=0.42 l=0.50"
case $variant in
    base) edits=(-e '') ;;
    sources) edits=(-e 's/^\(Xmn_fold_[dm][pn] [af][pn] f[pn]\) vss vss/\1 fs vss/'
                    -e 's/^\(Xmp_load_[pn] a[pn] a[pn]\) vdd vdd/\1 ls vdd/'
                    -e "s/^\.ends/Xmn_fold_sw fs en vss vss $n w=2.00 l=0.50\nXmp_load_sw ls enb vdd vdd $p w=2.00 l=0.50\n.ends/") ;;
    on) edits=(-e 's/^Xmn_tail_switch tn eqd/Xmn_tail_switch tn vdd/' -e 's/^Xmp_tail_switch tp enb/Xmp_tail_switch tp vss/') ;;
    hold_inv) edits=(-e 's/^\(Xmp_eqd .*\) l=6.00/\1 l=12.00/'
                     -e 's/^Xmn_eq fp enb fn/Xmn_eq fp eqdb fn/'
                     -e "s/^\.ends/Xmn_eqdb eqdb eqd vss vss $n w=0.42 l=4.00\nXmp_eqdb eqdb eqd vdd vdd $p w=0.42 l=4.00\n.ends/") ;;
    hold_2t) edits=(-e 's/^Xmn_tail_switch tn eqd/Xmn_tail_switch tn en/' -e 's/^\(Xmp_eqd .*\) l=6.00/\1 l=18.00/'
                    -e 's/^Xmn_eq fp enb fn/Xmn_eq fp eqdb fn/' -e "s/^\.ends/$eqdb_2t\n.ends/") ;;
    starve) edits=(-e 's/^Xmp_eqd eqd enb vdd vdd/Xmp_eqd eqd enb tp_limiter vdd/'
                   -e 's/^Xmn_eq fp enb fn/Xmn_eq fp eqdb fn/' -e "s/^\.ends/$eqdb_2t\n.ends/") ;;
    pullup) edits=(-e "s/^\(Xmp_eqd .*\) l=6.00/\1 l=${PULLUP_L:-12}/" -e 's/^Xmn_tail_switch tn eqd/Xmn_tail_switch tn en/'
                   -e 's/^Xmn_eq fp enb fn/Xmn_eq fp eqdb fn/'
                   -e "s/^\.ends/Xmn_eqdb eqdb eqd vss vss $n w=0.42 l=0.50\nXmp_eqdb eqdb en vdd vdd $p w=0.42 l=0.50\n.ends/") ;;
    ideal) edits=(-e 's/^Xmn_eq fp enb fn/Xmn_eq fp eqdb fn/' -e 's/^Xmn_tail_switch tn eqd/Xmn_tail_switch tn en/'
                  -e 's/^Xmn_eqd eqd/Xmn_eqd eqd_off/' -e 's/^Xmp_eqd eqd/Xmp_eqd eqd_off/'
                  -e "s/^\.ends/benbuf en_src 0 v = v(en)\nrensrc en_src en_s 1k\nten en_s 0 en_d 0 z0=1k td=${HOLD_NS:-6}n\nrend en_d 0 1k\nbeqd eqd 0 v = min(v(en), 2 * v(en_d))\nbeqdb eqdb 0 v = v(vdd) - v(eqd)\n.ends/") ;;
    *) echo "hold.sh: no variant $variant" >&2; exit 2 ;;
esac
git show 6af3189:designs/comparator/comparator.spice > "$out/before.spice"
sed "${edits[@]}" "$out/before.spice" > "$out/comparator.spice"
# every edit must have landed: the variant differs from the netlist before the hold, except base
if [ "$variant" != base ] && cmp -s "$out/comparator.spice" "$out/before.spice"; then
    echo "hold.sh: the edits of $variant did not apply" >&2; exit 1
fi

timing="meas tran eqd_at when v(xdut.eqd)=0.75 rise=1 from=1000n\nlet eqd_open_ns = 1e9 * (eqd_at - 1000n)\necho \"eqd_open_ns = \$\&eqd_open_ns\""
grep -q '^Xmn_eq fp eqdb' "$out/comparator.spice" && timing+="\nmeas tran eqdb_at when v(xdut.eqdb)=2.1 fall=1 from=1000n\nlet eqdb_open_ns = 1e9 * (eqdb_at - 1000n)\necho \"eqdb_open_ns = \$\&eqdb_open_ns\""
sed -e "s#^\.lib \(.*\) tt#.lib \1 $section\n.temp $temp#" -e "s#^\.include ../comparator.spice#.include comparator.spice#" \
    -e "s#^\.param vcm=1.6#.param vcm=$vcm#" -e "s#^\.param vdd=3.3#.param vdd=$vdd#" -e "s#^\.endc#$timing\n.endc#" \
    designs/comparator/benches/dynamic.sp > "$out/dynamic.sp"
cd "$out"
ngspice -b dynamic.sp > dynamic.log 2>&1
echo "$variant $corner $vcm $vdd: $(grep -E '^(offset_mv|t_dec_ns|failed_after_large|energy_pj|kickback_mv|eqd_open_ns|eqdb_open_ns) =' dynamic.log | tr '\n' ' ')"
