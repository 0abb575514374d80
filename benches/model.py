import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from runeye_meas import MeasurementError, bandwidth, gain_at, read_wrdata
from runeye_meas.fit import (
    error_pct,
    fit_noise,
    fit_pole_pair,
    fit_trim_sweep,
    photodiode_divider,
    pole_frequencies,
    read_trim_sweep,
)
from runeye_meas.receiver import integrated_noise
from runeye_meas.waveform import print_figure

OSDI = ROOT / "build" / "model" / "runeye_fe.osdi"
CPD = 0.5e-12
RPD = 20.0
CODES = [0, 8, 16, 24, 31, 32, 33, 40, 48, 56, 63]
FINE_CODES = range(8)
MID_CODE = 32
FINE_ZERO = 3
NOISE_STOP = 250e6
FIT_SPAN = 1.5   # pole fit up to this multiple of the transistors' bandwidth

FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")
GMIN_FALLBACK = re.compile(r"^Warning: (Dynamic|True) gmin stepping failed\n(?=Note: Starting (true gmin|source) stepping\n)", re.M)

# MODEL STIMULUS
# The photodiode is that of benches/include/frontend.sp, and the load is the receiver's
# threshold and first stage, at mid trim, on their own supply.
MODEL_FRONTEND = f"""N1 in_sig outp outn d0 d1 d2 d3 d4 d5 f0 f1 f2 round_coarse round_fine 0 fe
CPD pd 0 {CPD}
RPD pd in_sig {RPD}
VLOAD vload 0 {{vdd}}
ILOADREF vload load_ibias 20u
XLOADBIAS load_ibias load_vbn load_vbs load_vbp vload 0 bias
XLOADTH outp outn load_thp load_thn 0 vload 0 threshold
XLOADLA outp outn load_thp load_thn 0 0 0 vload 0 load_la1p load_la1n load_vbn vload 0 la_input
"""


# Coarse codes with the rounding units off, fine codes at coarse 32, then each rounding unit alone.
SWEEP = ([(code, FINE_ZERO, 0, 0) for code in CODES]
         + [(MID_CODE, fine, 0, 0) for fine in FINE_CODES]
         + [(MID_CODE, FINE_ZERO, 1, 0), (MID_CODE, FINE_ZERO, 0, 1)])


def code_sources(vdd):
    lines = [f"VD{bit} d{bit} 0 {vdd if MID_CODE >> bit & 1 else 0}" for bit in range(6)]
    lines += [f"VF{bit} f{bit} 0 {vdd if FINE_ZERO >> bit & 1 else 0}" for bit in range(3)]
    lines += [f"VLA{bit} la_trim{bit} 0 {vdd if bit == 3 else 0}" for bit in range(4)]
    lines += [f"VLOS{bit} los_trim{bit} 0 {vdd if bit == 3 else 0}" for bit in range(4)]
    return "\n".join(lines + ["VRC round_coarse 0 0", "VRF round_fine 0 0", "VTEST test 0 0",
                              "VCLK cmp_clk 0 0", "VEN cmp_en 0 0", f"VDONE done 0 {vdd}"])


def sweep_commands(vdd):
    commands = []
    for code, fine, round_coarse, round_fine in SWEEP:
        commands += [f"alter VD{bit} dc = {vdd if code >> bit & 1 else 0}" for bit in range(6)]
        commands += [f"alter VF{bit} dc = {vdd if fine >> bit & 1 else 0}" for bit in range(3)]
        commands += [f"alter VRC dc = {vdd * round_coarse}", f"alter VRF dc = {vdd * round_fine}"]
        commands += ["op", "let offset = v(outp) - v(outn)",
                     f'echo "sweep {code} {fine} {round_coarse} {round_fine} $&offset"']
    return "\n".join(commands)


