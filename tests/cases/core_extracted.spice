* rgc_core in the flat form of an extraction: renamed devices, one a finger,
* drain and source swapped on some, continuation lines and wire capacitances
.subckt rgc_core in_sig in_rep out_sig out_rep vbs vdd vss
X0 out_sig gate_sig in_sig vss sky130_fd_pr__nfet_01v8_lvt ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=0.15
X1 in_sig gate_sig out_sig vss sky130_fd_pr__nfet_01v8_lvt ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=0.15
X2 out_rep gate_rep in_rep vss sky130_fd_pr__nfet_01v8_lvt ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=0.15
X3 in_rep gate_rep out_rep vss sky130_fd_pr__nfet_01v8_lvt ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=0.15
X4 out_rep gate_rep in_rep vss sky130_fd_pr__nfet_01v8_lvt ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=0.15
X5 in_rep gate_rep out_rep vss sky130_fd_pr__nfet_01v8_lvt ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=0.15
X6 out_sig gate_sig in_sig vss sky130_fd_pr__nfet_01v8_lvt ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=0.15
X7 in_sig gate_sig out_sig vss sky130_fd_pr__nfet_01v8_lvt ad=2.9 pd=20.58
+ as=2.9 ps=20.58 w=10 l=0.15
X8 gate_sig in_sig boost_sig vss sky130_fd_pr__nfet_01v8_lvt ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=0.15
X9 boost_sig in_sig gate_sig vss sky130_fd_pr__nfet_01v8_lvt ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=0.15
X10 gate_rep in_rep boost_rep vss sky130_fd_pr__nfet_01v8_lvt ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=0.15
X11 boost_rep in_rep gate_rep vss sky130_fd_pr__nfet_01v8_lvt ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=0.15
X12 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt ad=2.9 pd=20.58 as=2.9 ps=20.58 w=10 l=0.15
X13 vdd rb_mid_sig vss sky130_fd_pr__res_high_po_1p41 l=5.3
X14 rb_mid_sig gate_sig vss sky130_fd_pr__res_high_po_1p41 l=5.3
X15 vdd rb_mid_rep vss sky130_fd_pr__res_high_po_1p41 l=5.3
X16 rb_mid_rep gate_rep vss sky130_fd_pr__res_high_po_1p41 l=5.3
C0 in_sig vss 21.4f
C1 in_rep vss 21.6f
C2 out_sig gate_sig 1.3f
C3 gate_sig vss 2.1f
.ends
