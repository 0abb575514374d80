# Calibration FSM

The calibration FSM (`rtl/cal_fsm.sv`) trims the offset of the front end once after reset. It waits for the bias and the analog chain to settle, runs a 6-bit successive-approximation search on the coarse DAC code and then a 3-bit search on the fine code, firing the StrongARM comparator once per bit. Each search has its own rounding unit in the DAC, so both end on the nearest code rather than truncating. After the last fine bit the FSM asserts `done`, powers the comparator down, turns the rounding units off and holds both codes until the next reset. Every output is a register clocked on the rising edge of `clk`, and the reset is asynchronous.

## Ports

| Port | Direction | Width | Function |
|------|-----------|-------|----------|
| `clk` | in | 1 | 20 MHz clock |
| `rst_n` | in | 1 | Asynchronous reset, active low |
| `cmp` | in | 1 | Comparator decision, high when the output is above zero |
| `code` | out | 6 | Coarse DAC code, 32 is zero |
| `fine` | out | 3 | Fine DAC code, 3 is zero |
| `round_coarse` | out | 1 | Coarse rounding unit (1 uA into `iout_rep`) |
| `round_fine` | out | 1 | Fine rounding unit (0.25 uA into `iout_rep`) |
| `test` | out | 1 | Test units (1.25 uA into `iout_sig`), held low |
| `cmp_clk` | out | 1 | Comparator clock, the StrongARM fires on the rising edge |
| `cmp_en` | out | 1 | Comparator enable |
| `done` | out | 1 | Calibration finished |

`test` is reserved for the loss-of-signal trim, which the FSM does not run yet. It is a register held at its reset value, so synthesis ties it low.

## Registers

| Register | Width | Reset | Function |
|----------|-------|-------|----------|
| `state` | 2 | `SETTLE` | `SETTLE`, `FIRE`, `DECIDE` or `FINISHED` |
| `settle_count` | 4 | 0 | Settling cycles counted |
| `trial` | 6 | 100000 | Coarse bit under test, one-hot |
| `fine_trial` | 3 | 100 | Fine bit under test, one-hot |
| `in_fine` | 1 | 0 | Coarse code decided, fine search under way |

## Sequence

Rising `clk` edges are counted from reset release, so edge 1 is the first rising edge after `rst_n` goes high. The table gives the outputs just after each edge.

| Edge | `cmp_clk` | `code` | `fine` | `round_coarse` | `round_fine` | `cmp_en` | `done` |
|------|-----------|--------|--------|----------------|--------------|----------|--------|
| in reset | 0 | 100000 | 011 | 0 | 0 | 0 | 0 |
| 1 to 12 | 0 | held (settling, 600 ns) | 011 | 1 from edge 1 | 0 | 1 from edge 1 | 0 |
| 13 | 1 | held, trial bit 5 set | 011 | 1 | 0 | 1 | 0 |
| 14, 16, 18, 20, 22 | 0 | bits 5 to 1 decided, next trial bit set | 011 | 1 | 0 | 1 | 0 |
| 15, 17, 19, 21, 23 | 1 | held | 011 | 1 | 0 | 1 | 0 |
| 24 | 0 | bit 0 decided | 100 (first fine trial) | 0 | 1 | 1 | 0 |
| 25, 27, 29 | 1 | held | held | 0 | 1 | 1 | 0 |
| 26, 28 | 0 | held | bits 2 and 1 decided, next trial bit set | 0 | 1 | 1 | 0 |
| 30 | 0 | held | bit 0 decided | 0 | 1 | 1 | 0 |
| 31 and later | 0 | held | held | 0 | 0 | 0 | 1 |

`test` is low throughout. At each deciding edge the trial bit is cleared when `cmp` is high and kept when it is low. The comparator fires nine times, and calibration takes 31 cycles (1.55 us) from reset release to `done`. The comparator and both rounding units stay off while the FSM is held in reset, so a front end held in reset sits at the zero trim (coarse 32, fine 3) with nothing added, which is where the untrimmed offset is measured.

