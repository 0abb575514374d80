Runeye calibration at a wake with the FSM, trimmed and untrimmed offset, supply current
.include cells/runeye.spice
.include benches/include/frontend.sp
.include benches/include/logic.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* WAKE: supply and bias ramp together and reset is released at the end of the ramp, so
* the first comparisons see the bias as it settles. The digital supply of the FSM side
* stays up. Reset is asserted again after the trimmed offset has been read, and the
* untrimmed offset is read while it is held (zero trim, comparator and rounding off).
.param t_ramp = 200n
.param t_release = {t_ramp}
.param t_hold = 2.75u
.param input_ua = 0

VDD vdd 0 pwl(0 0 {t_ramp} {vdd})
IREF vdd ibias pwl(0 0 {t_ramp} 20u)
VDIG vdig 0 {vdd}

* DARK PHOTODIODE, with an optional known input current for rounding runs
IPD 0 pd dc {input_ua * 1u}

.control
* One thread a run: the runs go in parallel, one to a core, and ngspice's default of two
* OpenMP threads a run takes more CPU time for the same result.
set num_threads=1
save v(vdd) v(outp) v(outn) v(in_sig) v(xdut.xcore.gate_sig) v(xdut.xlai.tail_sig) v(clk_buf) v(rst_buf) v(done) i(VDD)
+ v(cmp_clk) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(f0) v(f1) v(f2)
+ v(la_trim0) v(la_trim1) v(la_trim2) v(la_trim3) v(los_trim0) v(los_trim1) v(los_trim2) v(los_trim3) v(los) v(data)
* Steps are capped between edges, and ngspice shortens them at every clock and data edge.
tran 0.2n 3.05u 0 1n
let vdiff = v(outp) - v(outn)
let rb_drop = v(vdd) - v(xdut.xcore.gate_sig)
let out_cm = 0.5 * (v(outp) + v(outn))
let idd = -i(VDD)
wrdata calibration.dat vdiff v(clk_buf) v(rst_buf) v(done) idd v(in_sig) v(xdut.xcore.gate_sig) rb_drop out_cm v(xdut.xlai.tail_sig)
+ v(cmp_clk) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(f0) v(f1) v(f2)
+ v(la_trim0) v(la_trim1) v(la_trim2) v(la_trim3) v(los_trim0) v(los_trim1) v(los_trim2) v(los_trim3) v(los) v(data)
.endc
.end
