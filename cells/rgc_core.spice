.subckt rgc_core in_sig in_rep out_sig out_rep vbs pd_return vdd vss

* SIGNAL SIDE
XM1S out_sig gate_sig in_sig vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=4 ad=11.6 as=11.6 pd=82.3 ps=82.3    ; low-threshold and wide, RB + RSB + VgsB + Vgs1 must fit in 1.65 V at ss_cold
XMBS gate_sig in_sig boost_sig vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=2 ad=5.8 as=5.8 pd=41.2 ps=41.2    ; booster, about 140 uA at tt
XRBS1 vdd rb_mid_sig vss sky130_fd_pr__res_high_po w=1.41 l=5.3                                     ; RB, 3 k in two 1.5 k segments, with RSB sets the booster gain
XRBS2 rb_mid_sig gate_sig vss sky130_fd_pr__res_high_po w=1.41 l=5.3
XRSBS1 boost_sig vss vss sky130_fd_pr__res_high_po w=1.41 l=5.3                                     ; RSB, 750 as two 1.5 k in parallel, RB/RSB = 4
XRSBS2 boost_sig vss vss sky130_fd_pr__res_high_po w=1.41 l=5.3
XRDS1 vdd rd_mid_sig vss sky130_fd_pr__res_high_po w=2.85 l=9.16                                    ; RD, 2.4 k load in two segments, wide because head mismatch sets the offset
XRDS2 rd_mid_sig out_sig vss sky130_fd_pr__res_high_po w=2.85 l=9.16
XMSS in_sig vbs sink_sig vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=11.6 as=11.6 pd=82.3 ps=82.3     ; input sink, 220 uA
XRSSS1 sink_sig rss_mid_sig vss sky130_fd_pr__res_high_po w=2.85 l=5.32                             ; RSS, 1.5 k degeneration, sets the sink noise and, with RD, the offset
XRSSS2 rss_mid_sig vss vss sky130_fd_pr__res_high_po w=2.85 l=5.32

* REPLICA SIDE, same devices as the signal side
XM1R out_rep gate_rep in_rep vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=4 ad=11.6 as=11.6 pd=82.3 ps=82.3
XMBR gate_rep in_rep boost_rep vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=2 ad=5.8 as=5.8 pd=41.2 ps=41.2
XRBR1 vdd rb_mid_rep vss sky130_fd_pr__res_high_po w=1.41 l=5.3
XRBR2 rb_mid_rep gate_rep vss sky130_fd_pr__res_high_po w=1.41 l=5.3
XRSBR1 boost_rep vss vss sky130_fd_pr__res_high_po w=1.41 l=5.3
XRSBR2 boost_rep vss vss sky130_fd_pr__res_high_po w=1.41 l=5.3
XRDR1 vdd rd_mid_rep vss sky130_fd_pr__res_high_po w=2.85 l=9.16
XRDR2 rd_mid_rep out_rep vss sky130_fd_pr__res_high_po w=2.85 l=9.16
XMSR in_rep vbs sink_rep vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=11.6 as=11.6 pd=82.3 ps=82.3
XRSSR1 sink_rep rss_mid_rep vss sky130_fd_pr__res_high_po w=2.85 l=5.32
XRSSR2 rss_mid_rep vss vss sky130_fd_pr__res_high_po w=2.85 l=5.32
XCDUM in_rep pd_return sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5                                    ; photodiode dummy, 0.5 pF, returned where the photodiode is
.ends rgc_core
