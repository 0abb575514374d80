Runeye drawn RGC core alone, with the photodiode model and its front-end neighbours
.include cells/bias.spice
.include cells/dac.spice
.include cells/gain_stage.spice

VDD vdd 0 {vdd}
IREF vdd ibias 20u
XBIAS ibias vbn vbs vbp vdd 0 bias

* PHOTODIODE MODEL (current source, 0.5 pF, 20 ohm)
IPD 0 pd dc 0 ac 1
CPD pd vdd 0.5p
RPD pd in_sig 20

XCORE in_sig in_rep out_sig out_rep vbs vdd vdd 0 rgc_core

* TRIM DAC AT ZERO TRIM, CALIBRATION OFF
.include benches/include/midcode.sp
XDAC d0 d1 d2 d3 d4 d5 f0 f1 f2 round_coarse round_fine test in_sig in_rep vbp vdd 0 dac

* GAIN STAGE, LOADED BY THE NEXT STAGE ON ITS OWN SUPPLY
XGAIN out_sig out_rep outp outn vbn vdd 0 gain_stage
VLOAD vload 0 {vdd}
ILOADREF vload load_ibias 20u
XLOADBIAS load_ibias load_vbn load_vbs load_vbp vload 0 bias
XLOAD outp outn load_outp load_outn load_vbn vload 0 gain_stage

* Wires between the blocks, the same estimates as the analog top's
CWDS in_sig 0 6f
CWDR in_rep 0 6f
CWP outp 0 10f
CWN outn 0 10f
CWB1 vbn 0 30f
CWB2 vbs 0 15f
CWB3 vbp 0 15f

.control
* One thread a run: the runs go in parallel, one to a core, and ngspice's default of two
* OpenMP threads a run takes more CPU time for the same result.
set num_threads=1
ac dec 40 1e5 1e10
let zt = mag(v(out_sig) - v(out_rep))
wrdata core.dat zt
.endc
.end
