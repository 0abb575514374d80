Runeye input-referred noise current density with the photodiode model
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
* Both sweeps start at 2.5 kHz so that their grids fall on 250 MHz, as in the noise bench.
noise v(outp, outn) ipd dec 20 2.5e3 1e9
setplot noise1
wrdata density.dat inoise_spectrum onoise_spectrum
noise v(outp, outn) ipd dec 20 2.5e3 250e6
let in_band_na = inoise_total * 1e9
echo "in_band_na = $&in_band_na"
.endc
.end
