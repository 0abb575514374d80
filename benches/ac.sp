Runeye transimpedance and bandwidth with the photodiode model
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
ac dec 40 1e5 1e10
let zt = mag(v(outp) - v(outn))
wrdata ac.dat zt
.endc
.end
