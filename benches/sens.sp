Runeye receiver at 5 uA peak to peak PRBS7, 300 Mb/s, light from calibration done, then dark
.include cells/runeye.spice
.include benches/include/frontend.sp
.include benches/include/logic.sp
.include benches/include/prbs7_sens.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* WAKE: supply and bias ramp together, reset released at the end of the ramp;
* the digital supply of the FSM side stays up
.param t_ramp = 200n
.param t_release = {t_ramp}
.param t_hold = 1

VDD vdd 0 pwl(0 0 {t_ramp} {vdd})
IREF vdd ibias pwl(0 0 {t_ramp} 20u)
VDIG vdig 0 {vdd}

.control
* One thread a run: the runs go in parallel, one to a core, and ngspice's default of two
* OpenMP threads a run takes more CPU time for the same result.
set num_threads=1
save v(done) v(data) v(los)
* Steps are capped at 1 ns between edges, as in the cal bench, and ngspice shortens them at every
* clock and data edge. data is judged only at its crossings, so it needs no finer grid.
tran 10p 4.8u 0 1n
wrdata sens.dat v(done) v(data) v(los)
.endc
.end
