Runeye PRBS7 eye at 300 Mb/s, 100 uA peak to peak, after power-up calibration
.include cells/runeye.spice
.include benches/include/frontend.sp
.include benches/include/logic.sp
.include benches/include/prbs7_300m.sp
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
save v(vdd) v(outp) v(outn) v(done) v(in_sig) v(xdut.xcore.gate_sig) v(xdut.xlai.tail_sig) v(data) v(los)
* Steps are capped between edges, and ngspice shortens them at every clock and data edge.
tran 10p 3.23u 0 250p
let vdiff = v(outp) - v(outn)
let rb_drop = v(vdd) - v(xdut.xcore.gate_sig)
let out_cm = 0.5 * (v(outp) + v(outn))
wrdata eye.dat vdiff v(done) v(in_sig) v(xdut.xcore.gate_sig) rb_drop out_cm v(xdut.xlai.tail_sig) v(data) v(los)
.endc
.end
