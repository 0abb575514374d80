# DAC dummies on vbp failed LVS

The first LVS run of the drawn DAC found one class of pfet more in the layout than in the schematic: devices of l = 4 with their gate on `vbp` and both strips on vdd. They were the ring of dummies round the unit array and the spare fingers in rows 5 and 12, whose gates sat on the vbp lines with the units'.

Cause: netgen drops a dummy only when all its terminals are on one net. A finger with its source and drain on vdd and its gate on `vbp` is kept as a device.

Fix: every dummy gate is tied to vdd. The end dummies' gate contacts run out to the n-tap bars at the sides, the dummy rows at the top and bottom have a gate line of their own on vdd, and each spare finger inside the array is strapped to its own vdd strip. The vbp lines stop short of the end dummies, and where a row holds a spare finger the line runs on the facing row's contacts and reaches the row's unit gates with a tab each. This also keeps the dummies' gate area off `vbp`.
