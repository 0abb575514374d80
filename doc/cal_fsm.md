# Calibration FSM

The calibration FSM (`rtl/cal_fsm.sv`) trims the front end and the receiver once after reset. It waits for the bias and the analog chain to settle, runs a 6-bit successive-approximation search on the coarse DAC code and then a 3-bit search on the fine code, firing the StrongARM comparator once per bit. It then searches the limiting amplifier's trim (`la_trim`) against `decision` and the loss-of-signal reference (`los_trim`) against `los_raw`, both in the same four bit slots, with the test current on. Every search has its own rounding, except the loss-of-signal one, so the codes end on the nearest step rather than truncating. After the last trim bit the FSM asserts `done`, powers the comparator down, turns the rounding and the test current off and holds every code until the next reset. Every output is a register clocked on the rising edge of `clk`, and the reset is asynchronous.

## Ports

| Port | Direction | Width | Function |
|------|-----------|-------|----------|
| `clk` | in | 1 | 20 MHz clock |
| `rst_n` | in | 1 | Asynchronous reset, active low |
| `cmp` | in | 1 | Comparator decision, high when the output is above zero |
| `decision` | in | 1 | Limiting amplifier's decision, high when the input is above the threshold, asynchronous |
| `los_raw` | in | 1 | Loss-of-signal comparator, high when `thp - thn` is below the reference, asynchronous |
| `code` | out | 6 | Coarse DAC code, 32 is zero |
| `fine` | out | 3 | Fine DAC code, 3 is zero |
| `la_trim` | out | 4 | Limiting amplifier trim, 8 is about zero, a higher code moves `decision` towards 1 |
| `los_trim` | out | 4 | Loss-of-signal reference, a higher code raises it |
| `round_coarse` | out | 1 | Coarse rounding unit (1 uA into `iout_rep`) |
| `round_fine` | out | 1 | Fine rounding unit (0.25 uA into `iout_rep`) |
| `test` | out | 1 | Test units (1.25 uA into `iout_sig`), and the half step of `la_input` (its `round` input) |
| `cmp_clk` | out | 1 | Comparator clock, the StrongARM fires on the rising edge |
| `cmp_en` | out | 1 | Comparator enable, and `fast` of the threshold (resistors shorted) |
| `done` | out | 1 | Calibration finished, enables `data` and `los` in the analog top |

## Registers

| Register | Width | Reset | Function |
|----------|-------|-------|----------|
| `state` | 3 | `SETTLE` | `SETTLE`, `FIRE`, `DECIDE`, `TRIM` or `FINISHED` |
| `settle_count` | 4 | 0 | Settling cycles counted |
| `trial` | 6 | 100000 | Coarse bit under test, one-hot |
| `fine_trial` | 3 | 100 | Fine bit under test, one-hot |
| `trim_trial` | 4 | 1000 | Trim bit under test, one-hot, shared by both trims |
| `trim_count` | 2 | 0 | Cycles waited for the synchronizers |
| `in_fine` | 1 | 0 | Coarse code decided, fine search under way |
| `decision_meta`, `decision_sync` | 1 each | 0 | Two-flop synchronizer of `decision` |
| `los_raw_meta`, `los_raw_sync` | 1 each | 0 | Two-flop synchronizer of `los_raw` |

## Sequence

Rising `clk` edges are counted from reset release, so edge 1 is the first rising edge after `rst_n` goes high. With the bench clock (edges at 25 ns + k x 50 ns) and reset released at 200 ns, edge 1 is at 225 ns and edge 43 at 2.325 us. The table gives the outputs just after each edge.

