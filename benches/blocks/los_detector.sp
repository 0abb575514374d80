Loss-of-signal detector reference per trim code, hysteresis, response to input and trim steps, supply current, gating of los and input capacitance
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* vcm comes from the corner, as the front end's output common mode at that corner
.param rsource = 1k

* SUPPLIES
* The detector has vdd to itself so that its own current can be read.
VDD vdd 0 {vdd}
VAUX aux 0 {vdd}
VDIG vdig 0 {vdd}

* BIAS
IREF aux ibias 20u
XBIAS ibias vbn vbs vbp aux 0 bias

* INPUTS
* Ideal threshold pair at the corner's common mode. The 1 k sources carry no DC current and
* let the AC run read the input capacitance. VSWEEP is the triangle of the code sweep and
* VDIFF the input of the later runs.
VCM cm 0 {vcm}
VSWEEP diff sweep pulse(-6m 18m 0.2u 2u 2u 0.2u 4.4u)
VDIFF sweep 0 dc 0 ac 1 pwl(0 0 1 0)
EINP thp_src cm diff 0 0.5
EINN thn_src cm diff 0 -0.5
RINP thp_src thp {rsource}
RINN thn_src thn {rsource}

* CONTROLS THROUGH KIT BUFFERS
* Each source is 0 or 1 and scaled to the supply in front of its buffer. The trim bits count
* up one code every 4.4 us of the sweep. VS0 to VS3 add the code sequence of the trim steps.
VT0 bit0 seq0 pulse(0 1 4.4u 1n 1n 4.399u 8.8u)
VT1 bit1 seq1 pulse(0 1 8.8u 1n 1n 8.799u 17.6u)
VT2 bit2 seq2 pulse(0 1 17.6u 1n 1n 17.599u 35.2u)
VT3 bit3 seq3 pulse(0 1 35.2u 1n 1n 35.199u 70.4u)
VS0 seq0 0 dc 0 pwl(0 0 1 0)
VS1 seq1 0 dc 0 pwl(0 0 1 0)
VS2 seq2 0 dc 0 pwl(0 0 1 0)
VS3 seq3 0 dc 0 pwl(0 0 1 0)
VDONE done_bit 0 dc 0 pwl(0 0 1 0)
ET0 t0_in 0 bit0 0 {vdd}
ET1 t1_in 0 bit1 0 {vdd}
ET2 t2_in 0 bit2 0 {vdd}
ET3 t3_in 0 bit3 0 {vdd}
EDONE done_in 0 done_bit 0 {vdd}
XBT0 t0_in 0 0 vdig vdig los_trim0 sky130_fd_sc_hd__buf_2
XBT1 t1_in 0 0 vdig vdig los_trim1 sky130_fd_sc_hd__buf_2
XBT2 t2_in 0 0 vdig vdig los_trim2 sky130_fd_sc_hd__buf_2
XBT3 t3_in 0 0 vdig vdig los_trim3 sky130_fd_sc_hd__buf_2
XBDONE done_in 0 0 vdig vdig done sky130_fd_sc_hd__buf_2

* DETECTOR AND ITS LOADS
XDUT thp thn los_trim0 los_trim1 los_trim2 los_trim3 done los los_raw vbn vbp vdd 0 los_detector
XRAWBUF los_raw 0 0 vdig vdig los_raw_buf sky130_fd_sc_hd__buf_1
CLOS los 0 20f

.control
* One thread a run: the runs go in parallel, one to a core, and ngspice's default of two
* OpenMP threads a run takes more CPU time for the same result.
set num_threads=1
save v(thp) v(thn) v(thp_src) v(los_raw) v(los) v(done) vdd#branch v(xdut.s1_p) v(xdut.s1_n) v(xdut.s2_p) v(xdut.s2_n)
save v(xdut.tail_in) v(xdut.tail_ref) v(xdut.tail2) v(xdut.tail3) v(xdut.mid) v(xdut.refp) v(xdut.refn) v(xdut.d3) v(xdut.src3)
save v(los_trim3) v(vbp)

* Vectors made before the first analysis live in the constant plot and outlast every run.
let half = @vdd[dc] / 2
let ref8 = 0
let ref6 = 0
let ref4 = 0
let level_a = 0
let level_b = 0
let low_v = 0
let high_v = 0
let below_v = 0
let above_v = 0
let ramp_low = 0
let ramp_high = 0
let ramp_time = 0
let ramp_top = 0
let ramp_fall = 0
let ramp_end = 0

* REFERENCE PER CODE
* done low, so no hysteresis. Each code gets a triangle from -6 to +18 mV and back at
* 12 mV/us, and the reference is the mean of the two crossings, which cancels the delay.
tran 2n 70.4u 0 10n
let vdiff = v(thp) - v(thn)
wrdata sweep.dat vdiff v(los_raw) v(los)

* the reference of code 8 centres the later runs
meas tran cross_up when v(los_raw) = $&half fall = 1 from = 35.2u to = 37.6u
meas tran cross_down when v(los_raw) = $&half rise = 1 from = 37.6u to = 39.6u
let ref8 = 0.5 * ((-6e-3 + 12e3 * (cross_up - 35.4e-6)) + (18e-3 - 12e3 * (cross_down - 37.6e-6)))

* and those of codes 4 and 6 place the trim steps
meas tran cross_up when v(los_raw) = $&half fall = 1 from = 17.6u to = 20.0u
meas tran cross_down when v(los_raw) = $&half rise = 1 from = 20.0u to = 22.0u
let ref4 = 0.5 * ((-6e-3 + 12e3 * (cross_up - 17.8e-6)) + (18e-3 - 12e3 * (cross_down - 20.0e-6)))
meas tran cross_up when v(los_raw) = $&half fall = 1 from = 26.4u to = 28.8u
meas tran cross_down when v(los_raw) = $&half rise = 1 from = 28.8u to = 30.8u
let ref6 = 0.5 * ((-6e-3 + 12e3 * (cross_up - 26.6e-6)) + (18e-3 - 12e3 * (cross_down - 28.8e-6)))

