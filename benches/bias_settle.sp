Runeye drawn bias block alone, settling after the supply and bias ramp with the front end as its load
.include cells/rgc_core.spice
.include cells/gain_stage.spice
.include cells/dac.spice
.include cells/comparator.spice
.include cells/threshold.spice
.include cells/la_input.spice
.include cells/la_stage.spice
.include cells/to_cmos.spice
.include cells/los_detector.spice

.param t_ramp = 200n
* The lines are settled to well inside the band by 1 us at the slowest corner. The post
* script checks that the last quarter of the run is flat.
.param t_stop = 1.2u
.csparam t_stop = {t_stop}

VDD vdd 0 pwl(0 0 {t_ramp} {vdd})
IREF vdd ibias pwl(0 0 {t_ramp} 20u)
XBIAS ibias vbn vbs vbp vdd 0 bias

* PHOTODIODE MODEL, dark
CPD pd vdd 0.5p
RPD pd in_sig 20

* FRONT END
.include benches/include/midcode.sp
XCORE in_sig in_rep out_sig out_rep vbs vdd vdd 0 rgc_core
XGAIN out_sig out_rep outp outn vbn vdd 0 gain_stage
XDAC d0 d1 d2 d3 d4 d5 f0 f1 f2 round_coarse round_fine test in_sig in_rep vbp vdd 0 dac

* Comparator enabled with its clock low and the threshold in fast mode, as during
* calibration. Both enables take vdd, not the include's cmp_en, which is low.
XCMP outp outn cmp_clk vdd cmp_out vbn vdd 0 comparator
XTH outp outn thp thn vdd vdd 0 threshold

* RECEIVER
XLAI outp outn thp thn la_trim0 la_trim1 la_trim2 la_trim3 test la1p la1n vbn vdd 0 la_input
XLA1 la1p la1n la2p la2n vbn vdd 0 la_stage
XLA2 la2p la2n la3p la3n vbn vdd 0 la_stage
XCMOS la3p la3n los done data decision vbn vdd 0 to_cmos
XLOS thp thn los_trim0 los_trim1 los_trim2 los_trim3 done los los_raw vbn vbp vdd 0 los_detector

* Bias wires to the other blocks, the analog top's estimates
CWB1 vbn 0 45f
CWB2 vbs 0 15f
CWB3 vbp 0 20f

.control
* One thread a run: the runs go in parallel, one to a core, and ngspice's default of two
* OpenMP threads a run takes more CPU time for the same result.
set num_threads=1
save v(vbn) v(vbs) v(vbp)
tran 1n $&t_stop 0 1n
wrdata bias_settle.dat v(vbn) v(vbs) v(vbp)
.endc
.end
