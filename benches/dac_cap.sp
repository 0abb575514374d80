Runeye trim DAC output capacitance on in_sig at mid-code, outputs held at the RGC input level
.include cells/bias.spice
.include cells/rgc_core.spice

VDD vdd 0 {vdd}
.include benches/include/midcode.sp

* FRONT-END COPY FOR THE INPUT LEVEL
* A second DAC drives a copy of the core on its own bias, as in the front end, so that
* its operating point gives in_sig at this corner.
IREF_LEVEL vdd level_ibias 20u
XBIAS_LEVEL level_ibias level_vbn level_vbs level_vbp vdd 0 bias
XCORE_LEVEL level_sig level_rep level_out_sig level_out_rep level_vbs vdd vdd 0 rgc_core
XDAC_LEVEL d0 d1 d2 d3 d4 d5 f0 f1 f2 round_coarse round_fine test level_sig level_rep level_vbp vdd 0 dac

* DAC UNDER TEST
IREF vdd ibias 20u
XBIAS ibias vbn vbs vbp vdd 0 bias
XDAC d0 d1 d2 d3 d4 d5 f0 f1 f2 round_coarse round_fine test iout_sig iout_rep vbp vdd 0 dac
VSIG iout_sig 0 dc 0.7 ac 1
VREP iout_rep 0 dc 0.7

.control
* One thread a run: the runs go in parallel, one to a core, and ngspice's default of two
* OpenMP threads a run takes more CPU time for the same result.
set num_threads=1
op
let level = v(level_sig)
echo "hold_v = $&level"
alter vsig dc = $&level
alter vrep dc = $&level

* A capacitor on iout_sig draws its current out of the source's positive node, so the
* source's own current has a negative imaginary part.
ac lin 11 90e6 110e6
let cap = -imag(i(vsig)) / (2 * pi * real(frequency))
wrdata dac_cap.dat cap
.endc
.end
