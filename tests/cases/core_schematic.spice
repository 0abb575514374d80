* rgc_core in its schematic form, device sizes as in cells/
.subckt rgc_core in_sig in_rep out_sig out_rep vbs vdd vss
XM1S out_sig gate_sig in_sig vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=4 ad=11.6 as=11.6 pd=42.3 ps=42.3    ; M1
XMBS gate_sig in_sig boost_sig vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=2 ad=5.8 as=5.8 pd=21.2 ps=21.2
XRBS1 vdd rb_mid_sig vss sky130_fd_pr__res_high_po w=1.41 l=5.3
XRBS2 rb_mid_sig gate_sig vss sky130_fd_pr__res_high_po w=1.41 l=5.3
XMSS in_sig vbs sink_sig vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=11.6 as=11.6 pd=42.3 ps=42.3
XM1R out_rep gate_rep in_rep vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=4 ad=11.6 as=11.6 pd=42.3 ps=42.3
XMBR gate_rep in_rep boost_rep vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 nf=2 ad=5.8 as=5.8 pd=21.2 ps=21.2
XRBR1 vdd rb_mid_rep vss sky130_fd_pr__res_high_po w=1.41 l=5.3
XRBR2 rb_mid_rep gate_rep vss sky130_fd_pr__res_high_po w=1.41 l=5.3
XMSR in_rep vbs sink_rep vss sky130_fd_pr__nfet_01v8 w=40 l=1 nf=4 ad=11.6 as=11.6 pd=42.3 ps=42.3
.ends rgc_core
