# Logic bench residual of 2^31 uA

The first run of the FSM testbench with the fine search reported 1027 failures, every one of them the rounding check, with residuals near 2147483648 uA at otherwise correct codes. The sequence and code checks passed.

Cause: the testbench computed the final residual with `FINE_UA * (fine - 3)`. `fine` is an unsigned `logic [2:0]`, so the subtraction was done unsigned at 32 bits. Every fine code below 3 wrapped to about 2^32, which the 0.5 uA step made 2^31 uA. The FSM was right, and the behavioural front end, which already used `$itor(settled_fine) - 3.0`, was right too.

Fix: the residual uses `$itor(fine) - 3.0`. Any arithmetic on a code in the testbenches converts it to `real` or `int` before subtracting its zero.
