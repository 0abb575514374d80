import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from benches.gen_stimulus import BIT, SENS_BITS, SENS_START, SENS_STOP
from runeye_meas import MeasurementError, prbs7, read_wrdata, rising_edges
from runeye_meas.bits import check_bits, edge_jitter, ready_time, response_times
from runeye_meas.waveform import print_figure

COUNT_FROM = 3.2e-6   # after the wake, which starts at 0

run = Path(os.environ["SIGNOFF_DIR"])
vdd = float(os.environ["SIGNOFF_VDD"])
data = read_wrdata(run / "sens.dat", ["done", "data", "los"])
t = data["x"]

done = rising_edges(t, data["done"], vdd / 2)
if len(done) == 0 or done[0] > SENS_START:
    raise MeasurementError("calibration was not done before the light started")

bits = check_bits(t, data["data"], vdd / 2, prbs7(SENS_BITS), BIT, SENS_START, COUNT_FROM)
print_figure("errors", bits["errors"])
print_figure("counted", bits["counted"])
print_figure("latency_ns", bits["delay"], 1e9)
print_figure("ready_us", ready_time(bits["instants"], bits["correct"]), 1e6)

counted = bits["instants"][bits["instants"] >= COUNT_FROM]
print_figure("jitter_ui", edge_jitter(t, data["data"], vdd / 2, BIT, bits["delay"], SENS_START,
                                      counted[0] - 0.5 * BIT, counted[-1] + 0.5 * BIT))

clear, set_time = response_times(t, data["los"], vdd / 2, SENS_START, SENS_STOP)
print_figure("los_clear_us", clear, 1e6)
print_figure("los_set_us", set_time, 1e6)
print_figure("los_response_us", max(clear, set_time), 1e6)
