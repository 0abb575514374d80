.subckt runeye in_sig outp outn ibias d0 d1 d2 d3 d4 d5 f0 f1 f2 round_coarse round_fine test
+ cmp_clk cmp_en cmp_out pd_return vdd vss

XBIAS ibias vbn vbs vbp vdd vss bias
XCORE in_sig in_rep out_sig out_rep vbs pd_return vdd vss rgc_core
XGAIN out_sig out_rep outp outn vbn vdd vss gain_stage
XDAC d0 d1 d2 d3 d4 d5 f0 f1 f2 round_coarse round_fine test in_sig in_rep vbp vdd vss dac
XCMP outp outn cmp_clk cmp_en cmp_out vbn vdd vss comparator

* ESTIMATED WIRE LOADS
CWDS in_sig vss 6f
CWDR in_rep vss 6f
CWP outp vss 10f
CWN outn vss 10f
CWB1 vbn vss 30f
CWB2 vbs vss 15f
CWB3 vbp vss 15f
.ends runeye
