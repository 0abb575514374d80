Trim DAC static transfer, supply current and noise at mid-code, into the RGC inputs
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
XCORE in_sig in_rep out_sig out_rep vbs aux 0 rgc_core
XGAIN out_sig out_rep outp outn vbn aux 0 gain_stage
IPD 0 pd dc 0 ac 1
CPD pd 0 0.5p
RPD pd in_sig 20

* DAC
* Zero-volt sources read the output currents, and each current is copied to a node for .noise.
XDAC d0 d1 d2 d3 d4 d5 cal iout_sig iout_rep vbp vdd 0 dac
VMSIG iout_sig in_sig 0
VMREP iout_rep in_rep 0
HSIG noise_sig 0 VMSIG 1
HREP noise_rep 0 VMREP 1

* CODE AND CAL THROUGH KIT BUFFERS
VCODE0 code0 0 0
VCODE1 code1 0 0
VCODE2 code2 0 0
VCODE3 code3 0 0
VCODE4 code4 0 0
VCODE5 code5 0 0
VCAL cal_in 0 0
XBUF0 code0 0 0 vdig vdig d0 sky130_fd_sc_hd__buf_2
XBUF1 code1 0 0 vdig vdig d1 sky130_fd_sc_hd__buf_2
XBUF2 code2 0 0 vdig vdig d2 sky130_fd_sc_hd__buf_2
XBUF3 code3 0 0 vdig vdig d3 sky130_fd_sc_hd__buf_2
XBUF4 code4 0 0 vdig vdig d4 sky130_fd_sc_hd__buf_2
XBUF5 code5 0 0 vdig vdig d5 sky130_fd_sc_hd__buf_2
XBUFCAL cal_in 0 0 vdig vdig cal sky130_fd_sc_hd__buf_2

.control
* Vectors made before the first analysis live in the constant plot and outlast every run.
let supply = 0
let code = 0
let level = 0
let cal_level = 0

op
let supply = v(vdd)

* STATIC TRANSFER
echo "# cal code iout_sig iout_rep idd in_sig in_rep sum0 sum1 sum2 sum3 sum4 sum5 sum_half" > transfer.txt
foreach cal 0 1
  let cal_level = $cal * supply
  alter vcal dc = $&cal_level
  let code = 0
  dowhile code < 64
    foreach bit 0 1 2 3 4 5
      let level = supply * (floor(code / 2^$bit) - 2 * floor(code / 2^($bit + 1)))
      alter vcode$bit dc = $&level
    end
    op
    let iout_sig = i(VMSIG)
    let iout_rep = i(VMREP)
    let idd = -i(VDD)
    echo "$cal $&code $&iout_sig $&iout_rep $&idd $&v(in_sig) $&v(in_rep) $&v(xdac.sum0) $&v(xdac.sum1) $&v(xdac.sum2) $&v(xdac.sum3) $&v(xdac.sum4) $&v(xdac.sum5) $&v(xdac.sum_half)" >> transfer.txt
    let code = code + 1
  end
end

* NOISE AT MID-CODE, CAL LOW
alter vcal dc = 0
alter vcode0 dc = 0
alter vcode1 dc = 0
alter vcode2 dc = 0
alter vcode3 dc = 0
alter vcode4 dc = 0
alter vcode5 dc = $&supply
echo "# output rms_a" > noise.txt
* the integrated plot is the current one after each noise analysis
noise v(noise_sig) ipd dec 20 2.5e3 250e6
echo "iout_sig $&onoise_total" >> noise.txt
noise v(noise_sig, noise_rep) ipd dec 20 2.5e3 250e6
echo "differential $&onoise_total" >> noise.txt
.endc
.end
