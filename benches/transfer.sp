Runeye DC transfer from photocurrent to differential output, mid-code, calibration off
.include cells/runeye.spice
.include benches/include/frontend.sp
.include benches/include/midcode.sp

VDD vdd 0 {vdd}
IREF vdd ibias 20u
IPD 0 pd dc 0

.control
* One thread a run: the runs go in parallel, one to a core, and ngspice's default of two
* OpenMP threads a run takes more CPU time for the same result.
set num_threads=1
dc IPD -300u 300u 1u
let vdiff = v(outp) - v(outn)
let out_cm = 0.5 * (v(outp) + v(outn))
wrdata transfer.dat vdiff v(in_sig) out_cm
.endc
.end
