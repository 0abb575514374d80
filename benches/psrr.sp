Runeye rejection of vdd and pd_return at the differential output, zero trim, calibration off
.include cells/runeye.spice
.include benches/include/midcode.sp

* The photodiode's return and the replica dummy's bottom plate share pd_return, which
* has its own source so that vdd and pd_return can be driven one at a time.
VDD vdd 0 dc {vdd} ac 1
VPDR pd_return 0 dc {vdd} ac 0
IREF vdd ibias 20u
IPD 0 pd dc 0 ac 0

XDUT in_sig outp outn ibias d0 d1 d2 d3 d4 d5 f0 f1 f2 la_trim0 la_trim1 la_trim2 la_trim3
+ los_trim0 los_trim1 los_trim2 los_trim3 round_coarse round_fine test cmp_clk cmp_en done
+ cmp_out decision los_raw data los pd_return vdd 0 runeye

* PHOTODIODE MODEL (current source, 0.5 pF to its return, 20 ohm)
CPD pd pd_return 0.5p
RPD pd in_sig 20

* PIN LOADS
CDATA data 0 20f
CLOS los 0 20f

.control
* One thread a run: the runs go in parallel, one to a core, and ngspice's default of two
* OpenMP threads a run takes more CPU time for the same result.
set num_threads=1
op
let out_cm_v = 0.5 * (v(outp) + v(outn))
echo "out_cm_v = $&out_cm_v"

* FROM VDD
ac dec 20 1e5 1e9
let from_vdd = mag(v(outp) - v(outn))
wrdata psrr_vdd.dat from_vdd

* FROM PD_RETURN
alter @vdd[acmag] = 0
alter @vpdr[acmag] = 1
ac dec 20 1e5 1e9
let from_pd_return = mag(v(outp) - v(outn))
wrdata psrr_pd_return.dat from_pd_return

* TRANSIMPEDANCE
alter @vpdr[acmag] = 0
alter @ipd[acmag] = 1
ac dec 20 1e5 1e9
let zt = mag(v(outp) - v(outn))
wrdata psrr_zt.dat zt
.endc
.end
