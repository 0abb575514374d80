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
XRAP0 refp_lo mid vss sky130_fd_pr__res_high_po w=1.41 l=10.0      ; 2.5 k a segment, Ra = 0.84 k, about 1 mV a unit with the pairs' gm ratio
XRAP1 refp_lo mid vss sky130_fd_pr__res_high_po w=1.41 l=10.0
XRAP2 refp_lo mid vss sky130_fd_pr__res_high_po w=1.41 l=10.0
XRBP0 refp_hi refp_lo vss sky130_fd_pr__res_high_po w=1.41 l=10.0
XRBP1 refp_hi refp_lo vss sky130_fd_pr__res_high_po w=1.41 l=10.0
XRBP2 refp_hi refp_lo vss sky130_fd_pr__res_high_po w=1.41 l=10.0
XRBP3 refp_hi refp_lo vss sky130_fd_pr__res_high_po w=1.41 l=10.0
XRBP4 refp_hi refp_lo vss sky130_fd_pr__res_high_po w=1.41 l=10.0
XRBP5 refp_hi refp_lo vss sky130_fd_pr__res_high_po w=1.41 l=10.0
XRBP6 refp_hi refp_lo vss sky130_fd_pr__res_high_po w=1.41 l=10.0
XRBP7 refp_hi refp_lo vss sky130_fd_pr__res_high_po w=1.41 l=10.0
XRAN0 refn_lo mid vss sky130_fd_pr__res_high_po w=1.41 l=10.0
XRAN1 refn_lo mid vss sky130_fd_pr__res_high_po w=1.41 l=10.0
XRAN2 refn_lo mid vss sky130_fd_pr__res_high_po w=1.41 l=10.0
XRBN0 refn_hi refn_lo vss sky130_fd_pr__res_high_po w=1.41 l=10.0
XRBN1 refn_hi refn_lo vss sky130_fd_pr__res_high_po w=1.41 l=10.0
XRBN2 refn_hi refn_lo vss sky130_fd_pr__res_high_po w=1.41 l=10.0
XRBN3 refn_hi refn_lo vss sky130_fd_pr__res_high_po w=1.41 l=10.0
XRBN4 refn_hi refn_lo vss sky130_fd_pr__res_high_po w=1.41 l=10.0
XRBN5 refn_hi refn_lo vss sky130_fd_pr__res_high_po w=1.41 l=10.0
XRBN6 refn_hi refn_lo vss sky130_fd_pr__res_high_po w=1.41 l=10.0
XRBN7 refn_hi refn_lo vss sky130_fd_pr__res_high_po w=1.41 l=10.0
XRCM0 mid cm1 vss sky130_fd_pr__res_high_po w=1.41 l=51.6         ; four 11.9 k segments, 20 uA puts mid near 0.95 V
XRCM1 cm1 cm2 vss sky130_fd_pr__res_high_po w=1.41 l=51.6
XRCM2 cm2 cm3 vss sky130_fd_pr__res_high_po w=1.41 l=51.6
XRCM3 cm3 vss vss sky130_fd_pr__res_high_po w=1.41 l=51.6

* HYSTERESIS TAPS
* The reference pair's gates take the lo taps, or the hi taps while hyst is high. The
* switches carry no DC current, so their resistance does not enter the ratio.
XTLPN refp hyst_b refp_lo vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; lvt and wide, the switch and the pair's 1.5 pF gate set the settling after a code change
XTLPP refp hyst refp_lo vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58   ; both halves are weak at 0.95 V on 1.65 V, lvt carries it
XTHPN refp hyst refp_hi vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTHPP refp hyst_b refp_hi vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XTLNN refn hyst_b refn_lo vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTLNP refn hyst refn_lo vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
XTHNN refn hyst refn_hi vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XTHNP refn hyst_b refn_hi vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* FIRST STAGE
* Signal pair on thp/thn and reference pair on refp/refn into one pair of loads, each pair
* with its own tail, so s1_p - s1_n follows (thp - thn) - (refp - refn).
XMINP0 s1_n thp tail_in vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58   ; 80 um2 a side, 0.6 mV a device, lvt for the tail at 0.88 V common mode
XMINP1 s1_n thp tail_in vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMINN0 s1_p thn tail_in vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMINN1 s1_p thn tail_in vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMRFP0 s1_p refp tail_ref vss sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58  ; 240 um2 a side, driven from about 1 k, so its gate costs little time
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
XMTINA tail_in vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; four vbn units, 40 uA for 12.5 k loads
XMTINB tail_in vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTINC tail_in vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTIND tail_in vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTRFA tail_ref vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTRFB tail_ref vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTRFC tail_ref vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTRFD tail_ref vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRL1P s1_p vdd vss sky130_fd_pr__res_high_po w=1.41 l=54.3   ; 12.5 k, 0.5 V drop at 40 uA
XRL1N s1_n vdd vss sky130_fd_pr__res_high_po w=1.41 l=54.3

* SECOND STAGE
XM2P0 s2_n s1_p tail2 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58     ; 40 um2 a side, its offset divided by the first stage's gain
XM2P1 s2_n s1_p tail2 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM2N0 s2_p s1_n tail2 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XM2N1 s2_p s1_n tail2 vss sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMT2A tail2 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58   ; four units, 40 uA
XMT2B tail2 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT2C tail2 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT2D tail2 vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRL2P s2_p vdd vss sky130_fd_pr__res_high_po w=1.41 l=109.8   ; 25 k, 0.5 V drop at 20 uA
XRL2N s2_n vdd vss sky130_fd_pr__res_high_po w=1.41 l=109.8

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
