#!/usr/bin/env bash
# The bias cell alone under a 1 ms supply ramp at the six corners of the specification, outside CI.
# Usage: scripts/bias_startup.sh [WORKDIR]; prints, for each corner, when bias_n passes 0.3 V and the state 2 ms after the ramp.
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
work=${1:-$(mktemp -d)}
mkdir -p "$work"
printf 'set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n' >"$work/.spiceinit"

. "$root/scripts/kit_models.sh"

# CORNERS: name, process, temperature, supply, passives
while read -r corner process temp vdd passives; do
    cat >"$work/$corner.sp" <<DECK
* bias cell start-up, $process, $temp C, $vdd V, res and cap $passives
$(kit_models "$process" "$passives")
.temp $temp
.include $root/netlists/bias.spice
vdd vdd 0 pwl 0 0 1m $vdd
vss vss 0 0
xbias bias_n bias_p cascode_n cascode_p vdd vss bias
.save v(bias_n) v(bias_p) v(xbias.startup) i(vdd) @m.xbias.xmsd.msky130_fd_pr__nfet_01v8[id]
.control
tran 2u 3m
meas tran release_s when v(bias_n)=0.3 rise=1
meas tran bias_n_v find v(bias_n) at=3m
meas tran bias_p_v find v(bias_p) at=3m
meas tran startup_v find v(xbias.startup) at=3m
meas tran supply_a find i(vdd) at=3m
meas tran stack_leak_a find @m.xbias.xmsd.msky130_fd_pr__nfet_01v8[id] at=3m
.endc
.end
DECK
    (cd "$work" && ngspice -b "$corner.sp" >"$corner.log" 2>&1) || { echo "$corner: ngspice failed, see $work/$corner.log" >&2; exit 1; }
    echo "$corner: $(grep -E '^(release_s|bias_n_v|bias_p_v|startup_v|supply_a|stack_leak_a) ' "$work/$corner.log" | tr -s ' ' | tr '\n' ';')"
done <<CORNERS
tt_cold tt -40 1.8 typical
tt_hot tt 125 1.8 typical
ss_cold ss -40 1.62 high
ss_hot ss 125 1.62 high
ff_cold ff -40 1.98 low
ff_hot ff 125 1.98 low
CORNERS