| Edge | `cmp_clk` | `code` | `fine` | `la_trim`, `los_trim` | `round_coarse` | `round_fine` | `test` | `cmp_en` | `done` |
|------|-----------|--------|--------|-----------------------|----------------|--------------|--------|----------|--------|
| in reset | 0 | 100000 | 011 | 1000 | 0 | 0 | 0 | 0 | 0 |
| 1 to 12 | 0 | held (settling, 600 ns) | 011 | 1000 | 1 from edge 1 | 0 | 0 | 1 from edge 1 | 0 |
| 13 | 1 | held, trial bit 5 set | 011 | 1000 | 1 | 0 | 0 | 1 | 0 |
| 14, 16, 18, 20, 22 | 0 | bits 5 to 1 decided, next trial bit set | 011 | 1000 | 1 | 0 | 0 | 1 | 0 |
| 15, 17, 19, 21, 23 | 1 | held | 011 | 1000 | 1 | 0 | 0 | 1 | 0 |
| 24 | 0 | bit 0 decided | 100 (first fine trial) | 1000 | 0 | 1 | 0 | 1 | 0 |
| 25, 27, 29 | 1 | held | held | 1000 | 0 | 1 | 0 | 1 | 0 |
| 26, 28 | 0 | held | bits 2 and 1 decided, next trial bit set | 1000 | 0 | 1 | 0 | 1 | 0 |
| 30 | 0 | held | bit 0 decided | 1000 (trial of bit 3) | 0 | 0 | 1 | 1 | 0 |
| 31, 32 | 0 | held | held | held | 0 | 0 | 1 | 1 | 0 |
| 33, 36, 39 | 0 | held | held | bits 3, 2 and 1 decided, next trial bit set | 0 | 0 | 1 | 1 | 0 |
| 34, 35, 37, 38, 40, 41 | 0 | held | held | held | 0 | 0 | 1 | 1 | 0 |
| 42 | 0 | held | held | bit 0 decided | 0 | 0 | 0 | 1 | 0 |
| 43 and later | 0 | held | held | held | 0 | 0 | 0 | 0 | 1 |

At each deciding edge of the coarse and fine searches the trial bit is cleared when `cmp` is high and kept when it is low. The comparator fires nine times. Calibration takes 43 cycles (2.15 us) from reset release to `done`. The comparator, the rounding units and the test current stay off while the FSM is held in reset, so a front end held in reset sits at the zero trim (coarse 32, fine 3) with nothing added, which is where the untrimmed offset is measured.

The coarse rounding unit subtracts half a coarse step while the coarse bits are searched, so the coarse search leaves a residual between 1 uA less one coarse step and +1 uA. The fine rounding unit then subtracts half a fine step (0.25 uA), and the fine search ends within a quarter of a microampere of zero wherever the fine span of -1.5 to +2 uA reaches. The swap of the two units happens on edge 24, together with the first fine trial, so the fine search sees its own rounding from its first strobe on edge 25.

Note that `cmp` is sampled on the same edge that lowers `cmp_clk`. The comparator must hold its decision for the flop hold time after that edge. This is met because the comparator only resets after the clock-to-output delay of the `cmp_clk` flop, and the path is kept in the flow timing.

### Receiver trims

On edge 30 the fine rounding unit goes off and `test` goes on. `test` switches the five test units into `in_sig` and the half step of `la_input`, and `cmp_en` keeps the threshold resistors shorted, so `thp - thn` follows the trimmed outputs plus 1.25 uA of test current and the limiting amplifier sees only its own offset and trim. Both trims sit at their first trial (1000) from reset, so nothing else changes on edge 30.

`decision` and `los_raw` come from continuous-time comparators and each passes its own two-flop synchronizer. A trim bit therefore takes three cycles. The first synchronizer flop samples on the edge after the trial was set (edges 31, 34, 37 and 40), and the FSM decides two edges later (33, 36, 39 and 42) from the second flop. A high `decision` clears the trial bit of `la_trim`, and a high `los_raw` clears the trial bit of `los_trim`. The two searches share `trim_trial` and differ only in their input.

- `la_trim` ends on the highest code at which the input less the half step is not above the threshold, so after `done` the residual at the decision lies within half a step.
- `los_trim` ends on the highest code whose reference is not above `thp - thn` with the test current, so the set level is the test current above the dark level. It has no rounding.

Edge 42 decides bit 0 of both trims and drops `test`. On edge 43 `done` rises and `cmp_en` falls, which opens the threshold resistors and turns the preamp off. `done` changes exactly once between reset release and the next reset, because `data` and `los` in the analog top are squelched by it.

Every trim trial must reach `decision` and `los_raw` within one cycle, less the delay of the FSM's output buffers, because the first synchronizer flop samples on the next edge. On edge 30 this includes the test current through the front end and the shorted threshold. The logic bench allows 30 ns for `decision` and 40 ns for `los_raw`. An input that moves on the sampling edge itself is read as either value, and the search goes on with that bit.

