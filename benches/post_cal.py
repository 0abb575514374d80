import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from runeye_meas import MeasurementError, cycles_between, read_wrdata, rising_edges, window_mean
from runeye_meas.landing import fine_step, landing_steps, values_before
from runeye_meas.squelch import squelch_breaks, squelched
from runeye_meas.waveform import OPERATING_POINTS, print_figure, print_operating_points

IDLE_DELAY = 100e-9   # after done, for the preamp to drop out and the code to settle
IDLE_WINDOW = 300e-9
T_RELEASE = 200e-9    # reset released, as in the deck
T_HOLD = 2.75e-6      # reset asserted again, as in the deck
UNTRIMMED_WINDOW = (T_HOLD + 150e-9, T_HOLD + 290e-9)
STROBES = 9           # six coarse and three fine comparisons
STROBE_LEAD = 1e-9    # the output is read this long before each strobe
LANDING_SPAN = 8      # fine steps of untrimmed offset within which the landing is judged

run = Path(os.environ["SIGNOFF_DIR"])
vdd = float(os.environ["SIGNOFF_VDD"])
names = (["vdiff", "clk", "rst", "done", "idd"] + OPERATING_POINTS + ["cmp_clk"]
         + [f"d{bit}" for bit in range(6)] + [f"f{bit}" for bit in range(3)]
         + [f"la_trim{bit}" for bit in range(4)] + [f"los_trim{bit}" for bit in range(4)] + ["los", "data"])
data = read_wrdata(run / "calibration.dat", names)
t = data["x"]

cycles = cycles_between(t, data["clk"], data["rst"], data["done"], vdd / 2)
done_at = rising_edges(t, data["done"], vdd / 2)[0]
start, stop = done_at + IDLE_DELAY, done_at + IDLE_DELAY + IDLE_WINDOW
if stop > T_HOLD:
    raise MeasurementError(f"done at {done_at * 1e6:.3f} us leaves no idle window before reset")


def logic_level(name, at):
    level = float(values_before(t, data[name], [at], 0.0)[0])
    if 0.2 * vdd < level < 0.8 * vdd:
        raise MeasurementError(f"{name} sits at {level:.2f} V at {at * 1e6:.3f} us")
    return int(level > vdd / 2)


def code_at(at):
    coarse = sum(logic_level(f"d{bit}", at) << bit for bit in range(6))
    fine = sum(logic_level(f"f{bit}", at) << bit for bit in range(3))
    return coarse, fine


def trim_at(name, at):
    return sum(logic_level(f"{name}{bit}", at) << bit for bit in range(4))


middle = 0.5 * (start + stop)
coarse, fine = code_at(middle)
trimmed = window_mean(t, data["vdiff"], start, stop)
untrimmed = window_mean(t, data["vdiff"], *UNTRIMMED_WINDOW)

print_figure("cal_cycles", cycles)
print_figure("cal_code", coarse)
print_figure("cal_fine", fine)
print_figure("offset_mv", abs(trimmed), 1e3)
print_figure("residual_mv", trimmed, 1e3)
print_figure("offset_raw_mv", abs(untrimmed), 1e3)
print_figure("idd_ma", window_mean(t, data["idd"], start, stop), 1e3)

# RECEIVER IN THE DARK
print_figure("la_trim", trim_at("la_trim", middle))
print_figure("los_trim", trim_at("los_trim", middle))
print_figure("los", squelched(t, data["los"], data["data"], vdd, start, stop))
print_figure("squelch_breaks", squelch_breaks(t, data["los"], data["data"], vdd, T_RELEASE, done_at))

# LANDING, nominal devices only
# The fine search's three trials give the fine step at this corner, and the untrimmed
# offset in fine steps gives the code that the search should end on. With mismatch, or
# with an untrimmed offset of more than two coarse steps, a coarse step is no longer four
# fine ones to within a fine step, so no expected code is claimed there and a row that
# asks for one finds no figure.
strobes = rising_edges(t, data["cmp_clk"], vdd / 2)
strobes = strobes[strobes < done_at]
if len(strobes) != STROBES:
    raise MeasurementError(f"{len(strobes)} comparator strobes before done, {STROBES} expected")
fine_trials = strobes[-3:]
codes = [code_at(at - STROBE_LEAD)[1] for at in fine_trials]
step = fine_step(codes, values_before(t, data["vdiff"], fine_trials, STROBE_LEAD))
print_figure("fine_step_mv", step, 1e3)
if not os.environ.get("SIGNOFF_SEED") and abs(untrimmed) <= LANDING_SPAN * step:
    print_figure("landing_steps", landing_steps(coarse, fine, untrimmed, step))

print_operating_points(data, start, stop)
