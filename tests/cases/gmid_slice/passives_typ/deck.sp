* brusize passive tables passives_typ
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt

* RESISTORS
vr0 nr0 0 1
xr0 nr0 0 0 sky130_fd_pr__res_high_po w=0.35 l=10
vr1 nr1 0 1
xr1 nr1 0 0 sky130_fd_pr__res_high_po w=0.35 l=40
vr2 nr2 0 1
xr2 nr2 0 0 sky130_fd_pr__res_high_po w=0.69 l=10
vr3 nr3 0 1
xr3 nr3 0 0 sky130_fd_pr__res_high_po w=0.69 l=40
vr4 nr4 0 1
xr4 nr4 0 0 sky130_fd_pr__res_high_po w=1.41 l=10
vr5 nr5 0 1
xr5 nr5 0 0 sky130_fd_pr__res_high_po w=1.41 l=40
vr6 nr6 0 1
xr6 nr6 0 0 sky130_fd_pr__res_high_po w=2.85 l=10
vr7 nr7 0 1
xr7 nr7 0 0 sky130_fd_pr__res_high_po w=2.85 l=40

* CAPACITORS
vc0 nc0 0 0 ac 1
xc0 nc0 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
vc1 nc1 0 0 ac 1
xc1 nc1 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20

.control
set wr_singlescale
set wr_vecnames
set appendwrite

* -40 C
option temp=-40
op
let temperature = -40
let res_w350_l10000 = 1 / abs(i(vr0))
let res_w350_l40000 = 1 / abs(i(vr1))
let res_w690_l10000 = 1 / abs(i(vr2))
let res_w690_l40000 = 1 / abs(i(vr3))
let res_w1410_l10000 = 1 / abs(i(vr4))
let res_w1410_l40000 = 1 / abs(i(vr5))
let res_w2850_l10000 = 1 / abs(i(vr6))
let res_w2850_l40000 = 1 / abs(i(vr7))
wrdata res.txt temperature res_w350_l10000 res_w350_l40000 res_w690_l10000 res_w690_l40000 res_w1410_l10000 res_w1410_l40000 res_w2850_l10000 res_w2850_l40000
ac lin 1 1e6 1e6
let temperature = -40
let mim_w5000_l5000 = real(abs(imag(i(vc0))) / (2 * pi * 1e6))
let mim_w20000_l20000 = real(abs(imag(i(vc1))) / (2 * pi * 1e6))
wrdata mim.txt temperature mim_w5000_l5000 mim_w20000_l20000
unset wr_vecnames

* 27 C
option temp=27
op
let temperature = 27
let res_w350_l10000 = 1 / abs(i(vr0))
let res_w350_l40000 = 1 / abs(i(vr1))
let res_w690_l10000 = 1 / abs(i(vr2))
let res_w690_l40000 = 1 / abs(i(vr3))
let res_w1410_l10000 = 1 / abs(i(vr4))
let res_w1410_l40000 = 1 / abs(i(vr5))
let res_w2850_l10000 = 1 / abs(i(vr6))
let res_w2850_l40000 = 1 / abs(i(vr7))
wrdata res.txt temperature res_w350_l10000 res_w350_l40000 res_w690_l10000 res_w690_l40000 res_w1410_l10000 res_w1410_l40000 res_w2850_l10000 res_w2850_l40000
ac lin 1 1e6 1e6
let temperature = 27
let mim_w5000_l5000 = real(abs(imag(i(vc0))) / (2 * pi * 1e6))
let mim_w20000_l20000 = real(abs(imag(i(vc1))) / (2 * pi * 1e6))
wrdata mim.txt temperature mim_w5000_l5000 mim_w20000_l20000
unset wr_vecnames

* 125 C
option temp=125
op
let temperature = 125
let res_w350_l10000 = 1 / abs(i(vr0))
let res_w350_l40000 = 1 / abs(i(vr1))
let res_w690_l10000 = 1 / abs(i(vr2))
let res_w690_l40000 = 1 / abs(i(vr3))
let res_w1410_l10000 = 1 / abs(i(vr4))
let res_w1410_l40000 = 1 / abs(i(vr5))
let res_w2850_l10000 = 1 / abs(i(vr6))
let res_w2850_l40000 = 1 / abs(i(vr7))
wrdata res.txt temperature res_w350_l10000 res_w350_l40000 res_w690_l10000 res_w690_l40000 res_w1410_l10000 res_w1410_l40000 res_w2850_l10000 res_w2850_l40000
ac lin 1 1e6 1e6
let temperature = 125
let mim_w5000_l5000 = real(abs(imag(i(vc0))) / (2 * pi * 1e6))
let mim_w20000_l20000 = real(abs(imag(i(vc1))) / (2 * pi * 1e6))
wrdata mim.txt temperature mim_w5000_l5000 mim_w20000_l20000
unset wr_vecnames
.endc
.end
