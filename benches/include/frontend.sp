* Front end with its photodiode and its load, shared by the benches.
* The load is the next gain stage with its own bias, on its own supply source vload,
* so that vdd's current counts the front end alone.

XDUT in_sig outp outn ibias d0 d1 d2 d3 d4 d5 cmp_clk cmp_en cmp_out vdd 0 runeye

* PHOTODIODE MODEL (current source, 0.5 pF, 20 ohm)
CPD pd 0 0.5p
RPD pd in_sig 20

* NEXT STAGE
VLOAD vload 0 {vdd}
ILOADREF vload load_ibias 20u
XLOADBIAS load_ibias load_vbn load_vbs load_vbp vload 0 bias
XLOAD outp outn load_outp load_outn load_vbn vload 0 gain_stage
