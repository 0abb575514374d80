"""RGC booster loop phase margin, by Tian's double injection at each M1 gate."""

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from runeye_meas import MeasurementError, read_wrdata
from runeye_meas.loop import loop_gain, phase_margin
from runeye_meas.netlist import cut_gates
from runeye_meas.waveform import print_figure

SIDES = ("sig", "rep")


def open_core(netlist):
    """rgc_core with each M1 gate cut from its booster drain, both ends brought out as ports.

    M1 is found by its terminals (gate on gate_SIDE, channel between in_SIDE and out_SIDE),
    so the same bench opens the schematic and the extracted core, whose devices are renamed.
    """
    cuts = {f"gate_{side}": (f"m1g_{side}", (f"in_{side}", f"out_{side}")) for side in SIDES}
    core_open, moved = cut_gates(netlist, "rgc_core", cuts)
    print("M1 devices cut: " + ", ".join(f"{count} on {net}" for net, count in moved.items()))
    return core_open


def deck(side, netlist_path, header_path, core_open):
    # rgc_core comes from signoff's netlist; its neighbours, which only set the input and
    # output loads of the loop, come from cells/ as schematics.
    other = "rep" if side == "sig" else "sig"
    return f"""RGC loop at the {side} M1 gate
.include {header_path}
.include {netlist_path}
.include {ROOT}/cells/bias.spice
.include {ROOT}/cells/dac.spice
.include {ROOT}/cells/gain_stage.spice
{core_open}
VDD vdd 0 {{vdd}}
IREF vdd ibias 20u
XBIAS ibias vbn vbs vbp vdd 0 bias
XCORE in_sig in_rep out_sig out_rep vbs vdd vdd 0 drv_sig m1g_sig drv_rep m1g_rep rgc_core_open
XGAIN out_sig out_rep outp outn vbn vdd 0 gain_stage
XDAC 0 0 0 0 0 vdd vdd vdd 0 0 0 0 in_sig in_rep vbp vdd 0 dac
CPD pd vdd 0.5p
RPD pd in_sig 20

* TIAN PROBE: series source from the booster drain to the M1 gate, current into the gate side
VINJ m1g_{side} drv_{side} dc 0 ac 1
IINJ 0 m1g_{side} dc 0 ac 0
VCLOSE m1g_{other} drv_{other} dc 0

.control
op
let in_sig_v = v(in_sig)
let m1_gate_v = v(m1g_sig)
let rb_drop_v = v(vdd) - v(m1g_sig)
echo "in_sig_v = $&in_sig_v"
echo "m1_gate_v = $&m1_gate_v"
echo "rb_drop_v = $&rb_drop_v"
ac dec 40 1e5 2e10
let va = v(drv_{side}) / v(m1g_{side})
let va_re = real(va)
let va_im = imag(va)
wrdata loop_v.dat va_re va_im
alter VINJ ac = 0
alter IINJ ac = 1
ac dec 40 1e5 2e10
let ia = -i(VINJ)
let ratio = ia / (ia + 1)
let ratio_re = real(ratio)
let ratio_im = imag(ratio)
wrdata loop_i.dat ratio_re ratio_im
.endc
.end
"""


def run(side, directory, header, netlist_path, core_open):
    (directory / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\nset ng_nomodcheck\n")
    deck_path = directory / f"loop_{side}.sp"
    deck_path.write_text(deck(side, netlist_path, header, core_open))
    result = subprocess.run(
        ["ngspice", "-b", deck_path.name], cwd=directory, capture_output=True, text=True, timeout=600
    )
    (directory / f"loop_{side}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^Error|error:", result.stdout + result.stderr, re.M):
        raise MeasurementError(f"ngspice failed on {deck_path} (see loop_{side}.log)")
    if side == "sig":
        for line in result.stdout.splitlines():
            if re.match(r"^(in_sig|m1_gate|rb_drop)_v = \S+$", line.strip()):
                print(line.strip())
    voltage = read_wrdata(directory / "loop_v.dat", ["re", "im"])
    current = read_wrdata(directory / "loop_i.dat", ["re", "im"])
    if not np.array_equal(voltage["x"], current["x"]):
        raise MeasurementError("the two injections were swept over different frequencies")
    gain = loop_gain(voltage["re"] + 1j * voltage["im"], current["re"] + 1j * current["im"])
    return voltage["x"], gain


def main():
    directory = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist_path = os.environ["SIGNOFF_NETLIST"]
    core_open = open_core(Path(netlist_path).read_text())
    margins = {}
    for side in SIDES:
        freq, gain = run(side, directory, header, netlist_path, core_open)
        margins[side], crossing, dc_gain = phase_margin(freq, gain)
        print(f"{side}: booster loop gain {dc_gain:.2f} at {freq[0]:.3g} Hz, unity at {crossing / 1e6:.0f} MHz, margin {margins[side]:.1f} deg")
    print_figure("pm_deg", min(margins.values()))


if __name__ == "__main__":
    try:
        main()
    except MeasurementError as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
