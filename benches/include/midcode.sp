* Static mid-code with calibration off, as after power-up calibration of a matched circuit
VD0 d0 0 0
VD1 d1 0 0
VD2 d2 0 0
VD3 d3 0 0
VD4 d4 0 0
VD5 d5 0 {vdd}
VCLK cmp_clk 0 0
VEN cmp_en 0 0