## Co-simulation wrapper

`rtl/cal_fsm_cosim.v` packs the ports into one input and one output vector, because `vlnggen` would otherwise reorder them. `d_cosim` connects each vector most significant bit first, which gives the following instance node lists.

| d_cosim list | Position | Signal |
|--------------|----------|--------|
| inputs | 0 | `los_raw` (`din[4]`) |
| inputs | 1 | `decision` (`din[3]`) |
| inputs | 2 | `cmp` (`din[2]`) |
| inputs | 3 | `rst_n` (`din[1]`) |
| inputs | 4 | `clk` (`din[0]`) |
| outputs | 0 | `done` (`dout[22]`) |
| outputs | 1 | `cmp_en` (`dout[21]`) |
| outputs | 2 | `cmp_clk` (`dout[20]`) |
| outputs | 3 | `test` (`dout[19]`) |
| outputs | 4 | `round_fine` (`dout[18]`) |
| outputs | 5 | `round_coarse` (`dout[17]`) |
| outputs | 6 to 9 | `los_trim[3]` to `los_trim[0]` (`dout[16:13]`) |
| outputs | 10 to 13 | `la_trim[3]` to `la_trim[0]` (`dout[12:9]`) |
| outputs | 14 to 16 | `fine[2]` to `fine[0]` (`dout[8:6]`) |
| outputs | 17 to 22 | `code[5]` to `code[0]` (`dout[5:0]`) |

An instance therefore reads:

```
afsm [los_raw decision cmp rst_n clk]
+ [done cmp_en cmp_clk test round_fine round_coarse s3 s2 s1 s0 l3 l2 l1 l0
+  f2 f1 f0 c5 c4 c3 c2 c1 c0] fsm
.model fsm d_cosim simulation="build/rtl/cal_fsm_cosim.so" delay=100p
```

The library path is resolved from the folder ngspice runs in. Verilator models are two-state and start at zero, so the outputs only take their reset values at the first `clk` edge with `rst_n` low. A testbench must therefore run the clock for at least one edge during reset.

`benches/include/logic.sp` places the instance between kit cells. `cmp_out`, `decision` and `los_raw` from the analog top each enter through a `sky130_fd_sc_hd__buf_1` and the input bridge. Every output leaves through the output bridge and a `sky130_fd_sc_hd__buf_2`, which drives the nets `d0` to `d5`, `f0` to `f2`, `la_trim0` to `la_trim3`, `los_trim0` to `los_trim3`, `round_coarse`, `round_fine`, `test`, `cmp_clk`, `cmp_en` and `done`. `done` keeps its name and now has a buffer of its own, because it enters the analog top.

## Building

`make cosim` runs `ngspice vlnggen` in `build/rtl` and writes `build/rtl/cal_fsm_cosim.so`. The build needs Verilator and g++ and takes about 10 s. `vlnggen` names the library after its first `.v` argument, so the wrapper is passed before `cal_fsm.sv`. It also exits with status 0 when compilation fails, so the Makefile deletes the old library first and checks that a new one was written.

A `d_cosim` instance whose library cannot be loaded prints `d_cosim failed to load simulation binary` and the simulation runs on without any logic. Every deck that uses the wrapper must be checked for that message.

The RTL and the wrapper are lint-clean with `verilator -Wall --lint-only` (Verilator 5.046).

## Verification

### Co-simulation

`tests/test_fsm_cosim.py` builds the library with `make cosim` and runs `tests/cases/fsm_cosim.sp` in ngspice. The deck drives the wrapper through 100 ps bridges and closes the loop with an ideal comparator on a behavioural output current (in uA)

    out = offset + 2 * (code - 32) + 0.5 * (fine - 3) - round_coarse - 0.25 * round_fine + 1.25 * test

which is the DAC's differential current with a 1 uA unit. An ideal receiver closes the trim loops (in mV)

    la_in = la + (la_trim - 8) - 0.5 * test,        decision = la_in > 0
    level = dark + 4.5 * test,                      los_raw = level < 5 + (los_trim - 8)

