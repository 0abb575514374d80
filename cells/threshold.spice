.subckt threshold inp inn thp thn fast vdd vss

* RC SECTIONS
XRP inp thp vss sky130_fd_pr__res_high_po w=0.69 l=192          ; 91 k, no DC current so its mismatch adds no offset
XRN inn thn vss sky130_fd_pr__res_high_po w=0.69 l=192
XCP thp vss sky130_fd_pr__cap_mim_m3_1 w=28.2 l=28.2             ; 1.6 pF, with the gates of la_input and los_detector about 200 ns in the top at tt
XCN thn vss sky130_fd_pr__cap_mim_m3_1 w=28.2 l=28.2

* FAST CONTROL
XFINVP fast_b fast vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94    ; drives 11 um2 of switch gate
XFINVN fast_b fast vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* BYPASS SWITCHES
* Both halves are low-threshold, because at ss_cold the common mode of 0.88 V leaves the
* nfet 0.77 V of gate drive and a standard pfet little more than its threshold. Together
* they are about 1 k at ss_cold, which with the source's 400 ohm keeps tau_fast near 4 ns.
XSPN inp fast thp vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=2 ad=4.64 as=4.64 pd=17.2 ps=17.2
XSPP inp fast_b thp vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=2 ad=4.64 as=4.64 pd=17.2 ps=17.2    ; carries most of the current at ff_hot
XSNN inn fast thn vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=2 ad=4.64 as=4.64 pd=17.2 ps=17.2
XSNP inn fast_b thn vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 nf=2 ad=4.64 as=4.64 pd=17.2 ps=17.2

* ESTIMATED WIRE LOADS
CWTP thp vss 10f
CWTN thn vss 10f
CWFB fast_b vss 2f
.ends threshold
