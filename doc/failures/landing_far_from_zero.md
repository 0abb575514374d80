# Landing figure wrong far from the zero trim

The `cal` bench's landing figure divides the untrimmed offset by the fine step, which it takes from the fine search's own trials, and counts the fine steps between that expected code and the code reached. In the trim-range runs (`input_ua` of -50 to +50 uA at tt, ss_cold and ff_hot, run through `signoff/runeye.toml`) it gave 3 to 26 fine steps, although every one of those calibrations ended on the nearest code in quarter steps, within 0.77 mV.

Cause: the expected code assumes that a coarse step is four fine steps and that the output is linear in the code. Neither holds far from the zero trim. The fine unit is 0.248 to 0.254 of a coarse unit, so over 13 coarse steps the difference reaches a fine step, and at +-25 uA and more the gain stage compresses the untrimmed output by 5 to 20 %. The row `calibration_landing` only judges nominal devices at the five corners, where the untrimmed offset is tens of microvolts, so its figures there were right.

Fix: the post script prints the landing figure only for nominal devices whose untrimmed offset lies within two coarse steps (eight fine steps) of the zero trim. A nominal run with a larger untrimmed offset prints none, so the row fails as not measured. `make range` runs the `cal` bench through `benches/range.toml`, which has the sign-off's corners and no rows.
