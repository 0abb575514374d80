.subckt gain_stage inp inn outp outn vbn vdd vss

* PAIR AND LOADS
XMPP drain_n inp tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.25 nf=4 ad=11.6 as=11.6 pd=42.3 ps=42.3  ; L=0.25 has the lower Vth at ss_cold
XMPN drain_p inn tail vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.25 nf=4 ad=11.6 as=11.6 pd=42.3 ps=42.3
XRLN1 vdd drain_n vss sky130_fd_pr__res_high_po w=2.85 l=5.76                                        ; 400 as two 800 segments in parallel, 0.1 V drop keeps the follower outputs up
XRLN2 vdd drain_n vss sky130_fd_pr__res_high_po w=2.85 l=5.76
XRLP1 vdd drain_p vss sky130_fd_pr__res_high_po w=2.85 l=5.76
XRLP2 vdd drain_p vss sky130_fd_pr__res_high_po w=2.85 l=5.76
XMT tail vbn vss vss sky130_fd_pr__nfet_01v8 w=200 l=1 nf=20 ad=58 as=58 pd=212 ps=212              ; 50 units of vbn, 0.5 mA

* FOLLOWERS IN DEEP N-WELL
* Each follower has its own p-well, tapped to its source. The p-well to deep n-well
* junction has no element here: Magic extracts it as a capacitance to vdd.
XMFP vdd drain_p outp outp sky130_fd_pr__nfet_01v8_lvt w=60 l=0.25 nf=6 ad=17.4 as=17.4 pd=63.5 ps=63.5  ; body tied to source, low current density
XMFN vdd drain_n outn outn sky130_fd_pr__nfet_01v8_lvt w=60 l=0.25 nf=6 ad=17.4 as=17.4 pd=63.5 ps=63.5
XMSP outp vbn vss vss sky130_fd_pr__nfet_01v8 w=48 l=1 nf=6 ad=13.9 as=13.9 pd=51.5 ps=51.5           ; 120 uA sink
XMSN outn vbn vss vss sky130_fd_pr__nfet_01v8 w=48 l=1 nf=6 ad=13.9 as=13.9 pd=51.5 ps=51.5
.ends gain_stage
