Runeye loss-of-signal levels on a slow ramp of mean photocurrent after calibration
.include cells/runeye.spice
.include benches/include/frontend.sp
.include benches/include/logic.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* WAKE: supply and bias ramp together, reset released at the end of the ramp;
* the digital supply of the FSM side stays up
.param t_ramp = 200n
.param t_release = {t_ramp}
.param t_hold = 1

VDD vdd 0 pwl(0 0 {t_ramp} {vdd})
IREF vdd ibias pwl(0 0 {t_ramp} 20u)
VDIG vdig 0 {vdd}

* RAMP, up and down once after calibration is done; VIPD reads the photocurrent
.param t_start = 2.4u
.param t_rise = 2u
.param i_peak = 3u
IPD 0 pd_src pwl(0 0 {t_start} 0 {t_start + t_rise} {i_peak} {t_start + 2 * t_rise} 0)
VIPD pd_src pd 0

.control
* One thread a run: the runs go in parallel, one to a core, and ngspice's default of two
* OpenMP threads a run takes more CPU time for the same result.
set num_threads=1
save v(done) v(los) v(outp) v(outn) v(xdut.thp) v(xdut.thn) i(VIPD)
tran 1n 6.5u 0 2n
let vdiff = v(outp) - v(outn)
let thdiff = v(xdut.thp) - v(xdut.thn)
let ipd = i(VIPD)
wrdata ramp.dat v(done) v(los) vdiff thdiff ipd
.endc
.end
