.subckt comparator inp inn clk en out vbn vdd vss

* ENABLE AND CLOCK GATING
* enable inverter, minimum size
Xen_inv_p en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xen_inv_n en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* clk AND en holds the latch in reset while disabled
Xgate_nand_pa clk_nand clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xgate_nand_pb clk_nand en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xgate_nand_na clk_nand clk gate_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xgate_nand_nb gate_mid en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* sized for the latch tail and four precharge gates
Xgate_inv_p clk_latch clk_nand vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xgate_inv_n clk_latch clk_nand vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58

* INPUT SWITCHES
* Transmission gates open the inputs while en is low, so that the gain stage's followers see
* only their diffusions and not the preamplifier pair's 160 um2 of gate during reception.
Xin_p_n inp_gate en inp vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58    ; lvt, a standard gate is near off at 0.88 V and 1.65 V
Xin_p_p inp_gate en_b inp vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58    ; wide, the pair's gate charges through it
Xin_n_n inn_gate en inn vss sky130_fd_pr__nfet_01v8_lvt w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xin_n_p inn_gate en_b inn vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=0.35 ad=11.6 as=11.6 pd=80.58 ps=80.58

* TAIL BIAS SWITCH
* The tail gate is switched instead of placing a series switch in the tail, because the
* tail keeps only about 0.27 V across it at ss_cold with a 0.88 V input common mode.
Xbias_pass_n tail_gate en vbn vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xbias_pass_p tail_gate en_b vbn vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xbias_off tail_gate en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* PREAMPLIFIER
Xpre_tail pre_tail tail_gate vss vss sky130_fd_pr__nfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58    ; 6 x 10 uA from vbn, the bias diode's length

* input pair, four fingers a side for a common-centroid layout
Xpre_inp_0 pre_n inp_gate pre_tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58    ; 160 um2 a side for about 0.6 mV, l=2 halves the drain area of an l=1 pair of that area, lvt for tail headroom
Xpre_inp_1 pre_n inp_gate pre_tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xpre_inp_2 pre_n inp_gate pre_tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xpre_inp_3 pre_n inp_gate pre_tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xpre_inn_0 pre_p inn_gate pre_tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xpre_inn_1 pre_p inn_gate pre_tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xpre_inn_2 pre_p inn_gate pre_tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xpre_inn_3 pre_p inn_gate pre_tail vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

* poly loads, four segments a side to interleave
Xpre_load_n_0 vdd load_n_1 vss sky130_fd_pr__res_high_po w=1.41 l=20    ; about 20 kohm a side for a gain near 10 to 12
Xpre_load_n_1 load_n_1 load_n_2 vss sky130_fd_pr__res_high_po w=1.41 l=20
Xpre_load_n_2 load_n_2 load_n_3 vss sky130_fd_pr__res_high_po w=1.41 l=20
Xpre_load_n_3 load_n_3 pre_n vss sky130_fd_pr__res_high_po w=1.41 l=20
Xpre_load_p_0 vdd load_p_1 vss sky130_fd_pr__res_high_po w=1.41 l=20
Xpre_load_p_1 load_p_1 load_p_2 vss sky130_fd_pr__res_high_po w=1.41 l=20
Xpre_load_p_2 load_p_2 load_p_3 vss sky130_fd_pr__res_high_po w=1.41 l=20
Xpre_load_p_3 load_p_3 pre_p vss sky130_fd_pr__res_high_po w=1.41 l=20

* STRONGARM LATCH
Xsa_tail sa_tail clk_latch vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair, long for matching since there is ample time to decide
Xsa_in_set set_x pre_p sa_tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xsa_in_reset reset_x pre_n sa_tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cross-coupled pair, 0.3 um long for matching
Xsa_n_set set_n reset_n set_x vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsa_n_reset reset_n set_n reset_x vss sky130_fd_pr__nfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsa_p_set set_n reset_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xsa_p_reset reset_n set_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58

* precharge of outputs and internal nodes, small because reset has 50 ns
Xsa_pre_set set_n clk_latch vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsa_pre_reset reset_n clk_latch vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsa_pre_set_x set_x clk_latch vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xsa_pre_reset_x reset_x clk_latch vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* OUTPUT BUFFERS
* Minimum inverters load the latch nodes equally. Tying the SR latch straight to set_n
* and reset_n made its load depend on the held state, and at ff_hot the latch then
* repeated its previous decision for a 1.7 mV input.
Xbuf_set_p set set_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xbuf_set_n set set_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xbuf_reset_p reset reset_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xbuf_reset_n reset reset_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* SR LATCH
* NOR pair, series PMOS doubled in width
* out = nor(reset, out_b)
Xsr_out_pa sr_out_mid reset vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xsr_out_pb out out_b sr_out_mid vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xsr_out_na out reset vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsr_out_nb out out_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* out_b = nor(set, out)
Xsr_outb_pa sr_outb_mid set vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xsr_outb_pb out_b out sr_outb_mid vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
Xsr_outb_na out_b set vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xsr_outb_nb out_b out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends comparator
