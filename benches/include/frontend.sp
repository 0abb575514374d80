* Front end and receiver with the photodiode, shared by the benches.
* The photodiode's cathode and the replica dummy's bottom plate both return to vdd.

XDUT in_sig outp outn ibias d0 d1 d2 d3 d4 d5 f0 f1 f2 la_trim0 la_trim1 la_trim2 la_trim3
+ los_trim0 los_trim1 los_trim2 los_trim3 round_coarse round_fine test cmp_clk cmp_en done
+ cmp_out decision los_raw data los vdd vdd 0 runeye

* PHOTODIODE MODEL (current source, 0.5 pF to its return, 20 ohm)
CPD pd vdd 0.5p
RPD pd in_sig 20

* PIN LOADS
CDATA data 0 20f
CLOS los 0 20f
