.subckt la_stage inp inn outp outn vbn vdd vss

* PAIR AND LOADS
XMPP outn inp tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=9.16 ps=9.16    ; gm/Id near 14 at 60 uA, 5.5 fF of gate for the stage ahead
XMPN outp inn tail vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=2.32 as=2.32 pd=9.16 ps=9.16
XRLP vdd outp vss sky130_fd_pr__res_high_po w=1.41 l=20.5                                          ; 5 k, 0.3 V drop at 60 uA for a gain near 4
XRLN vdd outn vss sky130_fd_pr__res_high_po w=1.41 l=20.5
XMT tail vbn vss vss sky130_fd_pr__nfet_01v8 w=48 l=1 nf=6 ad=13.9 as=13.9 pd=51.5 ps=51.5          ; 12 units of vbn, 120 uA

* ESTIMATED WIRE LOADS
CWOP outp vss 5f
CWON outn vss 5f
CWT tail vss 3f
.ends la_stage
