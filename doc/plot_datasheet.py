import argparse
import csv
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from matplotlib.ticker import ScalarFormatter

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.gen_stimulus import BIT, BITS, START
from runeye_meas import MeasurementError, bandwidth, eye_opening, gain_at, prbs7, rising_edges
from runeye_meas.receiver import compression_point, oma_sensitivity, read_density, read_transfer, worst_corner
from runeye_meas.waveform import OPERATING_POINTS, read_wrdata

CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
MISMATCH_CORNERS = ["tt", "ss_cold"]
SAMPLES = 20
DPI = 100
SIZE_LIMIT = 80_000

CAL_NAMES = (["vdiff", "clk", "rst", "done", "idd"] + OPERATING_POINTS + ["cmp_clk"]
             + [f"d{bit}" for bit in range(6)] + [f"f{bit}" for bit in range(3)]
             + [f"la_trim{bit}" for bit in range(4)] + [f"los_trim{bit}" for bit in range(4)] + ["los", "data"])
EYE_NAMES = ["vdiff", "done"] + OPERATING_POINTS + ["data", "los"]


def read_values(run):
    """Rows of spec/values.csv as {row: {where: value}}; any malformed line stops the script."""
    path = run / "spec" / "values.csv"
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    values = {}
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != ["row", "where", "value", "unit", "netlist"]:
            raise MeasurementError(f"{path}: unexpected header {header}")
        for number, fields in enumerate(reader, start=2):
            if len(fields) != 5:
                raise MeasurementError(f"{path}:{number}: {len(fields)} fields where 5 were expected")
            row, where, value = fields[:3]
            if value == "":
                continue
            try:
                number_value = float(value)
            except ValueError:
                raise MeasurementError(f"{path}:{number}: not a number: {value!r}") from None
            if not np.isfinite(number_value):
                raise MeasurementError(f"{path}:{number}: not finite")
            values.setdefault(row, {})[where] = number_value
    return values


def need(values, row, where):
    try:
        return values[row][where]
    except KeyError:
        raise MeasurementError(f"values.csv has no {row} at {where}") from None


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    size = path.stat().st_size
    if size > SIZE_LIMIT:
        raise MeasurementError(f"{path}: {size} bytes, more than {SIZE_LIMIT}")
    print(f"wrote {path} ({size // 1000} kB)")


# TRANSIMPEDANCE
def plot_transimpedance(run, out):
    figure, axis = plt.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        data = read_wrdata(run / "spec" / "ac" / corner / "ac.dat", ["zt"])
        freq, zt = data["x"], data["zt"]
        level = gain_at(freq, zt, 1e6)
        band = bandwidth(freq, zt, reference=1e6)
        axis.semilogx(freq, 20 * np.log10(zt), lw=1, label=f"{corner}: {level:.1f} dBohm, {band / 1e6:.0f} MHz")
    axis.axhline(66, color="k", lw=0.6, ls=":")
    axis.axvline(250e6, color="k", lw=0.6, ls=":")
    axis.set_xlim(1e5, 1e10)
    axis.set_ylim(30, 80)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("transimpedance (dBohm)")
    axis.set_title("Differential transimpedance, photodiode model")
    axis.legend(fontsize=7, loc="lower left")
    axis.grid(True, which="both", lw=0.3)
    save(figure, out / "datasheet_transimpedance.png")


# NOISE DENSITY
def plot_noise(density_run, out):
    figure, axis = plt.subplots(figsize=(6, 3.6))
    for corner in CORNERS:
        data = read_density(density_run / "spec" / "density" / corner / "density.dat")
        axis.loglog(data["x"], data["inoise"] * 1e12, lw=1, label=corner)
    axis.axvline(250e6, color="k", lw=0.6, ls=":")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input noise (pA/rtHz)")
    axis.yaxis.set_major_formatter(ScalarFormatter())
    axis.yaxis.set_minor_formatter(ScalarFormatter())
    axis.set_title("Input-referred noise current density, from .noise")
    axis.legend(fontsize=7)
    axis.grid(True, which="both", lw=0.3)
    save(figure, out / "datasheet_noise.png")


