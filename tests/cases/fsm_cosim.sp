Calibration FSM in d_cosim against an ideal comparator

.param vdd=1.8
.param offset_ua=0

* SOURCES
Vdd vdd 0 {vdd}
Vclk clk 0 PULSE(0 {vdd} 25n 100p 100p 24.9n 50n)
Vrst rst_n 0 PWL(0 0 100n 0 100.1n {vdd})

* FSM
abridge_in [cmp rst_n clk] [cmp_d rst_n_d clk_d] bridge_in
afsm [cmp_d rst_n_d clk_d] [done_d cmp_en_d cmp_clk_d code5_d code4_d code3_d code2_d code1_d code0_d] fsm
abridge_out [done_d cmp_en_d cmp_clk_d code5_d code4_d code3_d code2_d code1_d code0_d]
+ [done cmp_en cmp_clk code5 code4 code3 code2 code1 code0] bridge_out

* The library path is relative to the folder ngspice runs in (the repository root).
.model fsm d_cosim simulation="build/rtl/cal_fsm_cosim.so" delay=100p
.model bridge_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p
.model bridge_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

* ANALOG CHAIN STAND-IN
* Output in uA: 2 uA a code step, and the -1 uA half step while cmp_en is high
* turns the search into rounding.
Bcode code 0 V=(32*v(code5) + 16*v(code4) + 8*v(code3) + 4*v(code2) + 2*v(code1) + v(code0)) / {vdd}
Bout out_ua 0 V=2*v(code) - 64 + {offset_ua} - v(cmp_en)/{vdd}
Bcmp cmp 0 V=v(out_ua) > 0 ? {vdd} : 0

.control
tran 100p 1.6u
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata fsm_cosim.dat v(clk) v(rst_n) v(cmp) v(cmp_clk) v(cmp_en) v(done) v(code5) v(code4) v(code3) v(code2) v(code1) v(code0) v(code) v(out_ua)
.endc

.end
