* The cells of bench noise
* frontend
.subckt bias bias_n bias_p cascode_n cascode_p vdd vss
XMB1 bias_n bias_n vss vss sky130_fd_pr__nfet_01v8 w=2.205 l=2 m=1
XMB2 bias_p bias_n core_source vss sky130_fd_pr__nfet_01v8 w=2.205 l=2 m=4
XMB3A bias_n bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.51 l=1 m=1
XMB3B bias_p bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.51 l=1 m=1
XRB core_source vss vss sky130_fd_pr__res_high_po_0p69 l=115.475 mult=1
XMCNF cascode_n bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.51 l=1 m=1
XMCN cascode_n cascode_n cascode_n_foot vss sky130_fd_pr__nfet_01v8 w=0.665 l=1 m=1
XRCN cascode_n_foot vss vss sky130_fd_pr__res_high_po_0p35 l=353.845 mult=1
XRCP vdd cascode_p_head vss sky130_fd_pr__res_high_po_0p35 l=370.255 mult=1
XMCP cascode_p cascode_p cascode_p_head vdd sky130_fd_pr__pfet_01v8 w=1.905 l=0.5 m=1
XMCPF cascode_p bias_n vss vss sky130_fd_pr__nfet_01v8 w=2.205 l=2 m=1
XMSU1 startup_1 bias_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 m=1
XMSU2 startup_2 bias_n startup_1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 m=1
XMSU3 startup_3 bias_n startup_2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 m=1
XMSU4 startup_4 bias_n startup_3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 m=1
XMSU5 startup_5 bias_n startup_4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 m=1
XMSU6 startup_6 bias_n startup_5 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 m=1
XMSU7 startup_7 bias_n startup_6 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 m=1
XMSU8 startup_8 bias_n startup_7 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 m=1
XMSU9 startup_9 bias_n startup_8 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 m=1
XMSU10 startup_10 bias_n startup_9 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 m=1
XMSU11 startup_11 bias_n startup_10 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 m=1
XMSU12 startup_12 bias_n startup_11 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 m=1
XMSU13 startup_13 bias_n startup_12 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 m=1
XMSU14 startup_14 bias_n startup_13 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 m=1
XMSU15 startup_15 bias_n startup_14 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 m=1
XMSU16 startup_16 bias_n startup_15 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 m=1
XMSU17 startup bias_n startup_16 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 m=1
XMSD startup bias_n vss vss sky130_fd_pr__nfet_01v8 w=2.205 l=0.5 m=2
XMSK bias_p startup vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=1
.ends bias

