Runeye input-referred noise current with the photodiode model
.include cells/runeye.spice
.include benches/include/frontend.sp
.include benches/include/midcode.sp

VDD vdd 0 {vdd}
IREF vdd ibias 20u
IPD 0 pd dc 0 ac 1


.control
* One thread a run: the runs go in parallel, one to a core, and ngspice's default of two
* OpenMP threads a run takes more CPU time for the same result.
set num_threads=1
op
source benches/include/print_op.ctl
* one summary point a decade gives every source's integrated share in noise2
* The sweep starts at 2.5 kHz so that a whole number of decades ends exactly on 250 MHz,
* since ngspice stops a decade sweep at its last grid point below the stop frequency.
noise v(outp, outn) ipd dec 20 2.5e3 250e6 1
setplot noise1
let last = length(frequency) - 1
let stop_mhz = frequency[last] / 1e6
echo "noise_stop_mhz = $&stop_mhz"
setplot noise2
let in_rms_na = inoise_total * 1e9
echo "in_rms_na = $&in_rms_na"
print all > noise_sources.txt
.endc
.end
