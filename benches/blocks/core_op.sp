RGC core device currents at the zero trim, schematic, in the front end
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
op
let m1_sig_ua = @m.xdut.xcore.xm1s.msky130_fd_pr__nfet_01v8_lvt[id] * 1e6
let m1_rep_ua = @m.xdut.xcore.xm1r.msky130_fd_pr__nfet_01v8_lvt[id] * 1e6
let mb_sig_ua = @m.xdut.xcore.xmbs.msky130_fd_pr__nfet_01v8_lvt[id] * 1e6
let mb_rep_ua = @m.xdut.xcore.xmbr.msky130_fd_pr__nfet_01v8_lvt[id] * 1e6
let ms_sig_ua = @m.xdut.xcore.xmss.msky130_fd_pr__nfet_01v8[id] * 1e6
let ms_rep_ua = @m.xdut.xcore.xmsr.msky130_fd_pr__nfet_01v8[id] * 1e6
echo "m1_sig_ua = $&m1_sig_ua"
echo "m1_rep_ua = $&m1_rep_ua"
echo "mb_sig_ua = $&mb_sig_ua"
echo "mb_rep_ua = $&mb_rep_ua"
echo "ms_sig_ua = $&ms_sig_ua"
echo "ms_rep_ua = $&ms_rep_ua"
.endc
.end
