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
vn500w1000 d dn500w1000 0
xn500w1000 dn500w1000 g 0 b sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1
vp500w1000 dp dp500w1000 0
xp500w1000 dp500w1000 gp 0 bp sky130_fd_pr__pfet_01v8 W=1 L=0.5 nf=1
vn500w2000 d dn500w2000 0
xn500w2000 dn500w2000 g 0 b sky130_fd_pr__nfet_01v8 W=2 L=0.5 nf=1
vp500w2000 dp dp500w2000 0
xp500w2000 dp500w2000 gp 0 bp sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1
vn500w5000 d dn500w5000 0
xn500w5000 dn500w5000 g 0 b sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1
vp500w5000 dp dp500w5000 0
xp500w5000 dp500w5000 gp 0 bp sky130_fd_pr__pfet_01v8 W=5 L=0.5 nf=1

* NOISE SUM
* out is the sum of every drain current at 1 V/A, so each device's noise at out is its drain-current noise
hn500w1000 sum1 0 vn500w1000 1
hp500w1000 sum2 sum1 vp500w1000 1
hn500w2000 sum3 sum2 vn500w2000 1
hp500w2000 sum4 sum3 vp500w2000 1
hn500w5000 sum5 sum4 vn500w5000 1
hp500w5000 out sum5 vp500w5000 1

.control
set wr_singlescale
set wr_vecnames
set numdgt=6
set appendwrite

* NOISE
* Noise runs first, because a save list would also drop the noise contributions. wrdata writes
* the whole plot, because naming each contribution costs time with the square of the devices.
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
wrdata noise.txt all
unset wr_vecnames
destroy all
end
end
end

* DC SWEEPS
* One save line per device, because ngspice drops a save of more than about 1000 vectors
save v(g) v(d) v(b)
save @m.xn500w1000.msky130_fd_pr__nfet_01v8[id] @m.xn500w1000.msky130_fd_pr__nfet_01v8[gm] @m.xn500w1000.msky130_fd_pr__nfet_01v8[gds] @m.xn500w1000.msky130_fd_pr__nfet_01v8[gmbs] @m.xn500w1000.msky130_fd_pr__nfet_01v8[vth] @m.xn500w1000.msky130_fd_pr__nfet_01v8[vdsat] @m.xn500w1000.msky130_fd_pr__nfet_01v8[cgg] @m.xn500w1000.msky130_fd_pr__nfet_01v8[cgd] @m.xn500w1000.msky130_fd_pr__nfet_01v8[cgso] @m.xn500w1000.msky130_fd_pr__nfet_01v8[cgdo] @m.xn500w1000.msky130_fd_pr__nfet_01v8[cgbo]
save @m.xp500w1000.msky130_fd_pr__pfet_01v8[id] @m.xp500w1000.msky130_fd_pr__pfet_01v8[gm] @m.xp500w1000.msky130_fd_pr__pfet_01v8[gds] @m.xp500w1000.msky130_fd_pr__pfet_01v8[gmbs] @m.xp500w1000.msky130_fd_pr__pfet_01v8[vth] @m.xp500w1000.msky130_fd_pr__pfet_01v8[vdsat] @m.xp500w1000.msky130_fd_pr__pfet_01v8[cgg] @m.xp500w1000.msky130_fd_pr__pfet_01v8[cgd] @m.xp500w1000.msky130_fd_pr__pfet_01v8[cgso] @m.xp500w1000.msky130_fd_pr__pfet_01v8[cgdo] @m.xp500w1000.msky130_fd_pr__pfet_01v8[cgbo]
save @m.xn500w2000.msky130_fd_pr__nfet_01v8[id] @m.xn500w2000.msky130_fd_pr__nfet_01v8[gm] @m.xn500w2000.msky130_fd_pr__nfet_01v8[gds] @m.xn500w2000.msky130_fd_pr__nfet_01v8[gmbs] @m.xn500w2000.msky130_fd_pr__nfet_01v8[vth] @m.xn500w2000.msky130_fd_pr__nfet_01v8[vdsat] @m.xn500w2000.msky130_fd_pr__nfet_01v8[cgg] @m.xn500w2000.msky130_fd_pr__nfet_01v8[cgd] @m.xn500w2000.msky130_fd_pr__nfet_01v8[cgso] @m.xn500w2000.msky130_fd_pr__nfet_01v8[cgdo] @m.xn500w2000.msky130_fd_pr__nfet_01v8[cgbo]
save @m.xp500w2000.msky130_fd_pr__pfet_01v8[id] @m.xp500w2000.msky130_fd_pr__pfet_01v8[gm] @m.xp500w2000.msky130_fd_pr__pfet_01v8[gds] @m.xp500w2000.msky130_fd_pr__pfet_01v8[gmbs] @m.xp500w2000.msky130_fd_pr__pfet_01v8[vth] @m.xp500w2000.msky130_fd_pr__pfet_01v8[vdsat] @m.xp500w2000.msky130_fd_pr__pfet_01v8[cgg] @m.xp500w2000.msky130_fd_pr__pfet_01v8[cgd] @m.xp500w2000.msky130_fd_pr__pfet_01v8[cgso] @m.xp500w2000.msky130_fd_pr__pfet_01v8[cgdo] @m.xp500w2000.msky130_fd_pr__pfet_01v8[cgbo]
save @m.xn500w5000.msky130_fd_pr__nfet_01v8[id] @m.xn500w5000.msky130_fd_pr__nfet_01v8[gm] @m.xn500w5000.msky130_fd_pr__nfet_01v8[gds] @m.xn500w5000.msky130_fd_pr__nfet_01v8[gmbs] @m.xn500w5000.msky130_fd_pr__nfet_01v8[vth] @m.xn500w5000.msky130_fd_pr__nfet_01v8[vdsat] @m.xn500w5000.msky130_fd_pr__nfet_01v8[cgg] @m.xn500w5000.msky130_fd_pr__nfet_01v8[cgd] @m.xn500w5000.msky130_fd_pr__nfet_01v8[cgso] @m.xn500w5000.msky130_fd_pr__nfet_01v8[cgdo] @m.xn500w5000.msky130_fd_pr__nfet_01v8[cgbo]
save @m.xp500w5000.msky130_fd_pr__pfet_01v8[id] @m.xp500w5000.msky130_fd_pr__pfet_01v8[gm] @m.xp500w5000.msky130_fd_pr__pfet_01v8[gds] @m.xp500w5000.msky130_fd_pr__pfet_01v8[gmbs] @m.xp500w5000.msky130_fd_pr__pfet_01v8[vth] @m.xp500w5000.msky130_fd_pr__pfet_01v8[vdsat] @m.xp500w5000.msky130_fd_pr__pfet_01v8[cgg] @m.xp500w5000.msky130_fd_pr__pfet_01v8[cgd] @m.xp500w5000.msky130_fd_pr__pfet_01v8[cgso] @m.xp500w5000.msky130_fd_pr__pfet_01v8[cgdo] @m.xp500w5000.msky130_fd_pr__pfet_01v8[cgbo]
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
