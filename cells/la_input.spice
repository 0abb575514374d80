.subckt la_input inp inn thp thn trim0 trim1 trim2 trim3 round outp outn vbn vdd vss

* SIGNAL PAIR
XMSP outn inp tail_sig vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.25 nf=4 ad=11.6 as=11.6 pd=42.3 ps=42.3    ; the gain stage's pair, the load the front end was designed for
XMSN outp inn tail_sig vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.25 nf=4 ad=11.6 as=11.6 pd=42.3 ps=42.3
XMTS tail_sig vbn vss vss sky130_fd_pr__nfet_01v8 w=60 l=1 nf=6 ad=17.4 as=17.4 pd=63.5 ps=63.5            ; 15 units of vbn, 150 uA

* THRESHOLD PAIR
XMHP outp thp tail_thr vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.25 nf=4 ad=11.6 as=11.6 pd=42.3 ps=42.3    ; same device and current as the signal pair, so both see one gm
XMHN outn thn tail_thr vss sky130_fd_pr__nfet_01v8_lvt w=40 l=0.25 nf=4 ad=11.6 as=11.6 pd=42.3 ps=42.3
XMTH tail_thr vbn vss vss sky130_fd_pr__nfet_01v8 w=60 l=1 nf=6 ad=17.4 as=17.4 pd=63.5 ps=63.5

* LOADS
XRLP vdd outp vss sky130_fd_pr__res_high_po w=1.41 l=7.5     ; 2 k, 0.3 V at 150 uA, gain near 3
XRLN vdd outn vss sky130_fd_pr__res_high_po w=1.41 l=7.5

* TRIM SWITCHES
* A set bit steers its units from vdd to outn and raises outp - outn. Eight units on outp
* balance code 8. A clear bit keeps its units running into vdd, so that no sink collapses and
* a bit change during the search does not dump a discharged node onto outn.
XSW0 outn trim0 sink0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSD0 vdd trim0_b sink0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSW1 outn trim1 sink1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSD1 vdd trim1_b sink1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSW2 outn trim2 sink2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSD2 vdd trim2_b sink2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSW3 outn trim3 sink3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSD3 vdd trim3_b sink3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSWR outp vdd sink_ref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42     ; always on, for the same drain voltage as the bits
XSWH outp round sink_half vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSDH vdd round_b sink_half vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* BIT INVERTERS
XITRIM0P trim0_b trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XITRIM0N trim0_b trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XITRIM1P trim1_b trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XITRIM1N trim1_b trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XITRIM2P trim2_b trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XITRIM2N trim2_b trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XITRIM3P trim3_b trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XITRIM3N trim3_b trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIROUNDP round_b round vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
XIROUNDN round_b round vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42

* TRIM REFERENCE
* The units mirror a diode of seven units fed with one vbn unit through a pfet mirror, so each
* carries a seventh of it at every corner, 1.5 uA with the mirror's own gain. Mirrored straight
* from vbn, the w=1 l=2 unit moved from 1.29 to 1.77 uA between ss_cold and ff_hot.
XMRN trim_p vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58      ; one vbn unit, 10 uA
XMRP trim_p trim_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58    ; low-threshold, leaves the vbn unit 0.7 V at ss_cold
XMRQ trim_bias trim_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XUD_0 trim_bias trim_bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUD_1 trim_bias trim_bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUD_2 trim_bias trim_bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUD_3 trim_bias trim_bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUD_4 trim_bias trim_bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUD_5 trim_bias trim_bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUD_6 trim_bias trim_bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCTB trim_bias vss sky130_fd_pr__cap_mim_m3_1 w=5 l=5    ; 50 fF, holds trim_bias against the steering switches

* TRIM UNITS
* One unit is 1/gm of the signal pair times about 1 mV at tt. Every unit is its own
* w=1 instance: an 8-finger w=8 device carried about 15 % more per finger in a scratch
* operating-point run.
XU0_0 sink0 trim_bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU1_0 sink1 trim_bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU1_1 sink1 trim_bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU2_0 sink2 trim_bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU2_1 sink2 trim_bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU2_2 sink2 trim_bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU2_3 sink2 trim_bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU3_0 sink3 trim_bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU3_1 sink3 trim_bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU3_2 sink3 trim_bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU3_3 sink3 trim_bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU3_4 sink3 trim_bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU3_5 sink3 trim_bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU3_6 sink3 trim_bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XU3_7 sink3 trim_bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUR_0 sink_ref trim_bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUR_1 sink_ref trim_bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUR_2 sink_ref trim_bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUR_3 sink_ref trim_bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUR_4 sink_ref trim_bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUR_5 sink_ref trim_bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUR_6 sink_ref trim_bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUR_7 sink_ref trim_bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XUH sink_half trim_bias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58    ; half a unit, twice the length

* ESTIMATED WIRE LOADS
CWOP outp vss 10f
CWON outn vss 10f
CWTS tail_sig vss 5f
CWTH tail_thr vss 5f
.ends la_input
