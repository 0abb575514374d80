* Calibration FSM in d_cosim, with the kit buffers on both sides of its bridges.
* Clock and reset come through 50 ohm into kit buffers; the FSM's outputs reach the
* front end and the receiver through dac_bridge (100 ps edges) and kit buffers on the
* digital supply vdig.

* CLOCK AND RESET
VCLKSRC clk_src 0 pulse(0 {vdd} 25n 200p 200p 24.8n 50n)
RCLK clk_src clk_pad 50
CCLK clk_pad 0 20f
XCLKBUF clk_pad 0 0 vdig vdig clk_buf sky130_fd_sc_hd__buf_2
* Reset is released at t_release and asserted again at t_hold, past the run where a bench
* does not need it.
VRSTSRC rst_src 0 pwl(0 0 {t_release} 0 {t_release + 0.2n} {vdd} {t_hold} {vdd} {t_hold + 0.2n} 0)
RRST rst_src rst_pad 50
CRST rst_pad 0 20f
XRSTBUF rst_pad 0 0 vdig vdig rst_buf sky130_fd_sc_hd__buf_2

* RECEIVER AND COMPARATOR INPUTS
XCMPBUF cmp_out 0 0 vdig vdig cmp_buf sky130_fd_sc_hd__buf_1
XDECBUF decision 0 0 vdig vdig decision_buf sky130_fd_sc_hd__buf_1
XLOSBUF los_raw 0 0 vdig vdig los_raw_buf sky130_fd_sc_hd__buf_1

* FSM
ATODIG [los_raw_buf decision_buf cmp_buf rst_buf clk_buf] [los_dig dec_dig cmp_dig rst_dig clk_dig] to_digital
AFSM [los_dig dec_dig cmp_dig rst_dig clk_dig]
+ [done_dig en_dig cclk_dig test_dig rf_dig rc_dig s3_dig s2_dig s1_dig s0_dig l3_dig l2_dig l1_dig l0_dig
+  f2_dig f1_dig f0_dig c5_dig c4_dig c3_dig c2_dig c1_dig c0_dig] fsm
ATOANA [done_dig en_dig cclk_dig test_dig rf_dig rc_dig s3_dig s2_dig s1_dig s0_dig l3_dig l2_dig l1_dig l0_dig
+  f2_dig f1_dig f0_dig c5_dig c4_dig c3_dig c2_dig c1_dig c0_dig]
+ [done_drv en_drv cclk_drv test_drv rf_drv rc_drv s3_drv s2_drv s1_drv s0_drv l3_drv l2_drv l1_drv l0_drv
+  f2_drv f1_drv f0_drv c5_drv c4_drv c3_drv c2_drv c1_drv c0_drv] to_analog
.model fsm d_cosim simulation="$ROOT/build/rtl/cal_fsm_cosim.so" delay=100p
.model to_digital adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p

* DRIVERS INTO THE FRONT END
XBEN en_drv 0 0 vdig vdig cmp_en sky130_fd_sc_hd__buf_2
XBCLK cclk_drv 0 0 vdig vdig cmp_clk sky130_fd_sc_hd__buf_2
XBD5 c5_drv 0 0 vdig vdig d5 sky130_fd_sc_hd__buf_2
XBD4 c4_drv 0 0 vdig vdig d4 sky130_fd_sc_hd__buf_2
XBD3 c3_drv 0 0 vdig vdig d3 sky130_fd_sc_hd__buf_2
XBD2 c2_drv 0 0 vdig vdig d2 sky130_fd_sc_hd__buf_2
XBD1 c1_drv 0 0 vdig vdig d1 sky130_fd_sc_hd__buf_2
XBD0 c0_drv 0 0 vdig vdig d0 sky130_fd_sc_hd__buf_2
XBF2 f2_drv 0 0 vdig vdig f2 sky130_fd_sc_hd__buf_2
XBF1 f1_drv 0 0 vdig vdig f1 sky130_fd_sc_hd__buf_2
XBF0 f0_drv 0 0 vdig vdig f0 sky130_fd_sc_hd__buf_2
XBRC rc_drv 0 0 vdig vdig round_coarse sky130_fd_sc_hd__buf_2
XBRF rf_drv 0 0 vdig vdig round_fine sky130_fd_sc_hd__buf_2
XBTEST test_drv 0 0 vdig vdig test sky130_fd_sc_hd__buf_2

* DRIVERS INTO THE RECEIVER
XBLA3 l3_drv 0 0 vdig vdig la_trim3 sky130_fd_sc_hd__buf_2
XBLA2 l2_drv 0 0 vdig vdig la_trim2 sky130_fd_sc_hd__buf_2
XBLA1 l1_drv 0 0 vdig vdig la_trim1 sky130_fd_sc_hd__buf_2
XBLA0 l0_drv 0 0 vdig vdig la_trim0 sky130_fd_sc_hd__buf_2
XBLOS3 s3_drv 0 0 vdig vdig los_trim3 sky130_fd_sc_hd__buf_2
XBLOS2 s2_drv 0 0 vdig vdig los_trim2 sky130_fd_sc_hd__buf_2
XBLOS1 s1_drv 0 0 vdig vdig los_trim1 sky130_fd_sc_hd__buf_2
XBLOS0 s0_drv 0 0 vdig vdig los_trim0 sky130_fd_sc_hd__buf_2
XBDONE done_drv 0 0 vdig vdig done sky130_fd_sc_hd__buf_2
