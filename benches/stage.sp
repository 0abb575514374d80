Runeye drawn gain stage alone, driven through the RGC's loads and loaded by the receiver
.include cells/bias.spice
.include cells/comparator.spice
.include cells/threshold.spice
.include cells/la_input.spice

.param cwell_extra = 0

VDD vdd 0 {vdd}
IREF vdd ibias 20u
XBIAS ibias vbn vbs vbp vdd 0 bias

* RGC OUTPUT
* RD as drawn in the core, carrying the M1 current, with the signal as an AC current
* into each load node
XRDP1 vdd rd_mid_p 0 sky130_fd_pr__res_high_po w=2.85 l=9.16
XRDP2 rd_mid_p in_p 0 sky130_fd_pr__res_high_po w=2.85 l=9.16
XRDN1 vdd rd_mid_n 0 sky130_fd_pr__res_high_po w=2.85 l=9.16
XRDN2 rd_mid_n in_n 0 sky130_fd_pr__res_high_po w=2.85 l=9.16
IM1P in_p 0 dc 186u ac 0.5
IM1N in_n 0 dc 186u ac 0.5 180

XGAIN in_p in_n outp outn vbn vdd 0 gain_stage

* RECEIVER LOAD
* Comparator disabled and threshold slow, as during reception. la_input at trim code 8.
VCLK cmp_clk 0 0
VEN cmp_en 0 0
XCMP outp outn cmp_clk cmp_en cmp_out vbn vdd 0 comparator
XTH outp outn thp thn cmp_en vdd 0 threshold
VTRIM3 trim3 0 {vdd}
XLAI outp outn thp thn 0 0 0 trim3 0 la1p la1n vbn vdd 0 la_input
CWP outp 0 10f
CWN outn 0 10f

* Rest of the old deep n-well estimate, zero unless set with --at cwell_extra=...
CXP outp vdd {cwell_extra}
CXN outn vdd {cwell_extra}

.control
* One thread a run: the runs go in parallel, one to a core, and ngspice's default of two
* OpenMP threads a run takes more CPU time for the same result.
set num_threads=1
op
let out_cm = (v(outp) + v(outn)) / 2
echo "out_cm_v = $&out_cm"
ac dec 40 1e5 1e10
let gain = mag(v(outp) - v(outn))
wrdata stage.dat gain
.endc
.end
