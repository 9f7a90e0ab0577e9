#!/usr/bin/env bash
# One excitation pfet switch with V_R up while vdd is still at 0 V, at 27 and 125 C, outside CI.
# Usage: scripts/reference_before_vdd.sh [WORKDIR]; prints the current from v_r into the well.
set -euo pipefail
work=${1:-$(mktemp -d)}
mkdir -p "$work"
printf 'set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n' >"$work/.spiceinit"

for temp in 27 125; do
    cat >"$work/reference_$temp.sp" <<DECK
* excitation switch with V_R up and vdd at 0 V, $temp C
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp $temp
vr vr 0 1.55
vdd vdd 0 0
* pfet switch from V_R to the mass node, n-well at vdd, gate at the clock's 0 V
x1 exc 0 vr vdd sky130_fd_pr__pfet_01v8 W=5 L=0.15 as=1.45 ad=1.45 ps=10.58 pd=10.58
cexc exc 0 10p
.control
dc vr 0 1.55 0.01
meas dc well_current_at_1v55 find i(vdd) at=1.55
meas dc well_current_at_0v3 find i(vdd) at=0.3
meas dc v_r_at_1ua when i(vdd)=1e-6
.endc
.end
DECK
    (cd "$work" && ngspice -b "reference_$temp.sp" >"reference_$temp.log" 2>&1)
    echo "$temp C: $(grep -E '^(well|v_r)_' "$work/reference_$temp.log" | tr -s ' ' | tr '\n' ';')"
done
