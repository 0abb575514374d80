* Front end with its photodiode and its load, shared by the benches.
* The load is the next gain stage with its own bias, on its own supply source vload,
* so that vdd's current counts the front end alone. The photodiode's cathode and the
* replica dummy's bottom plate both return to vdd.

XDUT in_sig outp outn ibias d0 d1 d2 d3 d4 d5 f0 f1 f2 round_coarse round_fine test
+ cmp_clk cmp_en cmp_out vdd vdd 0 runeye

* PHOTODIODE MODEL (current source, 0.5 pF to its return, 20 ohm)
CPD pd vdd 0.5p
RPD pd in_sig 20

* NEXT STAGE
VLOAD vload 0 {vdd}
ILOADREF vload load_ibias 20u
XLOADBIAS load_ibias load_vbn load_vbs load_vbp vload 0 bias
XLOAD outp outn load_outp load_outn load_vbn vload 0 gain_stage
