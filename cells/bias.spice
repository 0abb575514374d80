.subckt bias ibias vbn vbs vbp vdd vss

* NMOS REFERENCE
XMNREF ibias ibias vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=2 ad=2.3 as=2.3 pd=9.2 ps=9.2      ; 20 uA, two vbn units of 10 uA per 4 um, 0.11 V saturation voltage at ss_cold
XCNREF vbn vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10                                              ; about 0.2 pF
XRFN ibias vbn vss sky130_fd_pr__res_high_po w=0.69 l=20.1                                      ; 10 k with the 0.2 pF, filters reference noise off vbn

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
XRS0 sink_ref rs1 vss sky130_fd_pr__res_high_po w=2.85 l=5.32                                    ; twenty RSS segments of the core in series, ten times its 1.5 k
XRS1 rs1 rs2 vss sky130_fd_pr__res_high_po w=2.85 l=5.32
XRS2 rs2 rs3 vss sky130_fd_pr__res_high_po w=2.85 l=5.32
XRS3 rs3 rs4 vss sky130_fd_pr__res_high_po w=2.85 l=5.32
XRS4 rs4 rs5 vss sky130_fd_pr__res_high_po w=2.85 l=5.32
XRS5 rs5 rs6 vss sky130_fd_pr__res_high_po w=2.85 l=5.32
XRS6 rs6 rs7 vss sky130_fd_pr__res_high_po w=2.85 l=5.32
XRS7 rs7 rs8 vss sky130_fd_pr__res_high_po w=2.85 l=5.32
XRS8 rs8 rs9 vss sky130_fd_pr__res_high_po w=2.85 l=5.32
XRS9 rs9 rs10 vss sky130_fd_pr__res_high_po w=2.85 l=5.32
XRS10 rs10 rs11 vss sky130_fd_pr__res_high_po w=2.85 l=5.32
XRS11 rs11 rs12 vss sky130_fd_pr__res_high_po w=2.85 l=5.32
XRS12 rs12 rs13 vss sky130_fd_pr__res_high_po w=2.85 l=5.32
XRS13 rs13 rs14 vss sky130_fd_pr__res_high_po w=2.85 l=5.32
XRS14 rs14 rs15 vss sky130_fd_pr__res_high_po w=2.85 l=5.32
XRS15 rs15 rs16 vss sky130_fd_pr__res_high_po w=2.85 l=5.32
XRS16 rs16 rs17 vss sky130_fd_pr__res_high_po w=2.85 l=5.32
XRS17 rs17 rs18 vss sky130_fd_pr__res_high_po w=2.85 l=5.32
XRS18 rs18 rs19 vss sky130_fd_pr__res_high_po w=2.85 l=5.32
XRS19 rs19 vss vss sky130_fd_pr__res_high_po w=2.85 l=5.32
XCSREF vbs vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10                                             ; keeps sink noise off vbs

* DAC UNIT REFERENCE
* Sixteen units at 16 uA rather than eight at 8 uA. About 140 unit gates of the DAC and the
* LOS detector hang on vbp, and after power-up this current sets how fast vbp comes down.
XMN2A vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=1 ad=0.93 as=0.93 pd=7 ps=7                 ; 8 uA each
XMN2B vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=1 ad=0.93 as=0.93 pd=7 ps=7
XMPUA vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.6 ps=2.6               ; sixteen DAC units as diode, 1 uA each
XMPUB vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.6 ps=2.6
XMPUC vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.6 ps=2.6
XMPUD vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.6 ps=2.6
XMPUE vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.6 ps=2.6
XMPUF vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.6 ps=2.6
XMPUG vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.6 ps=2.6
XMPUH vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.6 ps=2.6
XMPUI vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.6 ps=2.6
XMPUJ vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.6 ps=2.6
XMPUK vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.6 ps=2.6
XMPUL vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.6 ps=2.6
XMPUM vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.6 ps=2.6
XMPUN vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.6 ps=2.6
XMPUO vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.6 ps=2.6
XMPUP vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.6 ps=2.6
XCPREF vbp vdd sky130_fd_pr__cap_mim_m3_1 w=10 l=10                                             ; holds vbp against switch kickback

* START-UP PULL-DOWN ON VBP
* The DAC gates hold vbp near vdd through the supply ramp, far above its working level.
* A replica unit works against 0.30 to 0.43 uA from vbn. While vbp is high the replica
* loses, kick goes high and XMKN pulls vbp down. In operation the replica can carry its
* full 1 uA, so kick stays low and XMKN is off.
XMKR kick_det vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.6 ps=2.6          ; one DAC unit
XMKS kick_det vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42     ; under half a unit at every corner
XMKIP kick kick_det vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58       ; inverter, l=1 keeps its through current small
XMKIN kick kick_det vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMKN vbp kick vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58          ; with the 16 uA reference, brings ss_hot under 400 ns (bias wake failure note)
.ends bias
