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

### Co-simulation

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

All seven cases pass with ngspice 45 and Verilator 5.046. The RTL is lint-clean with `verilator -Wall`.

### Logic bench

`benches/logic.py` compiles two testbenches from `benches/logic/` with Icarus 13 (`iverilog -g2012`), runs them and prints `failures` and `reset_unknowns`. It exits with an error when a testbench does not compile, stops early or prints no summary line, so a run that could not finish is never read as zero. `make logic` runs it into `build/logic`.

`cal_fsm_tb.sv` closes the loop around a behavioural front end whose output (in uA) is

    out = offset + 2 * (code - 32) - 1 (while cmp_en is high)

with the code step and the half step as parameters. A new code reaches the output 20 ns after it is set. The comparator fires on the rising edge of `cmp_clk` while `cmp_en` is high, decides 8 ns later and holds its decision in between, as the SR latch does, and it is unknown until its first decision. The expected code is computed separately in the testbench as the code whose residual `offset + 2 * (code - 32)` lies closest to zero. The testbench runs 562 calibrations:

- 379 offsets from -70 to +70 uA in 0.37 uA steps, across the trim range and past both ends
- 0.02 uA either side of each of the 64 decision thresholds (offset = 65 - 2 * code uA)
- offsets of +80, -80, +10000 and -10000 uA, which must end at 0 or 63
- reset asserted between edges 1 and 25 of a search, for each edge, then a restart at another offset
- reset held for 2000 cycles, then a calibration whose code is watched for 2000 cycles after `done`

After every rising edge the testbench checks `cmp_clk`, `cmp_en` and `done` against the sequence table, checks that `code` stays at 32 until edge 13 and moves only on the deciding edges, and checks the final code from edge 24 on. While `rst_n` is low, and 1 ns after it falls, every output must hold its reset value. After `done` the testbench toggles `cmp` itself on every cycle, and the code must not move.

`cal_fsm_reset_tb.sv` starts with every input unknown. At 100 ns `rst_n` is asserted while `clk` and `cmp` are still unknown, then the clock runs for four cycles in reset, and reset is released with known inputs for 40 cycles, past `done`. Every X or Z among the nine output bits counts, at each of 46 samples. A missing reset on `code`, `trial`, `cmp_clk`, `cmp_en` or `done` shows at the outputs. Without their reset, `state` and `settle_count` leave every output known but hold the FSM in settling, and only the self-checking bench sees that. `tests/test_logic.py` removes each of these resets in turn from a copy of the RTL and checks that the matching figure rises above zero, that the clean FSM gives zero on both, and that a compile error or a missing simulator stops the script.

| Figure | Value | Run |
|--------|-------|-----|
| `logic.failures` | 0 of 94253 checks | `signoff sim signoff/runeye.toml logic --corner tt`, RTL |
| `logic.reset_unknowns` | 0 | same run, RTL |

The planted fault `fsm_settle_off_by_one` compares the settle counter with 12 where 11 was meant, so the FSM settles for 13 cycles. Signoff's faults check applies it to a copy and expects `logic.failures` to rise above zero.

### Place and route

`benches/flow.py` takes the FSM through the kit's stock OpenROAD-flow-scripts (platform sky130hd) with `flow/cal_fsm/config.mk` and `flow/cal_fsm/constraint.sdc`, up to `finish`. It reads the worst setup and hold slack from the final report's metrics and the violation count from the detailed router's metrics and DRC report, and fails when any of them is missing. `make flow` runs it into `build/flow`.

| Setting | Value |
|---------|-------|
| Synthesis | yosys-slang front end, mapped with the tt Liberty |
| Timing corners | slow `ss_100C_1v60`, fast `ff_n40C_1v95` (`CORNERS = slow fast`) |
| Clock | 50 ns on `clk`, 0.25 ns uncertainty |
| Derate | 0.95 early, 1.05 late |
| `cmp` input delay | 0.5 ns min, 15 ns max |
| `rst_n` input delay | 0.5 ns min, 10 ns max |
| Output delay | 0 ns min, 10 ns max, 20 fF load |
| Input drive | `sky130_fd_sc_hd__buf_4` |
| Die and core | 80 by 80 um, core 60 by 60 um, placement density 0.5 |
| Setup and hold repair margin | 0.1 ns |

The `cmp` window follows from the sequence. The comparator output only moves after a `cmp_clk` rise, one cycle ahead of the edge that samples it, and it decides within 10 ns at ss_cold.

The SDC times `rst_n` as a clocked input, so recovery and removal are checked at both corners. In the front end the reset is released as the supply arrives, with no relation to `clk`. This is tolerated because only `cmp_en` and bit 0 of `settle_count` change on the first edge after release. A late bit 0 delays the whole search by one cycle, and a late `cmp_en` leaves the preamp 550 ns instead of 600 ns to settle.

| Figure | Value | Run |
|--------|-------|-----|
| `flow.setup_slack_ns` | 32.579 ns (slow, `cmp` to `code[2]`) | `signoff sim signoff/runeye.toml flow --corner tt` |
| `flow.hold_slack_ns` | 0.092 ns (fast, `trial[2]` to itself) | same run |
| `flow.route_violations` | 0 | same run |

The slack comes from the flow's own OpenSTA on its OpenRCX extraction of the routed layout. The block has 63 cells after synthesis and a cell area of 1338 um2, which the flow reports as 39 % utilisation. The flow takes about 85 s on 3 cores.

### Not done

- No gate-level simulation of the synthesised or routed netlist.
- The flow's KLayout DRC and LVS were not run, and `make lvs` fails as installed. The routing figure is the detailed router's own count.
- A reset release close to a `clk` edge is argued above but not simulated.
- Offsets exactly on a threshold are not run, for the reason given for the co-simulation.
