import argparse
import re
import shutil
import subprocess
import sys
import tempfile
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from runeye_meas import MeasurementError, eye_opening, prbs7, read_wrdata
from runeye_meas.eye import nrz_points
from runeye_meas.fit import bit_error_ratio, noise_density, seeded_noise
from runeye_meas.table import read_figures

OSDI = ROOT / "build" / "model" / "runeye_fe.osdi"
BIT = 1 / 300e6
BITS = 80 * 127                 # 10160 bits, whole PRBS7 patterns
START = 20e-9
EDGE = 100e-12
LOW, HIGH = 0.0, 100e-6
CPD = 0.5e-12
RPD = 20.0
NOISE_STEP = 100e-12            # 5 GHz Nyquist, ten times the model's bandwidth
NOISE_SEED = 7
OUTPUT_STEP = 50e-12
PARAMETERS = ["rin", "vin", "tz", "pole_freq", "pole_q", "out_cm", "swing_limit",
              "offset_mid", "step", "fine_step", "round_coarse_step", "round_fine_step", "logic_threshold"]


def photocurrent(bits):
    points = nrz_points(bits, START, BIT, EDGE, LOW, HIGH)
    return "IPD 0 pd pwl(\n" + "\n".join(f"+ {t:.6e} {value:.6e}" for t, value in points) + "\n+ )"


def deck(parameters, bits, stop, noisy):
    card = " ".join(f"{name}={parameters[name]:.9g}" for name in PARAMETERS)
    vdd = 2 * parameters["logic_threshold"]
    # The noise current is a voltage record from filesource turned into current by a 1 S
    # transconductance, because ngspice's own transient noise can't be seeded.
    noise = ""
    if noisy:
        noise = """ANOISE %v([noise_v]) record
.model record filesource (file="noise.txt" amploffset=[0] amplscale=[1] timeoffset=0 timescale=1 timerelative=false amplstep=false)
GNOISE 0 pd noise_v 0 1
RNOISE noise_v 0 1meg"""
    return f"""Runeye model, long PRBS7 record
.model fe runeye_fe {card}
N1 in_sig outp outn d0 d1 d2 d3 d4 d5 f0 f1 f2 round_coarse round_fine 0 fe
VD0 d0 0 0
VD1 d1 0 0
VD2 d2 0 0
VD3 d3 0 0
VD4 d4 0 0
VD5 d5 0 {vdd}
VF0 f0 0 {vdd}
VF1 f1 0 {vdd}
VF2 f2 0 0
VRC round_coarse 0 0
VRF round_fine 0 0
CPD pd 0 {CPD}
RPD pd in_sig {RPD}
{photocurrent(bits)}
{noise}

.control
pre_osdi {OSDI}
save v(outp) v(outn)
tran {OUTPUT_STEP:g} {stop:.6e} 0 {OUTPUT_STEP:g}
linearize v(outp) v(outn)
let vdiff = v(outp) - v(outn)
wrdata record.dat vdiff
.endc
.end
"""


def run(directory, text):
    (directory / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\n")
    (directory / "prbs.sp").write_text(text)
    try:
        result = subprocess.run(
            ["ngspice", "-b", "prbs.sp"], cwd=directory, capture_output=True, text=True, timeout=1800
        )
    except subprocess.TimeoutExpired:
        raise MeasurementError("ngspice timed out on the PRBS record") from None
    output = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"^\s*Error|error:|failed|can't find", output, re.M | re.I):
        raise MeasurementError("ngspice failed on the PRBS record:\n" + output[-2000:])
    return read_wrdata(directory / "record.dat", ["vdiff"])


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("corner")
    parser.add_argument("parameters", type=Path)
    parser.add_argument("out", type=Path)
    arguments = parser.parse_args()
    if not OSDI.is_file():
        raise MeasurementError(f"{OSDI}: missing, build it with `make model`")
    parameters = read_figures(arguments.parameters)
    missing = [name for name in PARAMETERS + ["noise_white", "flicker_corner", "noise_voltage"] if name not in parameters]
    if missing:
        raise MeasurementError(f"{arguments.parameters}: no {', '.join(missing)}")

    bits = prbs7(BITS)
    stop = START + (BITS + 5) * BIT
    count = int(np.ceil(stop / NOISE_STEP)) + 1

    def density(freq):
        return noise_density(freq, parameters["noise_white"], parameters["flicker_corner"], parameters["noise_voltage"], CPD)

    noise = seeded_noise(density, count, NOISE_STEP, NOISE_SEED)

    # The records are tens of megabytes, so they are written to a scratch folder that is removed.
    scratch = Path(tempfile.mkdtemp(prefix="prbs_", dir=arguments.out.parent))
    try:
        begin = time.monotonic()
        clean = run(scratch, deck(parameters, bits, stop, noisy=False))
        np.savetxt(scratch / "noise.txt", np.column_stack([np.arange(count) * NOISE_STEP, noise]), fmt="%.6e")
        noisy = run(scratch, deck(parameters, bits, stop, noisy=True))
        seconds = time.monotonic() - begin
    finally:
        shutil.rmtree(scratch)

    if not np.array_equal(clean["x"], noisy["x"]):
        raise MeasurementError("the clean and noisy records have different time points")
    eye = eye_opening(noisy["x"], noisy["vdiff"], bits, BIT, START)
    instants = START + np.arange(len(bits)) * BIT + eye["delay"]
    difference = np.interp(instants, noisy["x"], noisy["vdiff"] - clean["vdiff"])
    sigma = float(np.std(difference[8:]))
    high = eye["mid"] + eye["swing"] / 2
    low = eye["mid"] - eye["swing"] / 2
    errors = bit_error_ratio(high, low, sigma)

    figures = {
        "bits": len(bits),
        "eye_pct": eye["opening_pct"],
        "swing_mv": eye["swing"] * 1e3,
        "noise_sigma_mv": sigma * 1e3,
        "q": errors["q"],
        "ber": errors["ber"],
        "ber_log10": errors["ber_log10"],
        "input_noise_rms_ua": float(np.std(noise)) * 1e6,
        "sim_seconds": seconds,
    }
    text = "".join(f"{name} = {value:.6g}\n" for name, value in figures.items())
    arguments.out.write_text(text)
    print(f"model PRBS7 at {arguments.corner}:")
    print(text, end="")


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, OSError) as error:
        print(f"model_prbs: {error}", file=sys.stderr)
        sys.exit(1)