The expected codes are computed in the test as the highest coarse code whose output less the coarse rounding unit is not above zero, then the highest fine code whose output less the fine rounding unit is not above zero, the highest `la_trim` whose input less the half step is not above zero, and the highest `los_trim` whose reference is not above the level. For each case the test checks the reset values, `done` on edge 43, `cmp_en` and `round_coarse` rising on edge 1, `round_coarse` falling and `round_fine` rising on edge 24, `round_fine` falling and `test` rising on edge 30, `test` falling on edge 42, `cmp_en` falling on edge 43, nine `cmp_clk` pulses on edges 13 to 30, the fine code at 3 until edge 24, both trims at 1000 until edge 33, and the final codes, which must not move after `done`.

| Offset (uA) | `la` (mV) | `dark` (mV) | Case | Coarse | Fine | `la_trim` | `los_trim` |
|-------------|-----------|-------------|------|--------|------|-----------|------------|
| -9.4 | 0.3 | 0.2 | mid range | 37 | 2 | 8 | 7 |
| 63.6 | 9.0 | -9.0 | low end | 0 | 4 | 0 | 0 |
| -61.7 | -9.0 | 9.0 | high end | 63 | 2 | 15 | 15 |
| 10.95 | 3.48 | 2.48 | below the coarse threshold at 11 uA and trim thresholds | 27 | 1 | 5 | 9 |
| 11.05 | 3.52 | 2.52 | above the same thresholds | 26 | 5 | 4 | 10 |
| -9.77 | -4.52 | -6.52 | below the fine threshold at -9.75 uA and trim thresholds | 37 | 3 | 13 | 0 |
| -9.73 | -4.48 | -6.48 | above the same thresholds | 37 | 2 | 12 | 1 |
| 23.23 | 0.48 | 3.98 | below the fine threshold at 23.25 uA and an `la_trim` threshold | 20 | 5 | 8 | 11 |
| 23.27 | 0.52 | 4.02 | above the same thresholds | 20 | 4 | 7 | 11 |
| 80 | 20 | -20 | beyond every range, clamped | 0 | 0 | 0 | 0 |
| -80 | -20 | 20 | beyond every range, clamped | 63 | 7 | 15 | 15 |

All eleven cases pass with ngspice 45 and Verilator 5.046 (`python3 -m pytest tests/test_fsm_cosim.py`).

### Logic bench

`benches/logic.py` compiles two testbenches from `benches/logic/` with Icarus 13 (`iverilog -g2012`), runs them and prints `failures` and `reset_unknowns`. It exits with an error when a testbench does not compile, stops early or prints no summary line, so a run that could not finish is never read as zero. `make logic` runs it into `build/logic`.

`cal_fsm_tb.sv` closes the loop around a behavioural front end whose output (in uA) is

    out = offset + coarse(code) + 0.5 * (fine - 3) - 1.0 * round_coarse - 0.25 * round_fine + 1.25 * test

where `coarse(code)` is a table of the coarse DAC, zero at code 32 and 2 uA a step unless a case widens one step. A new code or rounding state reaches the output 20 ns after it is set. The comparator fires on the rising edge of `cmp_clk` while `cmp_en` is high, decides 8 ns later and holds its decision in between, as the SR latch does, and it is unknown until its first decision.

A behavioural receiver stands for the limiting amplifier and the loss-of-signal comparator with the threshold shorted, with the same levels as the co-simulation: `decision` is high when `la + (la_trim - 8) - 0.5 * test` is above zero, and `los_raw` is high when `dark + 4.5 * test` is below `5 + (los_trim - 8)` (all in mV). `decision` follows a change of `la_trim` or `test` after 30 ns and `los_raw` follows `los_trim` or `test` after 40 ns. Both are unknown until the trims first settle.

The expected codes are computed separately in the testbench by a scan over every code of each search, as for the co-simulation, and the bits decided after each edge follow from them. After every rising edge the testbench checks every output against the sequence table, including the partly decided codes with their trial bits. Every change of `done`, `test` and `cmp_en` is counted as well, so a pulse between two checks is seen: from reset release `done` must change once, `test` twice and `cmp_en` twice. While `rst_n` is low, and 1 ns after it falls, every output must hold its reset value. After `done` the testbench toggles `cmp`, `decision` and `los_raw` itself on every cycle, and no output may move. Within each range the final residual must also lie in (-0.25, +0.25] uA for the front end and in (-0.5, +0.5] mV for `la_trim`, and the level must lie within one step above the `los_trim` reference. These checks of the rounding do not rely on the expected codes.

