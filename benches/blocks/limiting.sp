Limiting amplifier chain: gain, bandwidth, trim, rounding, 300 Mb/s delay, threshold time constants, squelch and supply current
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* vcm comes from the corner, as the front end's out_cm_v at that corner
.param rsource = 400

* SUPPLIES
* The chain under test has vdd to itself. The copy for the trim ramps, the bias and the
* control buffers have their own sources.
VDD vdd 0 {vdd}
VDDB vddb 0 {vdd}
VAUX aux 0 {vdd}
VDIG vdig 0 {vdd}

* BIAS
IREF aux ibias 20u
XBIAS ibias vbn vbs vbp aux 0 bias

* CONTROLS
* Each enters through 50 ohm and a kit buffer, as the FSM's outputs do in the top.
VT0 t0_src 0 dc 0
RT0 t0_src t0_pad 50
CT0 t0_pad 0 20f
XBT0 t0_pad 0 0 vdig vdig trim0 sky130_fd_sc_hd__buf_2
VT1 t1_src 0 dc 0
RT1 t1_src t1_pad 50
CT1 t1_pad 0 20f
XBT1 t1_pad 0 0 vdig vdig trim1 sky130_fd_sc_hd__buf_2
VT2 t2_src 0 dc 0
RT2 t2_src t2_pad 50
CT2 t2_pad 0 20f
XBT2 t2_pad 0 0 vdig vdig trim2 sky130_fd_sc_hd__buf_2
VT3 t3_src 0 dc 0
RT3 t3_src t3_pad 50
CT3 t3_pad 0 20f
XBT3 t3_pad 0 0 vdig vdig trim3 sky130_fd_sc_hd__buf_2
VRND rnd_src 0 dc 0
RRND rnd_src rnd_pad 50
CRND rnd_pad 0 20f
XBRND rnd_pad 0 0 vdig vdig round sky130_fd_sc_hd__buf_2

* fast low, done high and los low until the control section changes them
VFAST fast_src 0 pwl(0 0 1u 0)
RFAST fast_src fast_pad 50
CFAST fast_pad 0 20f
XBFAST fast_pad 0 0 vdig vdig fast sky130_fd_sc_hd__buf_2
VDONE done_src 0 pwl(0 {vdd} 30n {vdd} 30.1n 0 40n 0 40.1n {vdd})
RDONE done_src done_pad 50
CDONE done_pad 0 20f
XBDONE done_pad 0 0 vdig vdig done sky130_fd_sc_hd__buf_2
VLOS los_src 0 pwl(0 0 22n 0 22.1n {vdd} 30n {vdd} 30.1n 0)
RLOS los_src los_pad 50
CLOS los_pad 0 20f
XBLOS los_pad 0 0 vdig vdig los sky130_fd_sc_hd__buf_2

* INPUT
* Follower outputs of the front end: about 400 ohm and 60 fF each. The control section sets
* the waveform of each run.
VCM cm 0 {vcm}
VDIFF diff 0 dc 0 ac 1 pwl(0 0 1u 0)
EINP inp_src cm diff 0 0.5
EINN inn_src cm diff 0 -0.5
RINP inp_src inp {rsource}
RINN inn_src inn {rsource}
CINP inp 0 60f
CINN inn 0 60f

* CHAIN UNDER TEST
XTHR inp inn thp thn fast vdd 0 threshold
XLAI inp inn thp thn trim0 trim1 trim2 trim3 round la1p la1n vbn vdd 0 la_input
XLS1 la1p la1n la2p la2n vbn vdd 0 la_stage
XLS2 la2p la2n la3p la3n vbn vdd 0 la_stage
XTOC la3p la3n los done data decision vbn vdd 0 to_cmos
XDECBUF decision 0 0 vdig vdig decision_buf sky130_fd_sc_hd__buf_1
CDATA data 0 20f

* COPY FOR THE TRIM RAMPS
* The threshold passes DC, so a slow ramp through it would show nothing. This copy holds its
* threshold pair at the common mode, as the shorted threshold does during calibration. The
* ramps are transients because signoff runs ngspice in HSPICE compatibility, where a DC sweep
* of this circuit took about 700 iterations a point.
VSWEEP sweep 0 dc 0 pwl(0 -20m 800n 20m)
ESP sp_src cm sweep 0 0.5
ESN sn_src cm sweep 0 -0.5
RSP sp_src sp {rsource}
RSN sn_src sn {rsource}
XLAIB sp sn cm cm trim0 trim1 trim2 trim3 round lb1p lb1n vbn vddb 0 la_input
XLS1B lb1p lb1n lb2p lb2n vbn vddb 0 la_stage
XLS2B lb2p lb2n lb3p lb3n vbn vddb 0 la_stage
XTOCB lb3p lb3n los done datab decisionb vbn vddb 0 to_cmos
XDECBUFB decisionb 0 0 vdig vdig decisionb_buf sky130_fd_sc_hd__buf_1
CDATAB datab 0 20f

.control
* One thread a run: the runs go in parallel, one to a core, and ngspice's default of two
* OpenMP threads a run takes more CPU time for the same result.
set num_threads=1
save v(vdd) v(inp) v(inn) v(thp) v(thn) v(la1p) v(la1n) v(la2p) v(la2n) v(la3p) v(la3n) v(decision) v(data)
save v(done) v(los) v(fast) v(sweep) v(decisionb) v(lb3p) v(lb3n) i(VDD)
save v(xlai.tail_sig) v(xlai.tail_thr) v(xls1.tail) v(xls2.tail) v(xtoc.tail) v(xtoc.ota)
set wr_singlescale
let vhigh = 0
let level = 0
let codev = 0
let half = 0
let code = 0
let trial = 0

