.subckt los_detector thp thn los_trim0 los_trim1 los_trim2 los_trim3 done los los_raw vbn vbp vdd vss

* REFERENCE UNIT CURRENTS
* One vbp unit a device, 1 uA each, so the step is one unit times the tap resistance.
XMU0 src0 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58        ; bit 0, one unit
XMU1A src1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58       ; bit 1, two units
XMU1B src1 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU2A src2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58       ; bit 2, four units
XMU2B src2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU2C src2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU2D src2 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU3A src3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58       ; bit 3, eight units
XMU3B src3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU3C src3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU3D src3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU3E src3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU3F src3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU3G src3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMU3H src3 vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMUNA refn_hi vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58    ; two units on the n side put code 0 two steps below zero
XMUNB refn_hi vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMUCA mid vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58        ; three units lift mid with the others to 20 uA
XMUCB mid vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMUCC mid vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* TRIM STEERING
* A bit that is low sends its units straight to mid, so the current in the common resistor,
* and with it the reference pair's common mode, does not move with the code.
XIT0P trim_b0 los_trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  ; minimum inverter for the switch that needs the complement
XIT0N trim_b0 los_trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIT1P trim_b1 los_trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIT1N trim_b1 los_trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIT2P trim_b2 los_trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIT2N trim_b2 los_trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIT3P trim_b3 los_trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIT3N trim_b3 los_trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSW0P refp_hi trim_b0 src0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; full gate drive, drop far below the units' headroom
XSW0M mid los_trim0 src0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSW1P refp_hi trim_b1 src1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSW1M mid los_trim1 src1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSW2P refp_hi trim_b2 src2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSW2M mid los_trim2 src2 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSW3P refp_hi trim_b3 src3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSW3M mid los_trim3 src3 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* REFERENCE DIVIDER
* Each side runs hi - Rb - lo - Ra - mid with identical segments, three in parallel for Ra and
* eight in parallel for Rb, so (Ra + Rb) / Ra = 11/8 whatever the sheet resistance.
XRAP0 refp_lo mid vss sky130_fd_pr__res_high_po w=1.41 l=11.4      ; 2.85 k a segment, Ra = 0.95 k for 0.95 mV a unit
XRAP1 refp_lo mid vss sky130_fd_pr__res_high_po w=1.41 l=11.4
XRAP2 refp_lo mid vss sky130_fd_pr__res_high_po w=1.41 l=11.4
XRBP0 refp_hi refp_lo vss sky130_fd_pr__res_high_po w=1.41 l=11.4
XRBP1 refp_hi refp_lo vss sky130_fd_pr__res_high_po w=1.41 l=11.4
XRBP2 refp_hi refp_lo vss sky130_fd_pr__res_high_po w=1.41 l=11.4
XRBP3 refp_hi refp_lo vss sky130_fd_pr__res_high_po w=1.41 l=11.4
XRBP4 refp_hi refp_lo vss sky130_fd_pr__res_high_po w=1.41 l=11.4
XRBP5 refp_hi refp_lo vss sky130_fd_pr__res_high_po w=1.41 l=11.4
XRBP6 refp_hi refp_lo vss sky130_fd_pr__res_high_po w=1.41 l=11.4
XRBP7 refp_hi refp_lo vss sky130_fd_pr__res_high_po w=1.41 l=11.4
XRAN0 refn_lo mid vss sky130_fd_pr__res_high_po w=1.41 l=11.4
XRAN1 refn_lo mid vss sky130_fd_pr__res_high_po w=1.41 l=11.4
XRAN2 refn_lo mid vss sky130_fd_pr__res_high_po w=1.41 l=11.4
XRBN0 refn_hi refn_lo vss sky130_fd_pr__res_high_po w=1.41 l=11.4
XRBN1 refn_hi refn_lo vss sky130_fd_pr__res_high_po w=1.41 l=11.4
XRBN2 refn_hi refn_lo vss sky130_fd_pr__res_high_po w=1.41 l=11.4
XRBN3 refn_hi refn_lo vss sky130_fd_pr__res_high_po w=1.41 l=11.4
XRBN4 refn_hi refn_lo vss sky130_fd_pr__res_high_po w=1.41 l=11.4
XRBN5 refn_hi refn_lo vss sky130_fd_pr__res_high_po w=1.41 l=11.4
XRBN6 refn_hi refn_lo vss sky130_fd_pr__res_high_po w=1.41 l=11.4
XRBN7 refn_hi refn_lo vss sky130_fd_pr__res_high_po w=1.41 l=11.4
XRCM0 mid cm1 vss sky130_fd_pr__res_high_po w=1.41 l=51.6         ; four 11.9 k segments, 20 uA puts mid near 0.95 V
XRCM1 cm1 cm2 vss sky130_fd_pr__res_high_po w=1.41 l=51.6
XRCM2 cm2 cm3 vss sky130_fd_pr__res_high_po w=1.41 l=51.6
XRCM3 cm3 vss vss sky130_fd_pr__res_high_po w=1.41 l=51.6

