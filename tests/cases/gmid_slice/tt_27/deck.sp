* brusize gm/ID tables tt_27
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27

* BIAS
vgs g 0 0
vds d 0 0
vsb 0 b 0
vin nin 0 0 ac 1
* The pfets see the same magnitudes through sources of gain -1
egp gp 0 g 0 -1
edp dp 0 d 0 -1
ebp bp 0 b 0 -1

* DEVICES
vn500 d dn500 0
xn500 dn500 g 0 b sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1
vp500 dp dp500 0
xp500 dp500 gp 0 bp sky130_fd_pr__pfet_01v8 W=5 L=0.5 nf=1

* NOISE SUM
* out is the sum of every drain current at 1 V/A, so each device's noise at out is its drain-current noise
hn500 sum1 0 vn500 1
hp500 out sum1 vp500 1

.control
set wr_singlescale
set wr_vecnames
set numdgt=6
set appendwrite

* NOISE
* Noise runs first, because a save list would also drop the noise contributions
foreach vsb_value 0 0.3
alter vsb dc = $vsb_value
foreach vds_value 0.3 0.9
alter vds dc = $vds_value
foreach vgs_value 0 0.05 0.1 0.15 0.2 0.25 0.3 0.35 0.4 0.45 0.5 0.55 0.6 0.65 0.7 0.75 0.8 0.85 0.9 0.95 1 1.05 1.1 1.15 1.2 1.25 1.3 1.35 1.4 1.45 1.5 1.55 1.6 1.65 1.7 1.75 1.8 1.85 1.9 1.95
alter vgs dc = $vgs_value
noise v(out) vin lin 2 1 1001 1
setplot noise1
let bias_vgs = 0 * frequency + $vgs_value
let bias_vds = 0 * frequency + $vds_value
let bias_vsb = 0 * frequency + $vsb_value
wrdata noise.txt bias_vgs bias_vds bias_vsb onoise.m.xn500.msky130_fd_pr__nfet_01v8.id onoise.m.xn500.msky130_fd_pr__nfet_01v8.1overf onoise.m.xp500.msky130_fd_pr__pfet_01v8.id onoise.m.xp500.msky130_fd_pr__pfet_01v8.1overf
unset wr_vecnames
destroy all
end
end
end

* DC SWEEPS
save v(g) v(d) v(b) @m.xn500.msky130_fd_pr__nfet_01v8[id] @m.xn500.msky130_fd_pr__nfet_01v8[gm] @m.xn500.msky130_fd_pr__nfet_01v8[gds] @m.xn500.msky130_fd_pr__nfet_01v8[gmbs] @m.xn500.msky130_fd_pr__nfet_01v8[vth] @m.xn500.msky130_fd_pr__nfet_01v8[vdsat] @m.xn500.msky130_fd_pr__nfet_01v8[cgg] @m.xn500.msky130_fd_pr__nfet_01v8[cgd] @m.xn500.msky130_fd_pr__nfet_01v8[cgso] @m.xn500.msky130_fd_pr__nfet_01v8[cgdo] @m.xn500.msky130_fd_pr__nfet_01v8[cgbo] @m.xp500.msky130_fd_pr__pfet_01v8[id] @m.xp500.msky130_fd_pr__pfet_01v8[gm] @m.xp500.msky130_fd_pr__pfet_01v8[gds] @m.xp500.msky130_fd_pr__pfet_01v8[gmbs] @m.xp500.msky130_fd_pr__pfet_01v8[vth] @m.xp500.msky130_fd_pr__pfet_01v8[vdsat] @m.xp500.msky130_fd_pr__pfet_01v8[cgg] @m.xp500.msky130_fd_pr__pfet_01v8[cgd] @m.xp500.msky130_fd_pr__pfet_01v8[cgso] @m.xp500.msky130_fd_pr__pfet_01v8[cgdo] @m.xp500.msky130_fd_pr__pfet_01v8[cgbo]
set wr_vecnames
alter vsb dc = 0
dc vgs 0 1.95 0.025 vds 0 1.8 0.45
wrdata dc.txt all
unset wr_vecnames
destroy all
alter vsb dc = 0.3
dc vgs 0 1.95 0.025 vds 0 1.8 0.45
wrdata dc.txt all
unset wr_vecnames
destroy all
.endc
.end
