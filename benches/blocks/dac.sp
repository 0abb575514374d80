Trim DAC coarse and fine transfer, rounding and test currents, headroom, supply current and noise at the zero trim, into the RGC inputs
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLIES
* The DAC has vdd to itself so that its own current can be read.
VDD vdd 0 {vdd}
VAUX aux 0 {vdd}
VDIG vdig 0 {vdd}

* BIAS AND LOAD
* The outputs sit at the RGC input level of the corner, with the photodiode model on in_sig
* and the gain stage on the RGC outputs.
IREF aux ibias 20u
XBIAS ibias vbn vbs vbp aux 0 bias
XCORE in_sig in_rep out_sig out_rep vbs aux aux 0 rgc_core
XGAIN out_sig out_rep outp outn vbn aux 0 gain_stage
IPD 0 pd dc 0 ac 1
CPD pd aux 0.5p
RPD pd in_sig 20

* DAC
* Zero-volt sources read the output currents, and each current is copied to a node for .noise.
XDAC d0 d1 d2 d3 d4 d5 f0 f1 f2 round_coarse round_fine test iout_sig iout_rep vbp vdd 0 dac
VMSIG iout_sig in_sig 0
VMREP iout_rep in_rep 0
HSIG noise_sig 0 VMSIG 1
HREP noise_rep 0 VMREP 1

* CONTROLS THROUGH KIT BUFFERS
VCODE0 code0 0 0
VCODE1 code1 0 0
VCODE2 code2 0 0
VCODE3 code3 0 0
VCODE4 code4 0 0
VCODE5 code5 0 0
VFINE0 fine0 0 0
VFINE1 fine1 0 0
VFINE2 fine2 0 0
VRC rc_in 0 0
VRF rf_in 0 0
VTEST test_in 0 0
XBUF0 code0 0 0 vdig vdig d0 sky130_fd_sc_hd__buf_2
XBUF1 code1 0 0 vdig vdig d1 sky130_fd_sc_hd__buf_2
XBUF2 code2 0 0 vdig vdig d2 sky130_fd_sc_hd__buf_2
XBUF3 code3 0 0 vdig vdig d3 sky130_fd_sc_hd__buf_2
XBUF4 code4 0 0 vdig vdig d4 sky130_fd_sc_hd__buf_2
XBUF5 code5 0 0 vdig vdig d5 sky130_fd_sc_hd__buf_2
XBUFF0 fine0 0 0 vdig vdig f0 sky130_fd_sc_hd__buf_2
XBUFF1 fine1 0 0 vdig vdig f1 sky130_fd_sc_hd__buf_2
XBUFF2 fine2 0 0 vdig vdig f2 sky130_fd_sc_hd__buf_2
XBUFRC rc_in 0 0 vdig vdig round_coarse sky130_fd_sc_hd__buf_2
XBUFRF rf_in 0 0 vdig vdig round_fine sky130_fd_sc_hd__buf_2
XBUFTEST test_in 0 0 vdig vdig test sky130_fd_sc_hd__buf_2

.control
* One thread a run: the runs go in parallel, one to a core, and ngspice's default of two
* OpenMP threads a run takes more CPU time for the same result.
set num_threads=1
* Vectors made before the first analysis live in the constant plot and outlast every run.
let supply = 0
let code = 0
let fine = 0
let level = 0
let state = 0
let vsd = 0
let vdsat = 0
let group = 0

op
let supply = v(vdd)

* COARSE TRANSFER, FINE 3, ROUNDING AND TEST OFF
alter vfine0 dc = $&supply
alter vfine1 dc = $&supply
* The difference is printed as well, because echo gives six digits and the outputs carry 30 uA each.
echo "# code iout_sig iout_rep difference idd in_sig in_rep sum0 sum1 sum2 sum3 sum4 sum5" > coarse.txt
let code = 0
dowhile code < 64
  foreach bit 0 1 2 3 4 5
    let level = supply * (floor(code / 2^$bit) - 2 * floor(code / 2^($bit + 1)))
    alter vcode$bit dc = $&level
  end
  op
  let difference = i(VMSIG) - i(VMREP)
  echo "$&code $&i(VMSIG) $&i(VMREP) $&difference $&i(VDD) $&v(in_sig) $&v(in_rep) $&v(xdac.sum0) $&v(xdac.sum1) $&v(xdac.sum2) $&v(xdac.sum3) $&v(xdac.sum4) $&v(xdac.sum5)" >> coarse.txt
  let code = code + 1
