import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from runeye_meas import MeasurementError, read_wrdata
from runeye_meas.waveform import check_trace, print_figure

POINTS = [("1mhz", 1e6), ("10mhz", 10e6), ("100mhz", 100e6)]

run = Path(os.environ["SIGNOFF_DIR"])
zt = read_wrdata(run / "psrr_zt.dat", ["zt"])
freq, transimpedance = check_trace(zt["x"], zt["zt"], "zt")


def at(freq, values, where):
    if not freq[0] <= where <= freq[-1]:
        raise MeasurementError(f"{where:g} Hz lies outside the sweep {freq[0]:g} to {freq[-1]:g} Hz")
    return float(10.0 ** np.interp(np.log10(where), np.log10(freq), np.log10(values)))


for label, where in POINTS:
    print_figure(f"tz_{label}_dbohm", 20.0 * np.log10(at(freq, transimpedance, where)))

# output per supply volt over ohms of transimpedance is amperes per volt, printed as nA/mV
for source in ("vdd", "pd_return"):
    data = read_wrdata(run / f"psrr_{source}.dat", [source])
    if not np.array_equal(data["x"], freq):
        raise MeasurementError(f"psrr_{source}.dat: another frequency grid than psrr_zt.dat")
    for label, where in POINTS:
        print_figure(f"{source}_{label}_na_per_mv", at(freq, data[source], where) / at(freq, transimpedance, where), 1e6)
