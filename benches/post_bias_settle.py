import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from runeye_meas import MeasurementError, read_wrdata
from runeye_meas.waveform import print_figure

RAMP_END = 200e-9  # t_ramp in benches/bias_settle.sp
BAND = 0.01
LINES = ["vbn", "vbs", "vbp"]


def settling_time(t, v, name):
    """Time after the ramp's end until v stays within BAND of its last value."""
    final = v[-1]
    if not np.isfinite(final) or abs(final) < 0.05:
        raise MeasurementError(f"{name}: final value {final:g} V, the line did not come up")

    # The run must end settled: over its last quarter the line may move a tenth of the band.
    tail = t >= t[0] + 0.75 * (t[-1] - t[0])
    if np.max(np.abs(v[tail] - final)) > 0.1 * BAND * abs(final):
        raise MeasurementError(f"{name}: still moving over the last quarter of the run")

    outside = np.nonzero((t > RAMP_END) & (np.abs(v - final) > BAND * abs(final)))[0]
    if len(outside) == 0:
        raise MeasurementError(f"{name}: inside the band from the ramp's end, no settling to time")
    last = outside[-1]
    if last + 1 >= len(t):
        raise MeasurementError(f"{name}: outside the band at the end of the run")

    # crossing of the band edge between the last point outside and the next one
    edge = final + np.sign(v[last] - final) * BAND * abs(final)
    fraction = (v[last] - edge) / (v[last] - v[last + 1])
    crossing = t[last] + fraction * (t[last + 1] - t[last])
    return crossing - RAMP_END


data = read_wrdata(Path(os.environ["SIGNOFF_DIR"]) / "bias_settle.dat", LINES)
times = {name: settling_time(data["x"], data[name], name) for name in LINES}
for name in LINES:
    print(f"# {name}: final {data[name][-1]:.4f} V, settled {times[name] * 1e9:.1f} ns after the ramp")
print_figure("settle_ns", max(times.values()), 1e9)