* OPERATING POINT AT CODE 8
op
let vhigh = v(vdd)
let half = vhigh / 2
alter vt3 dc = $&vhigh
op
echo "# name volts" > op.txt
foreach node inp thp la1p la1n la2p la2n la3p la3n decision xlai.tail_sig xlai.tail_thr xls1.tail xls2.tail xtoc.tail xtoc.ota
  let level = v($node)
  echo "$node $&level" >> op.txt
end
let level = -i(VDD)
echo "idd_op $&level" >> op.txt

* SMALL-SIGNAL GAIN AND BANDWIDTH
ac dec 20 1e5 1e10
let vin = v(inp) - v(inn)
let out1 = v(la1p) - v(la1n)
let out2 = v(la2p) - v(la2n)
let out3 = v(la3p) - v(la3n)
wrdata ac.dat real(vin) imag(vin) real(out1) imag(out1) real(out2) imag(out2) real(out3) imag(out3)

* TRIM CODES
* A ramp of 40 mV in 800 ns for every code with round low, and for codes 4, 8 and 12 with
* round high. The rows of all ramps go to one file, each tagged with its code and round level.
set appendwrite
foreach rnd 0 1
  let level = $rnd * vhigh
  alter vrnd dc = $&level
  foreach b3 0 1
    let level = $b3 * vhigh
    alter vt3 dc = $&level
    foreach b2 0 1
      let level = $b2 * vhigh
      alter vt2 dc = $&level
      foreach b1 0 1
        let level = $b1 * vhigh
        alter vt1 dc = $&level
        foreach b0 0 1
          let level = $b0 * vhigh
          alter vt0 dc = $&level
          let codev = 8 * $b3 + 4 * $b2 + 2 * $b1 + $b0
          if $rnd = 0 | (codev = 4 | codev = 8 | codev = 12)
            tran 1n 800n 0 2n
            let codecol = 0 * v(sweep) + codev
            let roundcol = 0 * v(sweep) + $rnd
            let stage3 = v(lb3p) - v(lb3n)
            wrdata trim.dat v(sweep) codecol roundcol v(decisionb) stage3
          end
        end
      end
    end
  end
end
unset appendwrite

* TRIM SEARCH
* The chain under test gets its own code as the FSM finds it, one bit at a time from the top
* with round high, on the operating point at zero input. A bit is cleared when decision is
* high. The copy above has mismatch of its own, so its ramps cannot give this code.
alter vrnd dc = $&vhigh
foreach weight 8 4 2 1
  let trial = code + $weight
  let level = floor(trial / 8) * vhigh
  alter vt3 dc = $&level
  let level = (floor(trial / 4) - 2 * floor(trial / 8)) * vhigh
  alter vt2 dc = $&level
  let level = (floor(trial / 2) - 2 * floor(trial / 4)) * vhigh
  alter vt1 dc = $&level
  let level = (trial - 2 * floor(trial / 2)) * vhigh
  alter vt0 dc = $&level
  op
  if v(decision) < half
    let code = trial
  end
end
alter vrnd dc = 0
let level = floor(code / 8) * vhigh
alter vt3 dc = $&level
let level = (floor(code / 4) - 2 * floor(code / 8)) * vhigh
alter vt2 dc = $&level
let level = (floor(code / 2) - 2 * floor(code / 4)) * vhigh
alter vt1 dc = $&level
let level = (code - 2 * floor(code / 2)) * vhigh
alter vt0 dc = $&level
echo "$&code" > square_code.txt

* 300 MB/S, DELAY, DUTY AND SQUELCH
* Alternating bits of +/-5 mV after 3 ns at zero, so that the threshold starts at the wave's
* mean, at the code found above.
alter @vdiff[pwl] = [ 0 0 3e-9 0 3.1e-9 5e-3 6.3333e-9 5e-3 6.4333e-9 -5e-3 9.6667e-9 -5e-3 9.7667e-9 5e-3 13e-9 5e-3 13.1e-9 -5e-3 16.3333e-9 -5e-3 16.4333e-9 5e-3 19.6667e-9 5e-3 19.7667e-9 -5e-3 23e-9 -5e-3 23.1e-9 5e-3 26.3333e-9 5e-3 26.4333e-9 -5e-3 29.6667e-9 -5e-3 29.7667e-9 5e-3 33e-9 5e-3 33.1e-9 -5e-3 36.3333e-9 -5e-3 36.4333e-9 5e-3 39.6667e-9 5e-3 39.7667e-9 -5e-3 43e-9 -5e-3 43.1e-9 5e-3 46.3333e-9 5e-3 ]
tran 5p 46.3n 0 20p
let vin = v(inp) - v(inn)
let idd = -i(VDD)
wrdata square.dat vin v(decision) v(data) v(done) v(los) idd

* THRESHOLD TIME CONSTANTS
* 20 mV step with the resistors shorted, fast falls at 60 ns, then a step to -20 mV that
* the threshold follows with its own time constant.
alter @vdiff[pwl] = [ 0 0 10e-9 0 10.1e-9 20e-3 100e-9 20e-3 100.1e-9 -20e-3 ]
alter @vfast[pwl] = [ 0 $&vhigh 60e-9 $&vhigh 60.2e-9 0 ]
tran 0.1n 460n 0 1n
let vin = v(inp) - v(inn)
let vth = v(thp) - v(thn)
wrdata tau.dat vin vth v(fast)
.endc
.end