* code 8 held for the rest
alter @vsweep[pulse] = [ 0 0 0 1n 1n 1 2 ]
alter @vt0[pulse] = [ 0 0 0 1n 1n 1 2 ]
alter @vt1[pulse] = [ 0 0 0 1n 1n 1 2 ]
alter @vt2[pulse] = [ 0 0 0 1n 1n 1 2 ]
alter @vt3[pulse] = [ 1 1 0 1n 1n 1 2 ]

* INPUT CAPACITANCE
* Per side for a differential input at 10 MHz, with the input 5 mV above the reference
alter @vdiff[dc] = ref8 + 5e-3
ac lin 1 10e6 10e6
let pin_current = (v(thp_src) - v(thp)) / @rinp[resistance]
let cin = imag(pin_current / v(thp)) / (2 * pi * frequency)
echo "# cin_f" > cin.txt
echo "$&cin" >> cin.txt

* RESPONSE, SUPPLY CURRENT AND GATING
* With done low: a 5 mV step up and down centred on the reference, a move to 0.5 mV below it,
* then a 1 mV step up and down. done rises at 1.1 us with the input 2.5 mV above.
let low_v = ref8 - 2.5e-3
let high_v = ref8 + 2.5e-3
let below_v = ref8 - 0.5e-3
let above_v = ref8 + 0.5e-3
alter @vdiff[pwl] = [ 0 $&low_v 100e-9 $&low_v 100.1e-9 $&high_v 300e-9 $&high_v 300.1e-9 $&low_v 500e-9 $&low_v 500.1e-9 $&below_v 600e-9 $&below_v 600.1e-9 $&above_v 800e-9 $&above_v 800.1e-9 $&below_v 1000e-9 $&below_v 1000.1e-9 $&high_v ]
alter @vdone[pwl] = [ 0 0 1100e-9 0 1100.1e-9 1 ]
alter @vdiff[dc] = low_v
tran 0.2n 1300n
let idd = -i(VDD)
let vdiff = v(thp) - v(thn)
wrdata step.dat vdiff v(los_raw) v(los) v(done) idd v(xdut.s1_p) v(xdut.s1_n) v(xdut.s2_p) v(xdut.s2_n) v(xdut.tail_in) v(xdut.tail_ref) v(xdut.tail2) v(xdut.tail3) v(xdut.mid) v(xdut.refp) v(xdut.refn) v(xdut.d3) v(xdut.src3)

* HYSTERESIS
* done rises at 0.5 us with the input below the reference, then a ramp at 1 mV/us from 1 us
* up through the clear level and back down through the set level
let ramp_low = ref8 - 1.5e-3
let ramp_high = 1.6 * ref8 + 1.5e-3
let ramp_time = (ramp_high - ramp_low) / 1e3
let ramp_top = 1e-6 + ramp_time
let ramp_fall = ramp_top + 0.2e-6
let ramp_end = ramp_fall + ramp_time
alter @vdiff[pwl] = [ 0 $&ramp_low 1e-6 $&ramp_low $&ramp_top $&ramp_high $&ramp_fall $&ramp_high $&ramp_end $&ramp_low ]
alter @vdone[pwl] = [ 0 0 0.5e-6 0 0.5001e-6 1 ]
alter @vdiff[dc] = ramp_low
tran 2n $&ramp_end 0 20n
let idd = -i(VDD)
let vdiff = v(thp) - v(thn)
wrdata ramp.dat vdiff v(los_raw) v(los) v(done) idd
echo "$&ramp_top" > ramp_top.txt

* TRIM STEPS
* done low, a new code every 150 ns or more as in the FSM's search. Level A lies 0.75 mV below
* the reference of code 8, so los_raw starts high and falls after 8 to 4 and 8 to 6. Level B
* lies 0.75 mV above that of code 4, so it starts low and rises after 4 to 8 and 4 to 6. The
* moves back between them are not timed.
let level_a = ref8 - 0.75e-3
let level_b = ref4 + 0.75e-3
alter @vt3[pulse] = [ 0 0 0 1n 1n 1 2 ]
alter @vs3[pwl] = [ 0 1 400n 1 400.1n 0 550n 0 550.1n 1 800n 1 800.1n 0 950n 0 950.1n 1 1200n 1 1200.1n 0 1500n 0 1500.1n 1 1650n 1 1650.1n 0 ]
alter @vs2[pwl] = [ 0 0 400n 0 400.1n 1 550n 1 550.1n 0 800n 0 800.1n 1 950n 1 950.1n 0 1200n 0 1200.1n 1 1500n 1 1500.1n 0 1650n 0 1650.1n 1 ]
alter @vs1[pwl] = [ 0 0 800n 0 800.1n 1 950n 1 950.1n 0 1900n 0 1900.1n 1 2050n 1 2050.1n 0 ]
alter @vdiff[pwl] = [ 0 $&level_a 1200n $&level_a 1200.1n $&level_b ]
alter @vdone[pwl] = [ 0 0 1 0 ]
alter @vdiff[dc] = level_a
tran 0.2n 2200n
let vdiff = v(thp) - v(thn)
wrdata trim.dat vdiff v(los_raw) v(los_trim3) v(xdut.refp) v(xdut.refn) v(xdut.s1_p) v(xdut.s1_n) v(xdut.s2_p) v(xdut.s2_n) v(xdut.mid) v(vbp)
echo "# level_a level_b" > trim_levels.txt
echo "$&level_a $&level_b" >> trim_levels.txt
.endc
.end
