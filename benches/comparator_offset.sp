Runeye drawn comparator alone, switching point after a decision of each sign
.include cells/bias.spice
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

.param rsource = 400

VDD vdd 0 {vdd}
IREF vdd ibias 20u
XBIAS ibias vbn vbs vbp vdd 0 bias

* INPUTS
* Gain stage followers at the corner's output common mode. The first decision takes the
* preamble input, the second the trial input, which arrives 19 ns before its clock edge.
VCM cm 0 {vcm}
VDIFF diff 0 pwl(0 -50m 55n -50m 56n 0)
EINP inp_src cm diff 0 0.5
EINN inn_src cm diff 0 -0.5
RINP inp_src inp {rsource}
RINN inn_src inn {rsource}
CINP inp 0 60f
CINN inn 0 60f

* CLOCK, 20 MHZ AS IN CALIBRATION
VCLKSRC clk_src 0 pulse(0 {vdd} 25n 200p 200p 24.8n 50n)
XCLKBUF clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2

XCMP inp inn clk vdd out vbn vdd 0 comparator
XOUTBUF out 0 0 vdd vdd out_buf sky130_fd_sc_hd__buf_1

.control
* One thread a run: the runs go in parallel, one to a core, and ngspice's default of two
* OpenMP threads a run takes more CPU time for the same result.
set num_threads=1
save v(out) v(vdd)
set steps = 11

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

* BISECTION AFTER EACH PREAMBLE
* 11 steps over -8 to +8 mV leave a bracket of 7.8 uV. The decision is read 25 ns after
* the clock edge that took the trial.
echo "# preamble_mv trial_mv out_v vdd_v" > trials.txt
foreach preamble -50 50
  let preamble_v = $preamble * 1e-3
  let lower = -8
  let upper = 8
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
end
.endc
.end