# EYE
def plot_eye(run, corner, eye_pct, path):
    data = read_wrdata(run / "spec" / "eye" / corner / "eye.dat", EYE_NAMES)
    t, v = data["x"], data["vdiff"]
    done = rising_edges(t, data["done"], 0.5 * np.max(data["done"]))
    if len(done) == 0 or done[0] > START:
        raise MeasurementError(f"eye at {corner}: calibration not done before the pattern")
    eye = eye_opening(t, v, prbs7(BITS), BIT, START)
    if abs(eye["opening_pct"] - eye_pct) > 0.05:
        raise MeasurementError(f"eye at {corner}: {eye['opening_pct']:.2f} % here against {eye_pct:.2f} % in values.csv")

    # one unit interval either side of the sampling instant
    grid = np.linspace(-BIT, BIT, 129)
    centres = START + (np.arange(8, BITS - 2) + 0.5) * BIT + eye["delay"]
    traces = np.interp(centres[:, None] + grid[None, :], t, v) * 1e3
    figure, axis = plt.subplots(figsize=(4.5, 3.4))
    axis.plot(grid * 1e9, traces.T, color="C0", lw=0.4, alpha=0.4)
    axis.axhline(eye["mid"] * 1e3, color="k", lw=0.6, ls="--")
    axis.set_xlabel("time from sampling instant (ns)")
    axis.set_ylabel("outp - outn (mV)")
    axis.set_title(f"{corner}: {eye['opening_pct']:.1f} % of {eye['swing'] * 1e3:.0f} mV", fontsize=10)
    save(figure, path)


# CALIBRATION
def code_of(data):
    threshold = 0.5 * np.max(data["clk"])
    coarse = sum((data[f"d{bit}"] > threshold).astype(int) << bit for bit in range(6))
    fine = sum((data[f"f{bit}"] > threshold).astype(int) << bit for bit in range(3))
    return coarse + (fine - 3) / 4


def plot_calibration(run, values, out):
    nominal = read_wrdata(run / "spec" / "cal" / "tt" / "calibration.dat", CAL_NAMES)
    raw = {index: need(values, "offset_untrimmed", f"tt sample {index}") for index in range(1, SAMPLES + 1)}
    index, _ = worst_corner(raw, lower_is_worse=False)
    mismatched = read_wrdata(run / "spec" / "cal" / f"tt_sample_{index}" / "calibration.dat", CAL_NAMES)

    figure, (offset, code, clock) = plt.subplots(3, 1, figsize=(6, 5), sharex=True,
                                                 gridspec_kw={"height_ratios": [2, 1.3, 1]})
    for data, label, style in [(nominal, "nominal", "-"), (mismatched, f"mismatch sample {index}", "--")]:
        t = data["x"] * 1e6
        offset.plot(t, data["vdiff"] * 1e3, ls=style, lw=0.8, label=label)
        code.step(t, code_of(data), ls=style, lw=0.8, where="post")
    offset.set_ylim(-60, 60)
    offset.set_ylabel("outp - outn (mV)")
    offset.legend(fontsize=7, loc="upper right")
    offset.set_title("Calibration at a wake at tt", fontsize=10)
    code.set_ylabel("code (coarse steps)")
    code.set_ylim(-2, 66)
    t = nominal["x"] * 1e6
    clock.plot(t, nominal["clk"], lw=0.4, color="0.6", label="clk")
    clock.plot(t, nominal["rst"], lw=0.8, label="rst_n")
    clock.plot(t, nominal["done"], lw=0.8, label="done")
    clock.set_ylabel("V")
    clock.set_xlabel("time (us)")
    clock.legend(fontsize=7, loc="upper left", ncol=3)
    clock.set_xlim(0.0, 2.75)
    save(figure, out / "datasheet_calibration.png")
    return index


