.subckt rgc_core in_sig in_rep out_sig out_rep vbs vdd vss

* SIGNAL SIDE
XM1S out_sig gate_sig in_sig vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=4 ad=11.6 as=11.6 pd=42.3 ps=42.3    ; low-threshold and wide, RB + RSB + VgsB + Vgs1 must fit in 1.65 V at ss_cold
XMBS gate_sig in_sig boost_sig vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=2 ad=5.8 as=5.8 pd=21.2 ps=21.2    ; booster, about 150 uA at tt
XRBS vdd gate_sig vss sky130_fd_pr__res_high_po w=1 l=8.05                                          ; 3 k, 0.25 V drop at ss_cold
XRSBS boost_sig vss vss sky130_fd_pr__res_high_po w=2 l=3.38                                        ; 750, RB/RSB = 4 holds the booster gain near 2
XRDS vdd out_sig vss sky130_fd_pr__res_high_po w=2 l=13.38                                          ; 2.4 k load
XMSS in_sig vbs sink_sig vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=11.6 as=11.6 pd=42.3 ps=42.3     ; input sink, 220 uA
XRSSS sink_sig vss vss sky130_fd_pr__res_high_po w=2 l=7.99                                         ; 1.5 k degeneration, sets the sink noise

* REPLICA SIDE, same devices as the signal side
XM1R out_rep gate_rep in_rep vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=4 ad=11.6 as=11.6 pd=42.3 ps=42.3
XMBR gate_rep in_rep boost_rep vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=2 ad=5.8 as=5.8 pd=21.2 ps=21.2
XRBR vdd gate_rep vss sky130_fd_pr__res_high_po w=1 l=8.05
XRSBR boost_rep vss vss sky130_fd_pr__res_high_po w=2 l=3.38
XRDR vdd out_rep vss sky130_fd_pr__res_high_po w=2 l=13.38
XMSR in_rep vbs sink_rep vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=11.6 as=11.6 pd=42.3 ps=42.3
XRSSR sink_rep vss vss sky130_fd_pr__res_high_po w=2 l=7.99
XCDUM in_rep vss sky130_fd_pr__cap_mim_m3_1 w=15.5 l=15.5                                          ; photodiode dummy, 0.5 pF

* ESTIMATED WIRE LOADS
CWIS in_sig vss 20f
CWIR in_rep vss 20f
CWOS out_sig vss 15f
CWOR out_rep vss 15f
CWGS gate_sig vss 5f
CWGR gate_rep vss 5f
.ends rgc_core