In the scripted cases the testbench drives `decision` and `los_raw` itself during the trims. For each bit a window value holds for a set time about the edge that the first synchronizer flop samples, and its complement holds elsewhere, so the FSM must read exactly that edge. Every one of the 16 words is run on `decision` and a rotated complement on `los_raw`.

| Window about the sampling edge | Value the FSM must decide on |
|-------------------------------|------------------------------|
| -1 to +1 ns | window |
| opens 50 ps before, closes 40 ns after | window |
| opens 50 ps after, closes 40 ns after | complement |
| opens 40 ns before, closes 50 ps after | window |
| opens 40 ns before, closes 50 ps before | complement |
| opens on the edge, or closes on it | either, never unknown |

The testbench runs 2838 calibrations:

| Case | DAC | Calibrations |
|------|-----|--------------|
| Offsets from -70.003 to +69.857 uA in 0.37 uA steps, `la` from -11.987 to +11.638 mV and the level from -4.987 to +13.913 mV, across every range and past both ends, with `decision` and `los_raw` toggling on every cycle until edge 30, each watched for 40 cycles after `done` | ideal | 379 |
| 0.02 uA either side of each of the 64 coarse thresholds and of each fine threshold that the search can reach, with `la` and the level stepped across their ranges | ideal | 646 |
| 0.02 mV either side of each of the 16 `la_trim` and 16 `los_trim` thresholds, at two front-end offsets | ideal | 64 |
| All three searches beyond both ends (clamped codes) | ideal | 4 |
| Scripted `decision` and `los_raw`, 7 windows by 16 words | ideal | 112 |
| Reset asserted after each of edges 1 to 43 (settling, coarse, fine, trims and done), 9 ns after the edge at one offset and 46 ns after it (4 ns before the next edge) at another, each followed by a full calibration | ideal | 172 |
| Reset held for 2000 cycles, then a calibration watched for 2000 cycles after `done` | ideal | 1 |
| Offsets across a 2.6 uA step between codes 31 and 32, then every front-end threshold as above | 2.6 uA step | 719 |
| Offsets across a 3.2 uA step between codes 47 and 48, then every front-end threshold as above | 3.2 uA step | 741 |

The sweep offsets never come closer than 3 nA or 13 uV to a threshold, because the thresholds lie on a 0.25 uA, 0.5 mV or 1 mV grid, and an offset exactly on one would be decided by rounding in the real arithmetic.

The fine code reaches its ends only in a few places, and the testbench counts a failure if a run never gets there. With a coarse rounding unit of 1 uA the coarse residual never exceeds +1 uA, so fine code 0 (which needs more than +1.25 uA) is reached only at the lower clamp, coarse code 0. Fine code 7 needs a residual of -1.75 uA or less, which inside the coarse range takes a coarse step wider than 2.75 uA. The 2.6 uA step, the widest that mismatch gives at ss_cold, ends on fine code 6 at worst. The 3.2 uA step is therefore run as well, so that the search also ends on fine code 7 below coarse code 63. Both trims must also end at 0 and at 15 in some run. In the run below, 18 calibrations ended on fine code 0 and 33 on fine code 7 (11 of them below coarse code 63), `la_trim` ended on 0 in 244 and on 15 in 376, and `los_trim` on 0 in 321 and on 15 in 272. The 256 trim bits sampled on a moving input were decided 128 times each way.

`cal_fsm_reset_tb.sv` starts with every input unknown. At 100 ns `rst_n` is asserted while `clk`, `cmp`, `decision` and `los_raw` are still unknown, then the clock runs for four cycles in reset, and reset is released with known inputs for 55 cycles, past `done`. Every X or Z among the 23 output bits counts, at each of 61 samples.

