# Calibration FSM

The calibration FSM (`rtl/cal_fsm.sv`) trims the offset of the front end once after reset. It waits for the bias and the analog chain to settle, then runs a 6-bit successive-approximation search on the trim DAC code, firing the StrongARM comparator once per bit. After the last bit it asserts `done`, powers the comparator down and holds the code until the next reset. Every output is a register clocked on the rising edge of `clk`, and the reset is asynchronous.

## Ports

| Port | Direction | Width | Function |
|------|-----------|-------|----------|
| `clk` | in | 1 | 20 MHz clock |
| `rst_n` | in | 1 | Asynchronous reset, active low |
| `cmp` | in | 1 | Comparator decision, high when the output is above zero |
| `code` | out | 6 | Trim DAC code |
| `cmp_clk` | out | 1 | Comparator clock, the StrongARM fires on the rising edge |
| `cmp_en` | out | 1 | Comparator enable |
| `done` | out | 1 | Calibration finished |

## Sequence

Rising `clk` edges are counted from reset release, so edge 1 is the first rising edge after `rst_n` goes high.

| Edge | `cmp_clk` | `code` | `cmp_en` | `done` |
|------|-----------|--------|----------|--------|
| in reset | 0 | 100000 | 0 | 0 |
| 1 to 12 | 0 | held (settling, 600 ns) | 1 from edge 1 | 0 |
| 13 | 1 | held, trial bit 5 set | 1 | 0 |
| 14 | 0 | bit 5 decided, trial bit 4 set | 1 | 0 |
| 15, 17, 19, 21, 23 | 1 | held | 1 | 0 |
| 16, 18, 20, 22 | 0 | bits 4 to 1 decided, next trial bit set | 1 | 0 |
| 24 | 0 | bit 0 decided | 1 | 0 |
| 25 and later | 0 | held | 0 | 1 |

At each deciding edge the trial bit is cleared when `cmp` is high and kept when it is low. The comparator and the DAC's half-step unit stay off while the FSM is held in reset, so a front end held in reset sits at mid-code with nothing added, which is where the untrimmed offset is measured. Calibration therefore takes 25 cycles (1.25 us) from reset release to `done`.

Note that `cmp` is sampled on the same edge that lowers `cmp_clk`. The comparator must hold its decision for the flop hold time after that edge. This is met because the comparator only resets after the clock-to-output delay of the `cmp_clk` flop, but the path should be kept in the flow timing.

## Co-simulation wrapper

`rtl/cal_fsm_cosim.v` packs the ports into one input and one output vector, because `vlnggen` would otherwise reorder them. `d_cosim` connects each vector most significant bit first, which gives the following instance node lists.

| d_cosim list | Position | Signal |
|--------------|----------|--------|
| inputs | 0 | `cmp` (`din[2]`) |
| inputs | 1 | `rst_n` (`din[1]`) |
| inputs | 2 | `clk` (`din[0]`) |
| outputs | 0 | `done` (`dout[8]`) |
| outputs | 1 | `cmp_en` (`dout[7]`) |
| outputs | 2 | `cmp_clk` (`dout[6]`) |
| outputs | 3 to 8 | `code[5]` to `code[0]` (`dout[5:0]`) |

An instance therefore reads:

```
afsm [cmp rst_n clk] [done cmp_en cmp_clk code5 code4 code3 code2 code1 code0] fsm
.model fsm d_cosim simulation="build/rtl/cal_fsm_cosim.so" delay=100p
```

The library path is resolved from the folder ngspice runs in. Verilator models are two-state and start at zero, so the outputs only take their reset values at the first `clk` edge with `rst_n` low. A testbench must therefore run the clock for at least one edge during reset.

## Building

`make cosim` runs `ngspice vlnggen` in `build/rtl` and writes `build/rtl/cal_fsm_cosim.so`, and `make clean` removes `build/rtl`. The build needs Verilator and g++ and takes about 15 s. `vlnggen` names the library after its first `.v` argument, so the wrapper is passed before `cal_fsm.sv`. It also exits with status 0 when compilation fails, so the Makefile deletes the old library first and checks that a new one was written.

A `d_cosim` instance whose library cannot be loaded prints `d_cosim failed to load simulation binary` and the simulation runs on without any logic. Every deck that uses the wrapper must be checked for that message.

## Verification

`tests/test_fsm_cosim.py` builds the library with `make cosim` and runs `tests/cases/fsm_cosim.sp` in ngspice. The deck drives the wrapper through 100 ps bridges and closes the loop with an ideal comparator on a behavioural output current (in uA)

    out = 2 * code - 64 + offset_ua - 1 (while cmp_en is high)

so the search ends on the code whose residual `2 * code - 64 + offset_ua` lies in [-1, +1) uA. Exact ties at odd integer offsets are not tested, because the strict comparison puts them at +1 uA. For each offset the test checks the reset values, `done` on edge 25, `cmp_en` falling with `done`, six `cmp_clk` pulses on edges 13 to 24, and the final code.

| Offset (uA) | Case | Final code |
|-------------|------|------------|
| -9.4 | mid range | 37 |
| 63.6 | low end | 0 |
| -61.7 | high end | 63 |
| 10.95 | just below the threshold at 11 uA | 27 |
| 11.05 | just above the threshold at 11 uA | 26 |
| 80 | beyond the range, clamped | 0 |
| -80 | beyond the range, clamped | 63 |

All seven cases pass with ngspice 45 and Verilator 5.046. The RTL is lint-clean with `verilator -Wall`, compiles in Icarus (`-g2012`) and synthesises in Yosys. The FSM has not been run through the place-and-route flow or simulated at gate level.