The coarse rounding unit subtracts half a coarse step while the coarse bits are searched, so the coarse search leaves a residual between 1 uA less one coarse step and +1 uA. The fine rounding unit then subtracts half a fine step (0.25 uA), and the fine search ends within a quarter of a microampere of zero wherever the fine span of -1.5 to +2 uA reaches. The swap of the two units happens on edge 24, together with the first fine trial, so the fine search sees its own rounding from its first strobe on edge 25.

Note that `cmp` is sampled on the same edge that lowers `cmp_clk`. The comparator must hold its decision for the flop hold time after that edge. This is met because the comparator only resets after the clock-to-output delay of the `cmp_clk` flop, and the path is kept in the flow timing.

## Co-simulation wrapper

`rtl/cal_fsm_cosim.v` packs the ports into one input and one output vector, because `vlnggen` would otherwise reorder them. `d_cosim` connects each vector most significant bit first, which gives the following instance node lists.

| d_cosim list | Position | Signal |
|--------------|----------|--------|
| inputs | 0 | `cmp` (`din[2]`) |
| inputs | 1 | `rst_n` (`din[1]`) |
| inputs | 2 | `clk` (`din[0]`) |
| outputs | 0 | `done` (`dout[14]`) |
| outputs | 1 | `cmp_en` (`dout[13]`) |
| outputs | 2 | `cmp_clk` (`dout[12]`) |
| outputs | 3 | `test` (`dout[11]`) |
| outputs | 4 | `round_fine` (`dout[10]`) |
| outputs | 5 | `round_coarse` (`dout[9]`) |
| outputs | 6 to 8 | `fine[2]` to `fine[0]` (`dout[8:6]`) |
| outputs | 9 to 14 | `code[5]` to `code[0]` (`dout[5:0]`) |

An instance therefore reads:

```
afsm [cmp rst_n clk]
+ [done cmp_en cmp_clk test round_fine round_coarse f2 f1 f0 c5 c4 c3 c2 c1 c0] fsm
.model fsm d_cosim simulation="build/rtl/cal_fsm_cosim.so" delay=100p
```

The library path is resolved from the folder ngspice runs in. Verilator models are two-state and start at zero, so the outputs only take their reset values at the first `clk` edge with `rst_n` low. A testbench must therefore run the clock for at least one edge during reset.

## Building

`make cosim` runs `ngspice vlnggen` in `build/rtl` and writes `build/rtl/cal_fsm_cosim.so`. The build needs Verilator and g++ and takes about 15 s. `vlnggen` names the library after its first `.v` argument, so the wrapper is passed before `cal_fsm.sv`. It also exits with status 0 when compilation fails, so the Makefile deletes the old library first and checks that a new one was written.

A `d_cosim` instance whose library cannot be loaded prints `d_cosim failed to load simulation binary` and the simulation runs on without any logic. Every deck that uses the wrapper must be checked for that message.

The RTL and the wrapper are lint-clean with `verilator -Wall --lint-only` (Verilator 5.046).

## Verification

### Co-simulation

`tests/test_fsm_cosim.py` builds the library with `make cosim` and runs `tests/cases/fsm_cosim.sp` in ngspice. The deck drives the wrapper through 100 ps bridges and closes the loop with an ideal comparator on a behavioural output current (in uA)

    out = offset + 2 * (code - 32) + 0.5 * (fine - 3) - round_coarse - 0.25 * round_fine + 1.25 * test

which is the DAC's differential current with a 1 uA unit. The expected codes are computed in the test as the highest coarse code whose output less the coarse rounding unit is not above zero, and then the highest fine code whose output less the fine rounding unit is not above zero. For each offset the test checks the reset values, `done` on edge 31, `cmp_en` and `round_coarse` rising on edge 1, `round_coarse` falling and `round_fine` rising on edge 24, both falling on edge 31, `test` low throughout, nine `cmp_clk` pulses on edges 13 to 30, the fine code at 3 until edge 24, and the final codes, which must not move after `done`.

