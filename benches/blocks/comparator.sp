Comparator input-referred offset, decision time, preamplifier gain, supply current and input capacitance
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* vcm comes from the corner, as the front end's out_cm_v at that corner
.param rsource = 400

* SUPPLIES
* The comparator has vdd to itself so that its own current can be read.
VDD vdd 0 {vdd}
VAUX aux 0 {vdd}
VDIG vdig 0 {vdd}

* BIAS
IREF aux ibias 20u
XBIAS ibias vbn vbs vbp aux 0 bias

* INPUTS
* Follower outputs: about 400 ohm and 60 fF each. The first decision takes the preamble input
* and sets out to its sign, the second takes the trial input.
VCM cm 0 {vcm}
VDIFF diff 0 dc 0 ac 1 pwl(0 -50m 55n -50m 56n 0)
EINP inp_src cm diff 0 0.5
EINN inn_src cm diff 0 -0.5
RINP inp_src inp {rsource}
RINN inn_src inn {rsource}
CINP inp 0 60f
CINN inn 0 60f

* CLOCK AND ENABLE
VCLKSRC clk_src 0 pulse(0 {vdd} 25n 200p 200p 24.8n 50n)
RCLK clk_src clk_pad 50
CCLK clk_pad 0 20f
XCLKBUF clk_pad 0 0 vdig vdig clk sky130_fd_sc_hd__buf_2
VENSRC en_src 0 {vdd}
REN en_src en_pad 50
CEN en_pad 0 20f
XENBUF en_pad 0 0 vdig vdig en sky130_fd_sc_hd__buf_2

* COMPARATOR AND ITS LOAD
XCMP inp inn clk en out vbn vdd 0 comparator
XOUTBUF out 0 0 vdig vdig out_buf sky130_fd_sc_hd__buf_1

.control
* One thread a run: the runs go in parallel, one to a core, and ngspice's default of two
* OpenMP threads a run takes more CPU time for the same result.
set num_threads=1
save v(out) v(clk) v(vdd) v(inp) v(inn) v(inp_src) v(xcmp.pre_n) v(xcmp.pre_p) v(xcmp.pre_tail) i(VDD)
set steps = 12

* Vectors made before the first analysis live in the constant plot and outlast every run.
let preamble_v = 0
let lower = 0
let upper = 0
let step = 0
let trial = 0
let trial_v = 0
let last = 0
let out_level = 0
let vdd_level = 0
let centre = 0
let low_v = 0
let high_v = 0
let above_v = 0
let below_v = 0

* OFFSET
* A bisection after a decision of each sign, by altering the input source between runs.
* The decision is read at the end of the run, 25 ns after the clock edge that took the trial.
echo "# preamble_mv trial_mv out_v vdd_v" > trials.txt
foreach preamble -50 50
  let preamble_v = $preamble * 1e-3
  let lower = -32
  let upper = 32
  let step = 0
  dowhile step < $steps
    let trial = (lower + upper) / 2
    let trial_v = trial * 1e-3
    alter @vdiff[pwl] = [ 0 $&preamble_v 55e-9 $&preamble_v 56e-9 $&trial_v ]
    tran 0.1n 100n
    let last = length(v(out)) - 1
    let out_level = v(out)[last]
    let vdd_level = v(vdd)[last]
    echo "$preamble $&trial $&out_level $&vdd_level" >> trials.txt
    if out_level > vdd_level / 2
      let upper = trial
    else
      let lower = trial
    end
    let step = step + 1
  end
  let centre = centre + (lower + upper) / 4
end

* DECISION TIME, PREAMPLIFIER GAIN, SUPPLY CURRENT
* 0.25 mV either side of the switching point, under a quarter of a fine step at every corner,
* each after a decision of the other sign
let low_v = (centre - 50) * 1e-3
let high_v = (centre + 50) * 1e-3
let above_v = (centre + 0.25) * 1e-3
let below_v = (centre - 0.25) * 1e-3
alter @vdiff[pwl] = [ 0 $&low_v 55e-9 $&low_v 56e-9 $&above_v ]
tran 0.1n 100n
let vdiff = v(inp) - v(inn)
let pre_diff = v(xcmp.pre_p) - v(xcmp.pre_n)
let idd = -i(VDD)
wrdata rise.dat v(clk) v(out) vdiff pre_diff idd v(xcmp.pre_tail) v(xcmp.pre_n)
alter @vdiff[pwl] = [ 0 $&high_v 55e-9 $&high_v 56e-9 $&below_v ]
tran 0.1n 100n
let vdiff = v(inp) - v(inn)
let pre_diff = v(xcmp.pre_p) - v(xcmp.pre_n)
let idd = -i(VDD)
wrdata fall.dat v(clk) v(out) vdiff pre_diff idd v(xcmp.pre_tail) v(xcmp.pre_n)

* INPUT CAPACITANCE
* A differential input at 10 MHz with the latch in precharge, taken per side from the current
* through the 400 ohm source less that of the 60 fF follower estimate. The operating point puts
* the inputs at the common mode, so the preamplifier works as it does around a decision.
echo "# en cin_f" > cin.txt
ac lin 1 10e6 10e6
let pin_current = (v(inp_src) - v(inp)) / @rinp[resistance] - j(2 * pi * frequency) * @cinp[capacitance] * v(inp)
let cin = imag(pin_current / v(inp)) / (2 * pi * frequency)
echo "1 $&cin" >> cin.txt

* en low, clock still running
alter vensrc dc = 0
ac lin 1 10e6 10e6
let pin_current = (v(inp_src) - v(inp)) / @rinp[resistance] - j(2 * pi * frequency) * @cinp[capacitance] * v(inp)
let cin = imag(pin_current / v(inp)) / (2 * pi * frequency)
echo "0 $&cin" >> cin.txt
tran 0.1n 100n
let vdiff = v(inp) - v(inn)
let pre_diff = v(xcmp.pre_p) - v(xcmp.pre_n)
let idd = -i(VDD)
wrdata disabled.dat v(clk) v(out) vdiff pre_diff idd v(xcmp.pre_tail) v(xcmp.pre_n)
.endc
.end
