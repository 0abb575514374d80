.subckt to_cmos inp inn los done data decision vbn vdd vss

* INPUT PAIR
* The la_stage outputs sit 0.3 V below vdd, so the pair's tail sits near the middle of the
* supply. A plain mirror load could not pull its output below the tail, so both branches are
* mirrored to a push-pull output that swings from rail to rail.
XMIP dp inp tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58     ; small gate on the last la_stage
XMIN dn inn tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT tail vbn vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 nf=2 ad=4.64 as=4.64 pd=17.2 ps=17.2    ; 4 units of vbn, 40 uA

* MIRRORS TO THE OUTPUT
* The pfets are low-threshold. A standard pfet of l=0.3 needs 1.26 V of Vsg at 20 uA at
* ss_cold, which pulled dp and dn down onto the pair's tail and left the pair in triode.
* Lengths above the minimum raise the output resistance and with it the gain to ota.
XMDP dp dp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMDN dn dn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMUP ota dp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58      ; sources the inp branch's current
XMCP nd dn vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMND nd nd vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 ad=0.44 as=0.44 pd=3.58 ps=3.58
XMDO ota nd vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.3 ad=0.44 as=0.44 pd=3.58 ps=3.58      ; sinks the inn branch's current

* INVERTERS TO DECISION
* The first inverter's threshold sits at the middle of ota's swing, so that rising and falling
* edges take the same time. It does not match the level where ota rests with the inputs
* balanced, and the gap shows as an offset that the trim removes.
XI1P ota_b ota vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XI1N ota_b ota vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI2P decision ota_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94    ; drives the FSM's buffer and the squelch gate
XI2N decision ota_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* SQUELCH
XILP los_b los vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XILN los_b los vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* data_b = nand(decision, done, los_b)
XNAP data_b decision vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNBP data_b done vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNCP data_b los_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XNAN data_b decision nand_1 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1    ; three in series, three times the unit width
XNBN nand_1 done nand_2 vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1
XNCN nand_2 los_b vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.37 as=0.37 pd=3.1 ps=3.1

* pin driver
XIDP data data_b vdd vdd sky130_fd_pr__pfet_01v8 w=3.36 l=0.15 ad=0.97 as=0.97 pd=7.3 ps=7.3    ; about 20 fF of pin
XIDN data data_b vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

* ESTIMATED WIRE LOADS
CWOTA ota vss 3f
CWDEC decision vss 5f
CWDB data_b vss 3f
CWT tail vss 3f
.ends to_cmos
