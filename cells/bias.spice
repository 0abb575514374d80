.subckt bias ibias vbn vbs vbp vdd vss

* NMOS REFERENCE
XMNREF ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.3 as=2.3 pd=9.2 ps=9.2      ; 20 uA, two vbn units of 10 uA per 4 um, 0.11 V saturation voltage at ss_cold
XCNREF vbn vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10                                              ; about 0.2 pF
XRFN ibias vbn vss sky130_fd_pr__res_high_po w=1 l=29.6                                         ; 10 k with the 0.2 pF, filters reference noise off vbn

* PMOS MIRROR FOR THE SINK REFERENCE
XMN1 pmir vbn vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.3 as=2.3 pd=9.2 ps=9.2             ; 20 uA
XMP0A pmir pmir vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.5 as=1.5 pd=10.6 ps=10.6             ; ten 2 uA units as diode
XMP0B pmir pmir vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.5 as=1.5 pd=10.6 ps=10.6
XMP0C pmir pmir vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.5 as=1.5 pd=10.6 ps=10.6
XMP0D pmir pmir vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.5 as=1.5 pd=10.6 ps=10.6
XMP0E pmir pmir vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.5 as=1.5 pd=10.6 ps=10.6
XMP0F pmir pmir vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.5 as=1.5 pd=10.6 ps=10.6
XMP0G pmir pmir vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.5 as=1.5 pd=10.6 ps=10.6
XMP0H pmir pmir vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.5 as=1.5 pd=10.6 ps=10.6
XMP0I pmir pmir vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.5 as=1.5 pd=10.6 ps=10.6
XMP0J pmir pmir vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.5 as=1.5 pd=10.6 ps=10.6
XMP1A vbs pmir vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.5 as=1.5 pd=10.6 ps=10.6              ; eleven units, 22 uA into the sink copy
XMP1B vbs pmir vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.5 as=1.5 pd=10.6 ps=10.6
XMP1C vbs pmir vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.5 as=1.5 pd=10.6 ps=10.6
XMP1D vbs pmir vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.5 as=1.5 pd=10.6 ps=10.6
XMP1E vbs pmir vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.5 as=1.5 pd=10.6 ps=10.6
XMP1F vbs pmir vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.5 as=1.5 pd=10.6 ps=10.6
XMP1G vbs pmir vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.5 as=1.5 pd=10.6 ps=10.6
XMP1H vbs pmir vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.5 as=1.5 pd=10.6 ps=10.6
XMP1I vbs pmir vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.5 as=1.5 pd=10.6 ps=10.6
XMP1J vbs pmir vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.5 as=1.5 pd=10.6 ps=10.6
XMP1K vbs pmir vdd vdd sky130_fd_pr__pfet_01v8 w=5 l=1 ad=1.5 as=1.5 pd=10.6 ps=10.6

* INPUT SINK COPY
XMSREF vbs vbs sink_ref vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.2 as=1.2 pd=8.6 ps=8.6           ; one tenth of MS, so the RGC sinks carry ten times its 22 uA
XRS0 sink_ref rs1 vss sky130_fd_pr__res_high_po w=2 l=7.99                                       ; ten RSS segments in series
XRS1 rs1 rs2 vss sky130_fd_pr__res_high_po w=2 l=7.99
XRS2 rs2 rs3 vss sky130_fd_pr__res_high_po w=2 l=7.99
XRS3 rs3 rs4 vss sky130_fd_pr__res_high_po w=2 l=7.99
XRS4 rs4 rs5 vss sky130_fd_pr__res_high_po w=2 l=7.99
XRS5 rs5 rs6 vss sky130_fd_pr__res_high_po w=2 l=7.99
XRS6 rs6 rs7 vss sky130_fd_pr__res_high_po w=2 l=7.99
XRS7 rs7 rs8 vss sky130_fd_pr__res_high_po w=2 l=7.99
XRS8 rs8 rs9 vss sky130_fd_pr__res_high_po w=2 l=7.99
XRS9 rs9 vss vss sky130_fd_pr__res_high_po w=2 l=7.99
XCSREF vbs vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10                                             ; keeps sink noise off vbs

* DAC UNIT REFERENCE
XMN2 vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=1 ad=0.93 as=0.93 pd=7 ps=7                 ; 8 uA
XMPUA vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.6 ps=2.6               ; eight DAC units as diode
XMPUB vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.6 ps=2.6
XMPUC vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.6 ps=2.6
XMPUD vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.6 ps=2.6
XMPUE vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.6 ps=2.6
XMPUF vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.6 ps=2.6
XMPUG vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.6 ps=2.6
XMPUH vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.6 ps=2.6
XCPREF vbp vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10                                             ; holds vbp against switch kickback

* ESTIMATED WIRE LOADS
CWN vbn vss 20f
CWS vbs vss 20f
CWP vbp vss 20f
.ends bias