| Offset (uA) | Case | Coarse code | Fine code | Residual (uA) |
|-------------|------|-------------|-----------|---------------|
| -9.4 | mid range | 37 | 2 | 0.10 |
| 63.6 | low end | 0 | 4 | 0.10 |
| -61.7 | high end | 63 | 2 | -0.20 |
| 10.95 | just below the coarse threshold at 11 uA | 27 | 1 | -0.05 |
| 11.05 | just above the coarse threshold at 11 uA | 26 | 5 | 0.05 |
| -9.77 | just below the fine threshold at -9.75 uA | 37 | 3 | 0.23 |
| -9.73 | just above the fine threshold at -9.75 uA | 37 | 2 | -0.23 |
| 23.23 | just below the fine threshold at 23.25 uA | 20 | 5 | 0.23 |
| 23.27 | just above the fine threshold at 23.25 uA | 20 | 4 | -0.23 |
| 80 | beyond the range, clamped | 0 | 0 | 14.5 |
| -80 | beyond the range, clamped | 63 | 7 | -16.0 |

All eleven cases pass with ngspice 45 and Verilator 5.046 (`python3 -m pytest tests/test_fsm_cosim.py`).

### Logic bench

`benches/logic.py` compiles two testbenches from `benches/logic/` with Icarus 13 (`iverilog -g2012`), runs them and prints `failures` and `reset_unknowns`. It exits with an error when a testbench does not compile, stops early or prints no summary line, so a run that could not finish is never read as zero. `make logic` runs it into `build/logic`.

`cal_fsm_tb.sv` closes the loop around a behavioural front end whose output (in uA) is

    out = offset + coarse(code) + 0.5 * (fine - 3) - 1.0 * round_coarse - 0.25 * round_fine + 1.25 * test

where `coarse(code)` is a table of the coarse DAC, zero at code 32 and 2 uA a step unless a case widens one step. A new code or rounding state reaches the output 20 ns after it is set. The comparator fires on the rising edge of `cmp_clk` while `cmp_en` is high, decides 8 ns later and holds its decision in between, as the SR latch does, and it is unknown until its first decision. The expected codes are computed separately in the testbench by a scan over every coarse code and then every fine code, as for the co-simulation, and the bits decided after each edge follow from them.

After every rising edge the testbench checks `cmp_clk`, `cmp_en`, `round_coarse`, `round_fine`, `test`, `done`, `code` and `fine` against the sequence table, including the partly decided codes with their trial bits. While `rst_n` is low, and 1 ns after it falls, every output must hold its reset value. After `done` the testbench toggles `cmp` itself on every cycle, and no output may move. Within the trim range the final residual must also lie in (-0.25, +0.25] uA, a check of the rounding that does not rely on the expected codes.

The testbench runs 2614 calibrations:

| Case | DAC | Calibrations |
|------|-----|--------------|
| Offsets from -70.003 to +69.857 uA in 0.37 uA steps, across the trim range and past both ends, each watched for 40 cycles after `done` | ideal | 379 |
| 0.02 uA either side of each of the 64 coarse thresholds | ideal | 128 |
| 0.02 uA either side of each fine threshold that the search can reach, at every coarse code | ideal | 518 |
| Offsets of +80, -80, +10000 and -10000 uA, which must end at coarse 0 and fine 0, or coarse 63 and fine 7 | ideal | 4 |
| Reset asserted after each of edges 1 to 31, 9 ns after the edge at one offset and 46 ns after it (4 ns before the next edge) at another, each followed by a full calibration | ideal | 124 |
| Reset held for 2000 cycles, then a calibration watched for 2000 cycles after `done` | ideal | 1 |
| Offsets across a 2.6 uA step between codes 31 and 32, then every threshold as above | 2.6 uA step | 719 |
| Offsets across a 3.2 uA step between codes 47 and 48, then every threshold as above | 3.2 uA step | 741 |

The sweep offsets never come closer than 3 nA to a threshold, because the thresholds lie on a 0.25 uA grid and an offset exactly on one would be decided by rounding in the real arithmetic.

The fine code reaches its ends only in a few places, and the testbench counts a failure if a run never gets there. With a coarse rounding unit of 1 uA the coarse residual never exceeds +1 uA, so fine code 0 (which needs more than +1.25 uA) is reached only at the lower clamp, coarse code 0. Fine code 7 needs a residual of -1.75 uA or less, which inside the coarse range takes a coarse step wider than 2.75 uA. The 2.6 uA step, the widest that mismatch gives at ss_cold, ends on fine code 6 at worst. The 3.2 uA step is therefore run as well, so that the search also ends on fine code 7 below coarse code 63. In the run below, 18 calibrations ended on fine code 0 and 33 on fine code 7, 11 of them below coarse code 63.

