* Static zero trim (coarse 32, fine 3) with calibration off, as after power-up calibration
* of a matched circuit
VD0 d0 0 0
VD1 d1 0 0
VD2 d2 0 0
VD3 d3 0 0
VD4 d4 0 0
VD5 d5 0 {vdd}
VF0 f0 0 {vdd}
VF1 f1 0 {vdd}
VF2 f2 0 0
VRC round_coarse 0 0
VRF round_fine 0 0
VTEST test 0 0
VCLK cmp_clk 0 0
VEN cmp_en 0 0
* Receiver trims at mid-range, calibration done
VLA0 la_trim0 0 0
VLA1 la_trim1 0 0
VLA2 la_trim2 0 0
VLA3 la_trim3 0 {vdd}
VLOS0 los_trim0 0 0
VLOS1 los_trim1 0 0
VLOS2 los_trim2 0 0
VLOS3 los_trim3 0 {vdd}
VDONE done 0 {vdd}