end

* FINE TRANSFER, COARSE 32
foreach bit 0 1 2 3 4
  alter vcode$bit dc = 0
end
alter vcode5 dc = $&supply
echo "# fine iout_sig iout_rep difference idd fsum0 fsum1 fsum2" > fine.txt
let fine = 0
dowhile fine < 8
  foreach bit 0 1 2
    let level = supply * (floor(fine / 2^$bit) - 2 * floor(fine / 2^($bit + 1)))
    alter vfine$bit dc = $&level
  end
  op
  let difference = i(VMSIG) - i(VMREP)
  echo "$&fine $&i(VMSIG) $&i(VMREP) $&difference $&i(VDD) $&v(xdac.fsum0) $&v(xdac.fsum1) $&v(xdac.fsum2)" >> fine.txt
  let fine = fine + 1
end

* ROUNDING AND TEST UNITS AT THE ZERO TRIM
* State 0 has all three low, states 1, 2 and 3 raise round_coarse, round_fine and test alone.
alter vfine0 dc = $&supply
alter vfine1 dc = $&supply
alter vfine2 dc = 0
echo "# state iout_sig iout_rep idd sum_rc sum_rf sum_test" > controls.txt
foreach control none vrc vrf vtest
  alter vrc dc = 0
  alter vrf dc = 0
  alter vtest dc = 0
  if state > 0
    alter $control dc = $&supply
  end
  op
  echo "$&state $&i(VMSIG) $&i(VMREP) $&i(VDD) $&v(xdac.sum_rc) $&v(xdac.sum_rf) $&v(xdac.sum_test)" >> controls.txt
  let state = state + 1
end

* UNIT HEADROOM
* Source-drain voltage and saturation voltage of one unit of each group, and of the bottom
* segment of each fine unit, with every control low and every control high, as magnitudes.
* The units of a group share their drain, so one stands for all.
echo "# high group vsd vdsat" > headroom.txt
foreach high 0 1
  let level = $high * supply
  foreach bit 0 1 2 3 4 5
    alter vcode$bit dc = $&level
  end
  foreach bit 0 1 2
    alter vfine$bit dc = $&level
  end
  alter vrc dc = $&level
  alter vrf dc = $&level
  alter vtest dc = $&level
  op
  let group = 0
  foreach unit xunit0_0 xunit1_0 xunit2_0 xunit3_0 xunit4_0 xunit5_0 xunit_rep xunit_round_coarse xfine0_0 xfine1_0 xfine2_0 xfine_sig xfine_round xtest_0
    let vsd = abs(@m.xdac.{$unit}.msky130_fd_pr__pfet_01v8[vds])
    let vdsat = abs(@m.xdac.{$unit}.msky130_fd_pr__pfet_01v8[vdsat])
    echo "$high $&group $&vsd $&vdsat" >> headroom.txt
    let group = group + 1
  end
end

* NOISE AT THE ZERO TRIM
foreach bit 0 1 2 3 4
  alter vcode$bit dc = 0
end
alter vcode5 dc = $&supply
alter vfine0 dc = $&supply
alter vfine1 dc = $&supply
alter vfine2 dc = 0
alter vrc dc = 0
alter vrf dc = 0
alter vtest dc = 0
echo "# output rms_a" > noise.txt
* the integrated plot is the current one after each noise analysis
noise v(noise_sig) ipd dec 20 2.5e3 250e6
echo "iout_sig $&onoise_total" >> noise.txt
noise v(noise_sig, noise_rep) ipd dec 20 2.5e3 250e6
echo "differential $&onoise_total" >> noise.txt
.endc
.end
