"""Plots of the eye and ac runs at the typical corner, from their run folders."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches.gen_stimulus import BIT, BITS, START
from runeye_meas import bandwidth, eye_opening, gain_at, prbs7, read_wrdata

SIM = ROOT / "build" / "signoff"


def eye_plot(out):
    data = read_wrdata(SIM / "runeye.sim.eye" / "spec" / "eye" / "tt" / "eye.dat",
                       ["vdiff", "done", "in_sig", "m1_gate", "rb_drop", "out_cm", "next_tail", "data", "los"])
    t, v = data["x"], data["vdiff"]
    eye = eye_opening(t, v, prbs7(BITS), BIT, START)

    figure, (whole, folded) = plt.subplots(1, 2, figsize=(10, 3.6), gridspec_kw={"width_ratios": [1.6, 1]})
    whole.plot(t * 1e6, v * 1e3, lw=0.6)
    whole.plot(t * 1e6, data["done"] * 100, lw=0.8, label="done (x100 mV/V)")
    whole.set_xlabel("time (us)")
    whole.set_ylabel("outp - outn (mV)")
    whole.set_title("Power-up calibration, then PRBS7")
    whole.legend(loc="upper left", fontsize=8)

    # two bits a trace, centred on the best sampling instant
    grid = np.linspace(-BIT, BIT, 257)
    for k in range(8, BITS - 2):
        centre = START + (k + 0.5) * BIT + eye["delay"]
        folded.plot(grid * 1e9, np.interp(centre + grid, t, v) * 1e3, color="C0", lw=0.4, alpha=0.5)
    folded.axhline(eye["mid"] * 1e3, color="k", lw=0.6, ls="--")
    folded.set_xlabel("time from sampling instant (ns)")
    folded.set_title(f"Eye at tt: {eye['opening_pct']:.1f} % of {eye['swing'] * 1e3:.0f} mV")
    figure.tight_layout()
    figure.savefig(out, dpi=90)


def ac_plot(out):
    data = read_wrdata(SIM / "runeye.sim.ac" / "spec" / "ac" / "tt" / "ac.dat", ["zt"])
    freq, zt = data["x"], data["zt"]
    figure, axis = plt.subplots(figsize=(6, 3.6))
    axis.semilogx(freq, 20 * np.log10(zt))
    band = bandwidth(freq, zt, reference=1e6)
    axis.axvline(band, color="k", lw=0.6, ls="--")
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("transimpedance (dBohm)")
    axis.set_title(f"tt: {gain_at(freq, zt, 1e6):.1f} dBohm, -3 dB at {band / 1e6:.0f} MHz")
    axis.grid(True, which="both", lw=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=90)


if __name__ == "__main__":
    target = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "plots"
    target.mkdir(parents=True, exist_ok=True)
    for name, plot in [("eye_tt.png", eye_plot), ("ac_tt.png", ac_plot)]:
        plot(target / name)
        print(f"wrote {target / name}")