def transistor_deck(header, netlist, vdd):
    return f"""Runeye front end for the model fit
.include {header}
.include {netlist}
.include {ROOT}/cells/runeye.spice
.include {ROOT}/benches/include/frontend.sp
{code_sources(vdd)}
VDD vdd 0 {{vdd}}
IREF vdd ibias 20u
IPD 0 pd dc 0 ac 1

.control
op
let in_sig_v = v(in_sig)
let out_cm_v = 0.5 * (v(outp) + v(outn))
echo "in_sig_v = $&in_sig_v"
echo "out_cm_v = $&out_cm_v"

ac dec 40 1e5 1e10
let zt = v(outp) - v(outn)
let iin = (v(pd) - v(in_sig)) / {RPD}
let zt_re = real(zt)
let zt_im = imag(zt)
let iin_re = real(iin)
let iin_im = imag(iin)
let vin_re = real(v(in_sig))
let vin_im = imag(v(in_sig))
wrdata ac_transistors.dat zt_re zt_im iin_re iin_im vin_re vin_im

noise v(outp, outn) ipd dec 20 1e4 1e9
setplot previous
wrdata noise_transistors.dat inoise_spectrum

{sweep_commands(vdd)}
.endc
.end
"""


def model_deck(header, netlist, vdd, parameters):
    card = " ".join(f"{name}={value:.6g}" for name, value in parameters.items())
    return f"""Runeye Verilog-A model on the front end's stimulus
.include {header}
.include {netlist}
.model fe runeye_fe {card}
{MODEL_FRONTEND}
{code_sources(vdd)}
IPD 0 pd dc 0 ac 1

.control
pre_osdi {OSDI}
op
ac dec 40 1e5 1e10
let zt = mag(v(outp) - v(outn))
wrdata ac_model.dat zt

noise v(outp, outn) ipd dec 20 1e4 1e9
setplot previous
wrdata noise_model.dat inoise_spectrum

{sweep_commands(vdd)}
.endc
.end
"""


def ngspice_failed(output):
    """True when an ngspice log reports an error or a failed analysis.

    With the receiver's comparators in the top, some operating points need ngspice's fallbacks
    from dynamic to true gmin stepping and on to source stepping. A gmin method that hands over
    to the next is no error; the last one's failure is.
    """
    checked = GMIN_FALLBACK.sub("", output)
    return bool(re.search(r"^\s*Error|error:|no such vector|failed", checked, re.M | re.I))


def run(directory, name, text):
    deck = directory / f"{name}.sp"
    deck.write_text(text)
    try:
        result = subprocess.run(
            ["ngspice", "-b", deck.name], cwd=directory, capture_output=True, text=True, timeout=600
        )
    except subprocess.TimeoutExpired:
        raise MeasurementError(f"ngspice timed out on {deck}") from None
    output = result.stdout + result.stderr
    (directory / f"{name}.log").write_text(output)
    if result.returncode != 0 or ngspice_failed(output):
        raise MeasurementError(f"ngspice failed on {deck} (see {name}.log)")

    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    sweep = read_trim_sweep(result.stdout)
    if not np.array_equal(sweep[:, :4], np.array(SWEEP, dtype=float)):
        raise MeasurementError(f"{name}: the code sweep read back ({len(sweep)} points) is not the one asked for")
    return figures, sweep