.subckt opamp inp inn outp outn cmfb load_gate v_agnd bias_n bias_p cascode_n cascode_p phi1 phi2 phi1d phi2d vdd vss
XLANA state1 phi2d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XLANB state1 state2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XLAPA xla_mid phi2d vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 m=1
XLAPB state1 state2 xla_mid vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 m=1
XLBNA state2 phi1d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XLBNB state2 state1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XLBPA xlb_mid phi1d vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 m=1
XLBPB state2 state1 xlb_mid vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 m=1
XIS1N state1_b state1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XIS1P state1_b state1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1
XIS2N state2_b state2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XIS2P state2_b state2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1
XCI1 inp state1_b gate_a vdd sky130_fd_pr__pfet_01v8 w=8.59 l=0.15 m=1
XCI2 inn state1_b gate_b vdd sky130_fd_pr__pfet_01v8 w=8.59 l=0.15 m=1
XCI3 inp state2_b gate_b vdd sky130_fd_pr__pfet_01v8 w=8.59 l=0.15 m=1
XCI4 inn state2_b gate_a vdd sky130_fd_pr__pfet_01v8 w=8.59 l=0.15 m=1
XM0 tail bias_n vss vss sky130_fd_pr__nfet_01v8 w=2.205 l=2 m=11
XM1A fold_a gate_a tail vss sky130_fd_pr__nfet_01v8 w=1.9 l=0.5 m=4
XM1B fold_b gate_b tail vss sky130_fd_pr__nfet_01v8 w=1.9 l=0.5 m=4
XM3A fold_a bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.51 l=1 m=9
XM3B fold_b bias_p vdd vdd sky130_fd_pr__pfet_01v8 w=0.51 l=1 m=9
XCU1 fold_a state2 cascode_source_pa vdd sky130_fd_pr__pfet_01v8 w=3.25 l=0.15 m=1
XCU2 fold_b state2 cascode_source_pb vdd sky130_fd_pr__pfet_01v8 w=3.25 l=0.15 m=1
XCU3 fold_a state1 cascode_source_pb vdd sky130_fd_pr__pfet_01v8 w=3.25 l=0.15 m=1
XCU4 fold_b state1 cascode_source_pa vdd sky130_fd_pr__pfet_01v8 w=3.25 l=0.15 m=1
XM4A first_a cascode_p cascode_source_pa vdd sky130_fd_pr__pfet_01v8 w=1.905 l=0.5 m=3
XM4B first_b cascode_p cascode_source_pb vdd sky130_fd_pr__pfet_01v8 w=1.905 l=0.5 m=3
XM5A first_a cascode_n cascode_source_na vss sky130_fd_pr__nfet_01v8 w=0.665 l=1 m=3
XM5B first_b cascode_n cascode_source_nb vss sky130_fd_pr__nfet_01v8 w=0.665 l=1 m=3
XCL1 sink_a state1 cascode_source_na vss sky130_fd_pr__nfet_01v8 w=0.83 l=0.15 m=1
XCL2 sink_b state1 cascode_source_nb vss sky130_fd_pr__nfet_01v8 w=0.83 l=0.15 m=1
XCL3 sink_a state2 cascode_source_nb vss sky130_fd_pr__nfet_01v8 w=0.83 l=0.15 m=1
XCL4 sink_b state2 cascode_source_na vss sky130_fd_pr__nfet_01v8 w=0.83 l=0.15 m=1
XM8A1 sink_a first_a vss vss sky130_fd_pr__nfet_01v8 w=0.61 l=2 m=1
XM8A2 sink_a first_b vss vss sky130_fd_pr__nfet_01v8 w=0.61 l=2 m=1
XM8B1 sink_b first_a vss vss sky130_fd_pr__nfet_01v8 w=0.61 l=2 m=1
XM8B2 sink_b first_b vss vss sky130_fd_pr__nfet_01v8 w=0.61 l=2 m=1
XM6A outp first_a vss vss sky130_fd_pr__nfet_01v8 w=0.66 l=2 m=4
XM6B outn first_b vss vss sky130_fd_pr__nfet_01v8 w=0.66 l=2 m=4
XM7A outp load_gate vdd vdd sky130_fd_pr__pfet_01v8 w=0.51 l=1 m=7
XM7B outn load_gate vdd vdd sky130_fd_pr__pfet_01v8 w=0.51 l=1 m=7
XRZA first_a miller_a vss sky130_fd_pr__res_high_po_1p41 l=83.185 mult=1
XRZB first_b miller_b vss sky130_fd_pr__res_high_po_1p41 l=83.185 mult=1
XCMA miller_a outp sky130_fd_pr__cap_mim_m3_1 w=41.85 l=41.85 m=1
XCMB miller_b outn sky130_fd_pr__cap_mim_m3_1 w=41.85 l=41.85 m=1
XCSP cmfb outp sky130_fd_pr__cap_mim_m3_1 w=8.515 l=8.515 m=1
XCSN cmfb outn sky130_fd_pr__cap_mim_m3_1 w=8.515 l=8.515 m=1
XCRP refresh_top_p refresh_bottom_p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=1
XCRN refresh_top_n refresh_bottom_n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=1
XI1N phi1_b phi1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XI1P phi1_b phi1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1
XI2N phi2_b phi2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XI2P phi2_b phi2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 m=1
XSRP1 v_agnd phi1_b refresh_bottom_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1
XSRP2 outp phi2_b refresh_bottom_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1
XSRP3 bias_p phi1 refresh_top_p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XSRP4 cmfb phi2 refresh_top_p vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XSRN1 v_agnd phi1_b refresh_bottom_n vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1
XSRN2 outn phi2_b refresh_bottom_n vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1
XSRN3 bias_p phi1 refresh_top_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XSRN4 cmfb phi2 refresh_top_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
.ends opamp

