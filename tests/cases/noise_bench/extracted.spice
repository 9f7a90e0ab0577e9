* frontend in the style of an extraction: flat, devices renamed, unlabelled inner nets named by
* position, parasitic capacitors, and the op-amp's own MIMs on the outputs

.SUBCKT frontend sense_a sense_b exc outp outn v_agnd v_r phi1 phi1d phi2 phi2d rst vdd vss
* op-amp: input chopper, output stage, Miller and CMFB capacitors
X0 a_100_200# phi1 a_900_900# vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X1 a_100_200# phi2 a_900_950# vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X2 a_300_200# phi1 a_900_950# vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X3 a_300_200# phi2 a_900_900# vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X4 outp a_700_700# vss vss sky130_fd_pr__nfet_01v8 w=0.66 l=2
X5 outn a_700_710# vss vss sky130_fd_pr__nfet_01v8 w=0.66 l=2
X6 a_800_800# outp sky130_fd_pr__cap_mim_m3_1 l=41.85 w=41.85
X7 a_800_810# outn sky130_fd_pr__cap_mim_m3_1 l=41.85 w=41.85
X8 a_600_600# outp sky130_fd_pr__cap_mim_m3_1 l=8.515 w=8.515
X9 a_600_600# outn sky130_fd_pr__cap_mim_m3_1 l=8.515 w=8.515
X10 a_610_600# a_620_600# sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
X11 outp a_50_50# a_620_600# vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X12 a_600_600# phi2 a_610_600# vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15

* integrator of outp; C_f drawn as two units
X13 a_100_200# outp sky130_fd_pr__cap_mim_m3_1 l=15.665 w=15.665
X14 outp a_100_200# sky130_fd_pr__cap_mim_m3_1 l=15.665 w=15.665
X15 a_100_200# a_40_40# outp vdd sky130_fd_pr__pfet_01v8 w=2.87 l=0.15
X16 a_100_200# a_40_40# v_agnd vdd sky130_fd_pr__pfet_01v8 w=3.26 l=0.15
X17 outp a_40_40# v_agnd vdd sky130_fd_pr__pfet_01v8 w=3.26 l=0.15
X18 a_100_200# a_41_41# a_200_300# vdd sky130_fd_pr__pfet_01v8 w=9.38 l=0.15
X19 a_200_300# a_200_301# sky130_fd_pr__cap_mim_m3_1
+ W = 15.665 L = 15.665
X20 a_200_301# a_42_42# outp vdd sky130_fd_pr__pfet_01v8 w=9.38 l=0.15
X21 a_200_300# a_43_43# v_agnd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X22 a_200_301# a_43_43# v_agnd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X23 a_100_200# a_43_43# a_220_300# vdd sky130_fd_pr__pfet_01v8 w=9.38 l=0.15
X24 a_220_301# a_220_300# sky130_fd_pr__cap_mim_m3_1 l=15.665 w=15.665 m=1
X25 a_220_301# a_44_44# outp vdd sky130_fd_pr__pfet_01v8 w=9.38 l=0.15
X26 a_220_300# a_41_41# v_agnd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X27 a_220_301# a_41_41# v_agnd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X28 a_100_200# a_230_300# sky130_fd_pr__cap_mim_m3_1 l=6.925 w=6.925
X29 a_230_300# a_42_42# v_agnd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X30 a_230_300# a_44_44# v_r vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X31 a_100_200# a_41_41# sense_a vdd sky130_fd_pr__pfet_01v8 w=31.585 l=0.15
X32 a_100_200# a_43_43# sense_b vdd sky130_fd_pr__pfet_01v8 w=31.585 l=0.15

* integrator of outn; one C_FB half drawn as two smaller units
X33 a_300_200# outn sky130_fd_pr__cap_mim_m3_1 l=22.215 w=22.215
X34 a_300_200# a_40_40# outn vdd sky130_fd_pr__pfet_01v8 w=2.87 l=0.15
X35 a_300_200# a_40_40# v_agnd vdd sky130_fd_pr__pfet_01v8 w=3.26 l=0.15
X36 outn a_40_40# v_agnd vdd sky130_fd_pr__pfet_01v8 w=3.26 l=0.15
X37 a_300_200# a_41_41# a_400_300# vdd sky130_fd_pr__pfet_01v8 w=9.38 l=0.15
X38 a_400_300# a_400_301# sky130_fd_pr__cap_mim_m3_1 l=15.665 w=15.665
X39 a_400_301# a_42_42# outn vdd sky130_fd_pr__pfet_01v8 w=9.38 l=0.15
X40 a_300_200# a_43_43# a_420_300# vdd sky130_fd_pr__pfet_01v8 w=9.38 l=0.15
X41 a_420_300# a_420_301# sky130_fd_pr__cap_mim_m3_1 l=11 w=11 m=2
X42 a_420_301# a_44_44# outn vdd sky130_fd_pr__pfet_01v8 w=9.38 l=0.15
X43 a_300_200# a_230_310# sky130_fd_pr__cap_mim_m3_1 l=6.925 w=6.925
X44 a_230_310# a_42_42# v_agnd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X45 a_230_310# a_44_44# v_r vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X46 a_300_200# a_41_41# sense_b vdd sky130_fd_pr__pfet_01v8 w=31.585 l=0.15
X47 a_300_200# a_43_43# sense_a vdd sky130_fd_pr__pfet_01v8 w=31.585 l=0.15

* plate reset, excitation and one gate driver
X48 sense_a a_40_40# v_agnd vdd sky130_fd_pr__pfet_01v8 w=2.87 l=0.15
X49 sense_b a_40_40# v_agnd vdd sky130_fd_pr__pfet_01v8 w=2.87 l=0.15
X50 exc a_42_42# v_r vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
X51 exc a_44_44# v_agnd vdd sky130_fd_pr__pfet_01v8 w=2.88 l=0.15
X52 a_41_41# phi1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X53 a_41_41# phi1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.435 l=0.15

* parasitics
C0 a_100_200# vss 12.3f
C1 outp a_100_200# 0.8f
C2 sense_a vss 45.1f
C3 a_200_300# a_200_301# 2.1f
C4 a_300_200# vss 12.1f
.ENDS
