Calibration FSM in d_cosim against an ideal comparator and an ideal receiver

.param vdd=1.8
.param offset_ua=0
.param la_mv=0
.param dark_mv=0

* SOURCES
Vdd vdd 0 {vdd}
Vclk clk 0 PULSE(0 {vdd} 25n 100p 100p 24.9n 50n)
Vrst rst_n 0 PWL(0 0 100n 0 100.1n {vdd})

* FSM
abridge_in [los_raw decision cmp rst_n clk] [los_raw_d decision_d cmp_d rst_n_d clk_d] bridge_in
afsm [los_raw_d decision_d cmp_d rst_n_d clk_d]
+ [done_d cmp_en_d cmp_clk_d test_d round_fine_d round_coarse_d s3_d s2_d s1_d s0_d l3_d l2_d l1_d l0_d
+  f2_d f1_d f0_d c5_d c4_d c3_d c2_d c1_d c0_d] fsm
abridge_out [done_d cmp_en_d cmp_clk_d test_d round_fine_d round_coarse_d s3_d s2_d s1_d s0_d l3_d l2_d l1_d l0_d
+  f2_d f1_d f0_d c5_d c4_d c3_d c2_d c1_d c0_d]
+ [done cmp_en cmp_clk test round_fine round_coarse s3 s2 s1 s0 l3 l2 l1 l0 f2 f1 f0 c5 c4 c3 c2 c1 c0] bridge_out

* The library path is relative to the folder ngspice runs in (the repository root).
.model fsm d_cosim simulation="build/rtl/cal_fsm_cosim.so" delay=100p
.model bridge_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p
.model bridge_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

* ANALOG CHAIN STAND-IN
* Output in uA, from the DAC's differential current: 2 uA a coarse code, 0.5 uA a fine code,
* less 1 uA and 0.25 uA for the rounding units, plus 1.25 uA for the test units.
Bcode code 0 V=(32*v(c5) + 16*v(c4) + 8*v(c3) + 4*v(c2) + 2*v(c1) + v(c0)) / {vdd}
Bfine fine 0 V=(4*v(f2) + 2*v(f1) + v(f0)) / {vdd}
Bout out_ua 0 V=2*v(code) - 64 + 0.5*v(fine) - 1.5 + {offset_ua}
+ - v(round_coarse)/{vdd} - 0.25*v(round_fine)/{vdd} + 1.25*v(test)/{vdd}
Bcmp cmp 0 V=v(out_ua) > 0 ? {vdd} : 0

* RECEIVER STAND-IN
* Limiting amplifier input in mV, 1 mV a la_trim code, less 0.5 mV while test rounds its search.
* The loss-of-signal reference is 5 mV at los_trim 8, 1 mV a code, against thp - thn, which
* the test current raises by 4.5 mV.
Bla la_code 0 V=(8*v(l3) + 4*v(l2) + 2*v(l1) + v(l0)) / {vdd}
Blos los_code 0 V=(8*v(s3) + 4*v(s2) + 2*v(s1) + v(s0)) / {vdd}
Bla_in la_in_mv 0 V={la_mv} + v(la_code) - 8 - 0.5*v(test)/{vdd}
Blevel level_mv 0 V={dark_mv} + 4.5*v(test)/{vdd}
Bdecision decision 0 V=v(la_in_mv) > 0 ? {vdd} : 0
Blos_raw los_raw 0 V=v(level_mv) < 5 + v(los_code) - 8 ? {vdd} : 0

.control
tran 100p 2.6u
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata fsm_cosim.dat v(clk) v(rst_n) v(cmp) v(cmp_clk) v(cmp_en) v(done) v(test) v(round_coarse) v(round_fine)
+ v(f2) v(f1) v(f0) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0) v(code) v(fine) v(out_ua)
+ v(l3) v(l2) v(l1) v(l0) v(s3) v(s2) v(s1) v(s0) v(decision) v(los_raw)
.endc

.end