`cal_fsm_reset_tb.sv` starts with every input unknown. At 100 ns `rst_n` is asserted while `clk` and `cmp` are still unknown, then the clock runs for four cycles in reset, and reset is released with known inputs for 45 cycles, past `done`. Every X or Z among the 15 output bits counts, at each of 51 samples.

`tests/test_logic.py` removes the reset of each register in turn from a copy of the RTL and checks that the matching figure rises above zero. A missing reset on `code`, `fine`, `trial`, `fine_trial`, `round_coarse`, `round_fine`, `test`, `cmp_clk`, `cmp_en` or `done` shows at the outputs. Without their reset, `state` and `settle_count` leave every output known but hold the FSM in settling, and an unknown `in_fine` takes the `else` branch in simulation, so the FSM runs the fine search first. Only the self-checking bench sees these three. The test also checks that the clean FSM gives zero on both figures, and that a compile error or a missing simulator stops the script.

| Figure | Value | Run |
|--------|-------|-----|
| `logic.failures` | 0 of 746665 checks | `signoff sim signoff/runeye.toml logic --corner tt`, RTL |
| `logic.reset_unknowns` | 0 | same run, RTL |

The run takes about 4 s.

### Planted faults

Both faults are patches that signoff's faults check applies to a copy of the project, and both are expected to raise `logic.failures` above zero.

| Fault | Slip | Effect | `failures` on a patched copy |
|-------|------|--------|------------------------------|
| `fsm_settle_off_by_one` | settle counter compared with 12 where 11 was meant | 13 settling cycles, first strobe after edge 14, `done` after edge 32 | 82026 |
| `fsm_fine_end_on_bit1` | end of the fine search tested on `fine_trial[1]` where `fine_trial[0]` was meant | fine bit 0 left at its trial value of 1, eight strobes, `done` after edge 29 | 32750 |

The counts come from `python3 benches/logic.py` on a copy of the project with the patch applied by `patch -p1`.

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
| Output delay, every output | 0 ns min, 10 ns max, 20 fF load |
| Input drive | `sky130_fd_sc_hd__buf_4` |
| Die and core | 80 by 80 um, core 60 by 60 um, placement density 0.5 |
| Setup and hold repair margin | 0.1 ns |
| Flow threads | 2 (`NUM_CORES` in `benches/flow.py`) |

The `cmp` window follows from the sequence. The comparator output only moves after a `cmp_clk` rise, one cycle ahead of the edge that samples it, and it decides within 10 ns at ss_cold.

The SDC times `rst_n` as a clocked input, so recovery and removal are checked at both corners. In the front end the reset is released as the supply arrives, with no relation to `clk`. This is tolerated because only `cmp_en`, `round_coarse` and bit 0 of `settle_count` change on the first edge after release. A late bit 0 delays the whole search by one cycle, and a late `cmp_en` or `round_coarse` leaves the chain 550 ns instead of 600 ns to settle before the first strobe.

| Figure | Value | Run |
|--------|-------|-----|
| `flow.setup_slack_ns` | 32.179 ns (slow, `cmp` to `code[2]`) | `python3 benches/flow.py --out build/flow_fsm` |
| `flow.hold_slack_ns` | 0.098 ns (fast, `trial[2]` to itself) | same run |
| `flow.route_violations` | 0 | same run |

The slack comes from the flow's own OpenSTA on its OpenRCX extraction of the routed layout. After synthesis the block has 104 cells (32 flip-flops, 1295 um2), and `test` is a tie cell. After repair the cell area is 1894 um2 with 51 repair buffers, which the flow reports as 55 % utilisation. The run took 168 s on 2 threads.

### Not done

- No gate-level simulation of the synthesised or routed netlist.
- The flow's KLayout DRC and LVS were not run, and `make lvs` fails as installed. The routing figure is the detailed router's own count.
- A reset release close to a `clk` edge is argued above but not simulated.
- Offsets exactly on a threshold are not run, for the reason given for the sweep.
- The loss-of-signal trim and the limiting amplifier's trim are not in the FSM yet, and `test` stays low.