.subckt frontend sense_a sense_b exc outp outn v_agnd v_r phi1 phi1d phi2 phi2d rst vdd vss
XBIAS bias_n bias_p cascode_n cascode_p vdd vss bias
XOP sum_p sum_n outp outn cmfb cmfb v_agnd bias_n bias_p cascode_n cascode_p phi1 phi2 phi1d phi2d vdd vss opamp
XDPHI1N phi1_b phi1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XDPHI1P phi1_b phi1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.435 l=0.15 m=1
XDPHI2N phi2_b phi2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XDPHI2P phi2_b phi2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.435 l=0.15 m=1
XDPHI1DN phi1d_b phi1d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XDPHI1DP phi1d_b phi1d vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1
XDPHI2DN phi2d_b phi2d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XDPHI2DP phi2d_b phi2d vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1
XDRSTN rst_b rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=1
XDRSTP rst_b rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1
XCFP sum_n outp sky130_fd_pr__cap_mim_m3_1 w=22.215 l=22.215 m=1
XSFP sum_n rst_b outp vdd sky130_fd_pr__pfet_01v8 w=2.87 l=0.15 m=1
XRSP1 sum_n rst_b v_agnd vdd sky130_fd_pr__pfet_01v8 w=3.26 l=0.15 m=1
XRSP2 outp rst_b v_agnd vdd sky130_fd_pr__pfet_01v8 w=3.26 l=0.15 m=1
XFAP1 sum_n phi1_b fba_top_p vdd sky130_fd_pr__pfet_01v8 w=9.38 l=0.15 m=1
XCFAP fba_top_p fba_bottom_p sky130_fd_pr__cap_mim_m3_1 w=15.665 l=15.665 m=1
XFAP2 fba_bottom_p phi1d_b outp vdd sky130_fd_pr__pfet_01v8 w=9.38 l=0.15 m=1
XRAP1 fba_top_p phi2_b v_agnd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1
XRAP2 fba_bottom_p phi2_b v_agnd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1
XFBP1 sum_n phi2_b fbb_top_p vdd sky130_fd_pr__pfet_01v8 w=9.38 l=0.15 m=1
XCFBP fbb_top_p fbb_bottom_p sky130_fd_pr__cap_mim_m3_1 w=15.665 l=15.665 m=1
XFBP2 fbb_bottom_p phi2d_b outp vdd sky130_fd_pr__pfet_01v8 w=9.38 l=0.15 m=1
XRBP1 fbb_top_p phi1_b v_agnd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1
XRBP2 fbb_bottom_p phi1_b v_agnd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1
XCCP sum_n cc_drive_p sky130_fd_pr__cap_mim_m3_1 w=6.925 l=6.925 m=1
XCDP1 cc_drive_p phi1d_b v_agnd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1
XCDP2 cc_drive_p phi2d_b v_r vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1
XPLP1 sum_n phi1_b sense_a vdd sky130_fd_pr__pfet_01v8 w=31.585 l=0.15 m=1
XPLP2 sum_n phi2_b sense_b vdd sky130_fd_pr__pfet_01v8 w=31.585 l=0.15 m=1
XCFN sum_p outn sky130_fd_pr__cap_mim_m3_1 w=22.215 l=22.215 m=1
XSFN sum_p rst_b outn vdd sky130_fd_pr__pfet_01v8 w=2.87 l=0.15 m=1
XRSN1 sum_p rst_b v_agnd vdd sky130_fd_pr__pfet_01v8 w=3.26 l=0.15 m=1
XRSN2 outn rst_b v_agnd vdd sky130_fd_pr__pfet_01v8 w=3.26 l=0.15 m=1
XFAN1 sum_p phi1_b fba_top_n vdd sky130_fd_pr__pfet_01v8 w=9.38 l=0.15 m=1
XCFAN fba_top_n fba_bottom_n sky130_fd_pr__cap_mim_m3_1 w=15.665 l=15.665 m=1
XFAN2 fba_bottom_n phi1d_b outn vdd sky130_fd_pr__pfet_01v8 w=9.38 l=0.15 m=1
XRAN1 fba_top_n phi2_b v_agnd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1
XRAN2 fba_bottom_n phi2_b v_agnd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1
XFBN1 sum_p phi2_b fbb_top_n vdd sky130_fd_pr__pfet_01v8 w=9.38 l=0.15 m=1
XCFBN fbb_top_n fbb_bottom_n sky130_fd_pr__cap_mim_m3_1 w=15.665 l=15.665 m=1
XFBN2 fbb_bottom_n phi2d_b outn vdd sky130_fd_pr__pfet_01v8 w=9.38 l=0.15 m=1
XRBN1 fbb_top_n phi1_b v_agnd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1
XRBN2 fbb_bottom_n phi1_b v_agnd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1
XCCN sum_p cc_drive_n sky130_fd_pr__cap_mim_m3_1 w=6.925 l=6.925 m=1
XCDN1 cc_drive_n phi1d_b v_agnd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1
XCDN2 cc_drive_n phi2d_b v_r vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1
XPLN1 sum_p phi1_b sense_b vdd sky130_fd_pr__pfet_01v8 w=31.585 l=0.15 m=1
XPLN2 sum_p phi2_b sense_a vdd sky130_fd_pr__pfet_01v8 w=31.585 l=0.15 m=1
XRPA sense_a rst_b v_agnd vdd sky130_fd_pr__pfet_01v8 w=2.87 l=0.15 m=1
XRPB sense_b rst_b v_agnd vdd sky130_fd_pr__pfet_01v8 w=2.87 l=0.15 m=1
XEXR exc phi1d_b v_r vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=1
XEXA exc phi2d_b v_agnd vdd sky130_fd_pr__pfet_01v8 w=2.88 l=0.15 m=1
.ends frontend