def main():
    directory = Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    if not OSDI.is_file():
        raise MeasurementError(f"{OSDI}: missing, build it with `make model`")
    (directory / ".spiceinit").write_text("set ngbehavior=hsa\nset num_threads=1\nset ng_nomodcheck\n")

    # TRANSISTORS
    figures, sweep = run(directory, "transistors", transistor_deck(header, netlist, vdd))
    for name in ("in_sig_v", "out_cm_v"):
        if name not in figures:
            raise MeasurementError(f"transistors: no {name} printed")
    ac = read_wrdata(directory / "ac_transistors.dat", ["zt_re", "zt_im", "iin_re", "iin_im", "vin_re", "vin_im"])
    freq = ac["x"]
    response = ac["zt_re"] + 1j * ac["zt_im"]
    input_impedance = (ac["vin_re"] + 1j * ac["vin_im"]) / (ac["iin_re"] + 1j * ac["iin_im"])
    noise = read_wrdata(directory / "noise_transistors.dat", ["density"])

    # FIT
    # The pole pair is fitted to the whole response less the photodiode's own divider,
    # so the model run with the same photodiode gives the transistors' response back.
    bw_transistors = bandwidth(freq, np.abs(response), reference=1e6)
    rin = float(np.interp(6.0, np.log10(freq), input_impedance.real))
    core = response / photodiode_divider(freq, rin, CPD, RPD)
    poles = fit_pole_pair(freq, core, 1e6, FIT_SPAN * bw_transistors)
    noise_fit = fit_noise(noise["x"], noise["density"], CPD)
    trim = fit_trim_sweep(sweep[:, 0], sweep[:, 1], sweep[:, 2], sweep[:, 3], sweep[:, 4])
    parameters = {
        "rin": rin,
        "vin": figures["in_sig_v"],
        "tz": poles["gain"],
        "pole_freq": poles["pole_freq"],
        "pole_q": poles["pole_q"],
        "out_cm": figures["out_cm_v"],
        "swing_limit": trim["swing_limit"],
        "offset_mid": trim["offset_mid"],
        "step": trim["step"],
        "fine_step": trim["fine_step"],
        "round_coarse_step": trim["round_coarse_step"],
        "round_fine_step": trim["round_fine_step"],
        "logic_threshold": vdd / 2,
        "noise_white": noise_fit["white"],
        "flicker_corner": noise_fit["flicker_corner"],
        "noise_voltage": noise_fit["voltage"],
    }
    (directory / "model_parameters.txt").write_text(
        "".join(f"{name} = {value:.9g}\n" for name, value in parameters.items())
    )

    # MODEL
    _, model_sweep = run(directory, "model", model_deck(header, netlist, vdd, parameters))
    model_noise = read_wrdata(directory / "noise_model.dat", ["density"])
    model_ac = read_wrdata(directory / "ac_model.dat", ["zt"])
    bw_model = bandwidth(model_ac["x"], model_ac["zt"], reference=1e6)

    # FIGURES
    pole1, pole2 = pole_frequencies(poles["pole_freq"], poles["pole_q"])
    print_figure("bw_error_pct", error_pct(bw_model, bw_transistors))
    print_figure("bw_transistors_mhz", bw_transistors, 1e-6)
    print_figure("bw_model_mhz", bw_model, 1e-6)
    print_figure("tz_dbohm", gain_at(freq, response, 1e6))
    print_figure("tz_model_dbohm", gain_at(model_ac["x"], model_ac["zt"], 1e6))
    print_figure("pole1_mhz", pole1, 1e-6)
    print_figure("pole2_mhz", pole2, 1e-6)
    print_figure("pole_q", poles["pole_q"])
    print_figure("pole_fit_rms", poles["rms_error"])
    print_figure("rin_ohm", rin)
    print_figure("noise_white_pa", noise_fit["white"], 1e12)
    print_figure("flicker_corner_khz", noise_fit["flicker_corner"], 1e-3)
    print_figure("noise_voltage_nv", noise_fit["voltage"], 1e9)
    print_figure("in_rms_transistors_na", integrated_noise(noise["x"], noise["density"], noise["x"][0], NOISE_STOP), 1e9)
    print_figure("in_rms_na", integrated_noise(model_noise["x"], model_noise["density"], model_noise["x"][0], NOISE_STOP), 1e9)
    print_figure("offset_mid_mv", trim["offset_mid"], 1e3)
    print_figure("step_mv", trim["step"], 1e3)
    print_figure("fine_step_mv", trim["fine_step"], 1e3)
    print_figure("round_coarse_step_mv", trim["round_coarse_step"], 1e3)
    print_figure("round_fine_step_mv", trim["round_fine_step"], 1e3)
    print_figure("trim_fit_residual_mv", trim["worst_residual"], 1e3)
    print_figure("trim_model_error_mv", np.max(np.abs(model_sweep[:, 4] - sweep[:, 4])), 1e3)
    print_figure("swing_limit_mv", trim["swing_limit"], 1e3)
    print_figure("out_cm_v", figures["out_cm_v"])


if __name__ == "__main__":
    try:
        main()
    except (MeasurementError, KeyError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