`tests/test_logic.py` removes the reset of each register in turn from a copy of the RTL and checks that the matching figure rises above zero. A missing reset on `code`, `fine`, `la_trim`, `los_trim`, `trial`, `fine_trial`, `trim_trial`, `round_coarse`, `round_fine`, `test`, `cmp_clk`, `cmp_en` or `done` shows at the outputs. Without their reset, `state` and `settle_count` leave every output known but hold the FSM in settling, an unknown `in_fine` takes the `else` branch in simulation, so the FSM runs the fine search first, and an unknown `trim_count` never reaches its wait, so the trims never end. Only the self-checking bench sees these four. The test also checks that the clean FSM gives zero on both figures, and that a compile error or a missing simulator stops the script.

| Figure | Value | Run |
|--------|-------|-----|
| `logic.failures` | 0 of 1351887 checks | `signoff sim signoff/runeye.toml logic`, RTL |
| `logic.reset_unknowns` | 0 | same run, RTL |

The run takes about 3 s.

### Planted faults

The faults are patches that signoff's faults check applies to a copy of the project, and each is expected to raise `logic.failures` above zero.

| Fault | Slip | Effect | `failures` on a patched copy |
|-------|------|--------|------------------------------|
| `fsm_settle_off_by_one` | settle counter compared with 12 where 11 was meant | 13 settling cycles, first strobe after edge 14, `done` after edge 44 | 120776 |
| `fsm_fine_end_on_bit1` | end of the fine search tested on `fine_trial[1]` where `fine_trial[0]` was meant | fine bit 0 left at its trial value of 1, eight strobes, trims from edge 28, `done` after edge 41 | 109538 |
| `fsm_trim_polarity` | `la_trim` trial bit kept on a high `decision` and cleared on a low one | `la_trim` runs to 0 or 15 | 54581 |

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
| `decision`, `los_raw` | false path (asynchronous, into a synchronizer) |
| Output delay, every output | 0 ns min, 10 ns max, 20 fF load |
| Input drive | `sky130_fd_sc_hd__buf_4` |
| Die and core | 100 by 100 um, core 80 by 80 um, placement density 0.5 |
| Setup and hold repair margin | 0.1 ns |
| Flow threads | 2 (`NUM_CORES` in `benches/flow.py`) |

The `cmp` window follows from the sequence. The comparator output only moves after a `cmp_clk` rise, one cycle ahead of the edge that samples it, and it decides within 10 ns at ss_cold.

`decision` and `los_raw` have no relation to `clk` and each reaches only the first flop of its synchronizer, so the SDC leaves both untimed. The second flop gives the first a full cycle to resolve, and the trims read only the second.

The SDC times `rst_n` as a clocked input, so recovery and removal are checked at both corners. In the front end the reset is released as the supply arrives, with no relation to `clk`. This is tolerated because only `cmp_en`, `round_coarse`, bit 0 of `settle_count` and the synchronizer flops change on the first edge after release. A late bit 0 delays the whole search by one cycle, a late `cmp_en` or `round_coarse` leaves the chain 550 ns instead of 600 ns to settle before the first strobe, and the synchronizers are not read before edge 33.

| Figure | Value | Run |
|--------|-------|-----|
| `flow.setup_slack_ns` | 32.244 ns (slow, `cmp` to `code[0]`) | `signoff sim signoff/runeye.toml flow` |
| `flow.hold_slack_ns` | 0.098 ns (fast, `fine_trial[0]` to itself) | same run |
| `flow.route_violations` | 0 | same run |

The slack comes from the flow's own OpenSTA on its OpenRCX extraction of the routed layout. After synthesis the block has 156 cells (52 flip-flops, 2026 um2). After repair the cell area is 2998 um2 with 76 repair buffers, 48 of them for hold, which the flow reports as 48 % utilisation. The die was enlarged from 80 by 80 um with the trims, because the same cells would have filled about 87 % of the old core. The run took 75 s on 2 threads.

### Not done

- No gate-level simulation of the synthesised or routed netlist.
- The flow's KLayout DRC and LVS were not run, and `make lvs` fails as installed. The routing figure is the detailed router's own count.
- A reset release close to a `clk` edge is argued above but not simulated.
- Metastability of the synchronizers is not modelled. RTL simulation only shows that an input moving on the sampling edge gives one of the two values.
- A missing reset on the synchronizer flops cannot be seen at the outputs, because they are overwritten on every edge after release and first read on edge 33. `tests/test_logic.py` therefore does not remove them.
- Offsets exactly on a threshold are not run, for the reason given for the sweep.