* HYSTERESIS TAPS
* The reference pair's gates take the lo taps, or the hi taps while hyst is high. The
* switches carry no DC current, so their resistance does not enter the ratio.
XTLPN refp hyst_b refp_lo vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; no DC current, the size only sets the settling of the pair's gate
XTLPP refp hyst refp_lo vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; the nfet is weak at 0.95 V on 1.65 V
XTHPN refp hyst refp_hi vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTHPP refp hyst_b refp_hi vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTLNN refn hyst_b refn_lo vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTLNP refn hyst refn_lo vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTHNN refn hyst refn_hi vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTHNP refn hyst_b refn_hi vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* FIRST STAGE
* Signal pair on thp/thn and reference pair on refp/refn into one pair of loads, each pair
* with its own tail, so s1_p - s1_n follows (thp - thn) - (refp - refn).
XMINP0 s1_n thp tail_in vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58   ; 80 um2 a side, 0.6 mV a device, lvt for the tail at 0.88 V common mode
XMINP1 s1_n thp tail_in vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMINN0 s1_p thn tail_in vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMINN1 s1_p thn tail_in vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMRFP0 s1_p refp tail_ref vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58  ; 240 um2 a side, driven from 1 k so its gate costs nothing
XMRFP1 s1_p refp tail_ref vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMRFP2 s1_p refp tail_ref vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMRFP3 s1_p refp tail_ref vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMRFP4 s1_p refp tail_ref vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMRFP5 s1_p refp tail_ref vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMRFN0 s1_n refn tail_ref vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMRFN1 s1_n refn tail_ref vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMRFN2 s1_n refn tail_ref vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMRFN3 s1_n refn tail_ref vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMRFN4 s1_n refn tail_ref vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMRFN5 s1_n refn tail_ref vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMTIN tail_in vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58          ; one vbn unit, 10 uA
XMTRF tail_ref vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRL1P0 vdd l1p1 vss sky130_fd_pr__res_high_po w=1.41 l=54.3          ; four 12.5 k segments, 0.5 V drop at 10 uA
XRL1P1 l1p1 l1p2 vss sky130_fd_pr__res_high_po w=1.41 l=54.3
XRL1P2 l1p2 l1p3 vss sky130_fd_pr__res_high_po w=1.41 l=54.3
XRL1P3 l1p3 s1_p vss sky130_fd_pr__res_high_po w=1.41 l=54.3
XRL1N0 vdd l1n1 vss sky130_fd_pr__res_high_po w=1.41 l=54.3
XRL1N1 l1n1 l1n2 vss sky130_fd_pr__res_high_po w=1.41 l=54.3
XRL1N2 l1n2 l1n3 vss sky130_fd_pr__res_high_po w=1.41 l=54.3
XRL1N3 l1n3 s1_n vss sky130_fd_pr__res_high_po w=1.41 l=54.3

* SECOND STAGE
XM2P0 s2_n s1_p tail2 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58     ; 40 um2 a side, its offset divided by the first stage's gain of about 5.7
XM2P1 s2_n s1_p tail2 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM2N0 s2_p s1_n tail2 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM2N1 s2_p s1_n tail2 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMT2 tail2 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58             ; 10 uA
XRL2P0 vdd l2p1 vss sky130_fd_pr__res_high_po w=1.41 l=109.8         ; four 25 k segments, 0.5 V drop at 5 uA
XRL2P1 l2p1 l2p2 vss sky130_fd_pr__res_high_po w=1.41 l=109.8
XRL2P2 l2p2 l2p3 vss sky130_fd_pr__res_high_po w=1.41 l=109.8
XRL2P3 l2p3 s2_p vss sky130_fd_pr__res_high_po w=1.41 l=109.8
XRL2N0 vdd l2n1 vss sky130_fd_pr__res_high_po w=1.41 l=109.8
XRL2N1 l2n1 l2n2 vss sky130_fd_pr__res_high_po w=1.41 l=109.8
XRL2N2 l2n2 l2n3 vss sky130_fd_pr__res_high_po w=1.41 l=109.8
XRL2N3 l2n3 s2_n vss sky130_fd_pr__res_high_po w=1.41 l=109.8

* THIRD STAGE
* Mirror-loaded pair, o3 rises with s2_p - s2_n
XM3P d3 s2_p tail3 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XM3N o3 s2_n tail3 vss sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMT3A tail3 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58            ; two units, 20 uA to slew o3
XMT3B tail3 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XML3D d3 d3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58         ; lvt, a standard pfet needs about 1.2 V of Vsg and pushes the pair into triode
XML3O o3 d3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* OUTPUT STAGE
* The pfet is twice the mirror device, so it matches the 20 uA sink with the pair balanced.
* o4 is high while thp - thn is below the reference.
XM4P o4 o3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58        ; short, o3 slews onto its gate
XM4NA o4 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4NB o4 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* LOGIC
XIRBP raw_b o4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  ; minimum, o4 swings rail to rail
XIRBN raw_b o4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIRWP los_raw raw_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94  ; drives the FSM's buffer and two gates
XIRWN los_raw raw_b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* los = nand(raw_b, done), high until done
XLSPA los raw_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94     ; drives the pin
XLSPB los done vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XLSNA los raw_b los_mid vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94
XLSNB los_mid done vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94

* hyst = los_raw and done
XHBPA hyst_b los_raw vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  ; minimum, drives four tap switch gates
XHBPB hyst_b done vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XHBNA hyst_b los_raw hyst_mid vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XHBNB hyst_mid done vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XHYP hyst hyst_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26  ; minimum
XHYN hyst hyst_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* ESTIMATED WIRE LOADS
CWMID mid vss 10f
CWRP refp vss 5f
CWRN refn vss 5f
CWS1P s1_p vss 5f
CWS1N s1_n vss 5f
CWS2P s2_p vss 5f
CWS2N s2_n vss 5f
CWTIN tail_in vss 3f
CWTRF tail_ref vss 3f
CWO3 o3 vss 3f
CWO4 o4 vss 3f
CWRAW los_raw vss 5f
CWLOS los vss 5f
.ends los_detector
