Runeye power-up calibration with the FSM, trimmed and untrimmed offset, supply current
.include cells/runeye.spice
.include benches/include/frontend.sp
.include benches/include/logic.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* POWER-UP, HELD IN RESET: mid-code with the comparator and the half-step unit off
* SLEEP AND WAKE: supply and bias ramp down, then up again, with reset released at the end
* of the second ramp; the digital supply of the FSM side stays up
.param t_ramp = 200n
.param t_sleep = 1u
.param t_wake = 1.1u
.param t_release = {t_wake + t_ramp}
.param input_ua = 0

VDD vdd 0 pwl(0 0 {t_ramp} {vdd} {t_sleep} {vdd} {t_sleep + 50n} 0 {t_wake} 0 {t_release} {vdd})
IREF vdd ibias pwl(0 0 {t_ramp} 20u {t_sleep} 20u {t_sleep + 50n} 0 {t_wake} 0 {t_release} 20u)
VDIG vdig 0 {vdd}

* DARK PHOTODIODE, with an optional known input current for rounding runs
IPD 0 pd dc {input_ua * 1u}

.control
save v(vdd) v(outp) v(outn) v(in_sig) v(xdut.xcore.gate_sig) v(xload.tail) v(clk_buf) v(rst_buf) v(done) i(VDD)
+ v(d0) v(d1) v(d2) v(d3) v(d4) v(d5)
tran 0.2n 3u
let vdiff = v(outp) - v(outn)
let rb_drop = v(vdd) - v(xdut.xcore.gate_sig)
let out_cm = 0.5 * (v(outp) + v(outn))
let idd = -i(VDD)
wrdata calibration.dat vdiff v(clk_buf) v(rst_buf) v(done) idd v(in_sig) v(xdut.xcore.gate_sig) rb_drop out_cm v(xload.tail)
+ v(d0) v(d1) v(d2) v(d3) v(d4) v(d5)
.endc
.end
