.subckt runeye in_sig outp outn ibias d0 d1 d2 d3 d4 d5 f0 f1 f2 la_trim0 la_trim1 la_trim2 la_trim3
+ los_trim0 los_trim1 los_trim2 los_trim3 round_coarse round_fine test cmp_clk cmp_en done
+ cmp_out decision los_raw data los pd_return vdd vss

* FRONT END
XBIAS ibias vbn vbs vbp vdd vss bias
XCORE in_sig in_rep out_sig out_rep vbs pd_return vdd vss rgc_core
XGAIN out_sig out_rep outp outn vbn vdd vss gain_stage
XDAC d0 d1 d2 d3 d4 d5 f0 f1 f2 round_coarse round_fine test in_sig in_rep vbp vdd vss dac
XCMP outp outn cmp_clk cmp_en cmp_out vbn vdd vss comparator

* RECEIVER
* The limiting amplifier's trim rounds while test is high, which is its whole search.
XTH outp outn thp thn cmp_en vdd vss threshold
XLAI outp outn thp thn la_trim0 la_trim1 la_trim2 la_trim3 test la1p la1n vbn vdd vss la_input
XLA1 la1p la1n la2p la2n vbn vdd vss la_stage
XLA2 la2p la2n la3p la3n vbn vdd vss la_stage
XCMOS la3p la3n los done data decision vbn vdd vss to_cmos
XLOS thp thn los_trim0 los_trim1 los_trim2 los_trim3 done los los_raw vbn vbp vdd vss los_detector

* ESTIMATED WIRE LOADS
CWDS in_sig vss 6f
CWDR in_rep vss 6f
CWP outp vss 10f
CWN outn vss 10f
CWTP thp vss 10f
CWTN thn vss 10f
CWL1P la1p vss 5f
CWL1N la1n vss 5f
CWL2P la2p vss 5f
CWL2N la2n vss 5f
CWL3P la3p vss 5f
CWL3N la3n vss 5f
CWB1 vbn vss 45f
CWB2 vbs vss 15f
CWB3 vbp vss 20f
.ends runeye