# OFFSET OVER MISMATCH
def plot_offsets(values, out):
    figure, axes = plt.subplots(1, 2, figsize=(7, 3.2), sharey=True)
    index = np.arange(1, SAMPLES + 1)
    for axis, corner in zip(axes, MISMATCH_CORNERS):
        trimmed = [need(values, "offset_trimmed_mismatch", f"{corner} sample {n}") for n in index]
        untrimmed = [need(values, "offset_untrimmed", f"{corner} sample {n}") for n in index]
        axis.plot(index, untrimmed, "o", ms=4, mfc="none", label="before trim")
        axis.plot(index, trimmed, "s", ms=4, label="after trim")
        axis.axhline(15, color="k", lw=0.6, ls=":")
        axis.axhline(5, color="k", lw=0.6, ls="--")
        axis.set_title(corner, fontsize=10)
        axis.set_xlabel("mismatch sample")
        axis.set_xticks([1, 5, 10, 15, 20])
        axis.grid(True, lw=0.3)
    axes[0].set_ylabel("|outp - outn| (mV)")
    axes[0].legend(fontsize=7, loc="upper left")
    save(figure, out / "datasheet_offset.png")


# DC TRANSFER
def plot_transfer(density_run, out):
    figure, axis = plt.subplots(figsize=(6, 3.6))
    points = {}
    for number, corner in enumerate(CORNERS):
        data = read_transfer(density_run / "spec" / "transfer" / corner / "transfer.dat")
        current, vdiff = data["x"], data["vdiff"]
        origin = np.interp(0.0, current, vdiff)
        point = compression_point(current, vdiff)
        points[corner] = point["input"]
        axis.plot(current * 1e6, (vdiff - origin) * 1e3, color=f"C{number}", lw=1,
                  label=f"{corner}: 1 dB at {point['input'] * 1e6:.0f} uA")
        axis.plot(point["input"] * 1e6, point["output"] * 1e3, "o", color=f"C{number}", ms=4)
        line = np.array([0.0, 100e-6])
        axis.plot(line * 1e6, point["slope"] * line * 1e3, color=f"C{number}", lw=0.5, ls=":")
    axis.set_xlabel("DC photocurrent (uA)")
    axis.set_ylabel("outp - outn (mV)")
    axis.set_title("DC transfer at mid-code, calibration off", fontsize=10)
    axis.legend(fontsize=7, loc="lower right")
    axis.grid(True, lw=0.3)
    save(figure, out / "datasheet_transfer.png")
    return points


def band_noise(path):
    """ngspice's input noise over the noise bench's band, as the density deck echoes it."""
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    found = re.findall(r"^in_band_na = (\S+)$", path.read_text(), re.M)
    if len(found) != 1:
        raise MeasurementError(f"{path}: {len(found)} lines of in_band_na where one was expected")
    try:
        return float(found[0]) * 1e-9
    except ValueError:
        raise MeasurementError(f"{path}: in_band_na is not a number") from None


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", nargs="?", default=ROOT / "build" / "signoff" / "runeye", type=Path)
    parser.add_argument("--datasheet", default=ROOT / "build" / "datasheet" / "sim", type=Path)
    parser.add_argument("--out", default=ROOT / "doc" / "img", type=Path)
    arguments = parser.parse_args()
    arguments.out.mkdir(parents=True, exist_ok=True)

    values = read_values(arguments.run)
    eyes = {corner: need(values, "eye_opening", corner) for corner in CORNERS}
    worst, _ = worst_corner(eyes, lower_is_worse=True)

    plot_transimpedance(arguments.run, arguments.out)
    plot_noise(arguments.datasheet, arguments.out)
    plot_eye(arguments.run, "tt", eyes["tt"], arguments.out / "datasheet_eye_tt.png")
    plot_eye(arguments.run, worst, eyes[worst], arguments.out / "datasheet_eye_worst.png")
    sample = plot_calibration(arguments.run, values, arguments.out)
    plot_offsets(values, arguments.out)
    compression = plot_transfer(arguments.datasheet, arguments.out)

    # SUMMARY
    print(f"worst eye: {worst}, calibration plot: tt sample {sample}")
    print("corner    noise row (nA)  sensitivity (uA pp)  noise to 250 MHz (nA)  sensitivity (uA pp)  1 dB point (uA)")
    for corner in CORNERS:
        noise = need(values, "noise", corner)
        band = band_noise(arguments.datasheet / "spec" / "density" / corner / "run.log")
        print(f"{corner:8s}  {noise:14.1f}  {oma_sensitivity(noise * 1e-9) * 1e6:19.2f}  {band * 1e9:21.1f}"
              f"  {oma_sensitivity(band) * 1e6:19.2f}  {compression[corner] * 1e6:15.1f}")


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        sys.exit(f"plot_datasheet: {error}")
