"""Stage parameters of the Verilog-A model, extracted from the blocks at the current corner."""
import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
CARRIER = 40.6e3

# slope factor of the weak-inversion pairs, not extracted, from the thesis, section 7.1
SLOPE_FACTOR = 1.3

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set ngbehavior=hsa
"""

FIGURES_AC = (
    "bb_v0", "opamp_vcm", "mixer_vcm",
    "lna_yin_re", "lna_yin_im", "lna_av", "lna_yout_re", "lna_yout_im",
    "cbamp_yin_re", "cbamp_yin_im", "cbamp_av1", "cbamp_avf",
    "cbamp_yout_re", "cbamp_yout_im", "cbamp_yd_re", "cbamp_yd_im",
    "vga_yin_re", "vga_yin_im", "vga_av0", "vga_av1", "vga_av2", "vga_av3",
    "vga_yout0_re", "vga_yout0_im", "vga_yout1_re", "vga_yout1_im",
    "vga_yout2_re", "vga_yout2_im", "vga_yout3_re", "vga_yout3_im",
    "mixer_yin_re", "mixer_yin_im",
    "lna_noise_low", "lna_noise_carrier", "cbamp_noise_low", "cbamp_noise_carrier",
    "vga_noise_low", "vga_noise_carrier",
    "mixer_z", "node_z", "bb_zt", "node_pole", "zt_pole",
    "opamp_a0", "opamp_ugf", "opamp_rout", "bb_cenv",
)
FIGURES_MIXER = ("mixer_i_small", "mixer_i_large", "mixer_v_small", "mixer_v_large")
FIGURES_OPAMP = ("opamp_vmin", "opamp_vmax")
FIGURES_VGA = ("vga_vmax0", "vga_vmax1", "vga_vmax2", "vga_vmax3")
# each setting as vga1 (stage f, loaded by a vga) and as vga2 (stage s, loaded by the mixer)
FIGURES_LAW = tuple(f"vga_{stage}_{level}{setting}" for stage in "fs" for setting in range(4)
                    for level in ("small", "work"))
# output peaks of the law deck: small and working level, from its drive
LAW_SMALL = 0.5e-3
LAW_WORK = 60e-3


class ExtractionError(Exception):
    """A simulation that failed, or a figure that is missing or unusable."""


def deck(title, body, header, netlist, includes=()):
    """A runnable deck: title line, the corner's header and cells, then body."""
    lines = [title, f".include {header}", f".include {netlist}"]
    lines += [f".include {path}" for path in includes]
    return "\n".join(lines) + "\n" + body


def run_ngspice(text, folder, name):
    """Run one deck in folder and return its standard output."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    path = folder / f"{name}.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise ExtractionError(f"{path}: ngspice exited with {result.returncode}")
    for line in log.splitlines():
        lowered = line.lower()
        # ngspice drops a line it cannot read with no more than a warning
        if (lowered.startswith("error") or "simulation(s) aborted" in lowered or "measure failed" in lowered
                or "ignored!" in lowered):
            raise ExtractionError(f"{path}: {line.strip()}")
    return result.stdout


def read_figures(text, names):
    """Figures printed as 'name = number'; every name asked for must be there and finite."""
    figures = {}
    for line in text.splitlines():
        match = re.match(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$", line)
        if not match:
            continue
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError:
            raise ExtractionError(f"figure {match.group(1)} is not a number: {match.group(2)}") from None
    missing = [name for name in names if name not in figures]
    if missing:
        raise ExtractionError(f"no figure for {', '.join(missing)}")
    for name in names:
        if not math.isfinite(figures[name]):
            raise ExtractionError(f"figure {name} is not finite")
    return {name: figures[name] for name in names}


def side(real, imag, name, frequency=CARRIER):
    """Resistance and capacitance of a per-side admittance measured at one frequency."""
    if real <= 0:
        raise ExtractionError(f"{name}: conductance {real:g} S is not positive")
    return 1 / real, max(imag, 0.0) / (2 * math.pi * frequency)


def norton(gain, real, imag, name, frequency=CARRIER):
    """Low-frequency gain, output resistance and pole of a stage whose open-output
    gain at the carrier is gain and whose per-side output admittance is real + j imag."""
    rout, cout = side(real, imag, name, frequency)
    if gain <= 0:
        raise ExtractionError(f"{name}: gain {gain:g} is not positive")
    gm = gain * math.hypot(real, imag)
    pole = 1 / (2 * math.pi * rout * cout) if cout > 0 else 1e12
    return gm * rout, rout, pole


def split_noise(low, carrier, name, frequency=CARRIER):
    """White density and flicker density at 1 Hz from input-referred densities at
    a tenth of the carrier and at the carrier (V/rtHz)."""
    if low <= 0 or carrier <= 0:
        raise ExtractionError(f"{name}: noise density is not positive")
    f_low = frequency / 10
    flicker_power = (low**2 - carrier**2) / (1 / f_low - 1 / frequency)
    # the carrier density is kept where the low point rises faster than 1/f
    flicker_power = min(max(flicker_power, 0.0), carrier**2 * frequency)
    white_power = carrier**2 - flicker_power / frequency
    return math.sqrt(white_power), math.sqrt(flicker_power)


def tanh_square_mean(amplitude, vlin, points=400):
    """Mean of vlin^2 tanh^2(amplitude sin(theta)/vlin) over a period."""
    total = 0.0
    for index in range(points):
        theta = 2 * math.pi * (index + 0.5) / points
        total += math.tanh(amplitude * math.sin(theta) / vlin) ** 2
    return vlin**2 * total / points


def mixer_law(i_small, v_small, i_large, v_large):
    """Conversion gain a2 and compression voltage vlin of the tanh-squared law from
    the mean differential current at two rms input levels."""
    if v_small <= 0 or v_large <= v_small:
        raise ExtractionError("mixer: the two input levels are not in order")
    if i_small == 0 or i_small * i_large <= 0:
        raise ExtractionError("mixer: the two currents are zero or of opposite sign")
    i_small, i_large = abs(i_small), abs(i_large)
    a_small, a_large = v_small * math.sqrt(2), v_large * math.sqrt(2)
    ratio = (i_large / i_small) * (v_small / v_large) ** 2

    def compressed(vlin):
        return (tanh_square_mean(a_large, vlin) / v_large**2) / (tanh_square_mean(a_small, vlin) / v_small**2)

    if ratio >= compressed(10.0):
        raise ExtractionError(f"mixer: no compression seen (ratio {ratio:.4f})")
    low, high = 1e-3, 10.0
    if ratio <= compressed(low):
        raise ExtractionError(f"mixer: compression beyond the law (ratio {ratio:.4f})")
    for _ in range(100):
        middle = math.sqrt(low * high)
        if compressed(middle) < ratio:
            low = middle
        else:
            high = middle
    vlin = math.sqrt(low * high)
    a2 = i_small / tanh_square_mean(a_small, vlin)
    return a2, vlin


def vga_law(u, vexp, vmax):
    """Output of a vga load for a linear output u, as in model/vga_law.vams."""
    x = abs(u) / vexp
    r = (1 + x**16) ** 0.0625
    total = 0.0
    for k in range(16):
        total = total * x + r**k
    value = vmax * math.tanh(0.5 * vexp * math.log((r + x) * total) / vmax)
    return -value if u < 0 else value


def vga_fundamental(u, vexp, vmax, load, points=64):
    """Fundamental of a loaded vga output whose linear peak is u."""
    total = 0.0
    for index in range(points):
        angle = (index + 0.5) * math.pi / (2 * points)
        total += vga_law(u * math.sin(angle) / load, vexp, vmax) * math.sin(angle)
    return load * total * 2 / points


def vga_expansion(small, work, vmax, load, name):
    """vexp of the vga law from the fundamentals at the small and the working level
    of the law deck, in a load that divides the open output by load."""
    if small <= 0 or work <= 0:
        raise ExtractionError(f"{name}: fundamental is not positive")
    linear = small * LAW_WORK / LAW_SMALL
    ratio = work / linear

    def gain(vexp):
        return vga_fundamental(linear, vexp, vmax, load) / linear

    # below the open peak the argument of atanh is clipped and the law no longer expands
    low, high = linear / load, 100.0
    if ratio <= gain(high):
        # no expansion at the working level: the law is then the plain limit
        return high
    if ratio >= gain(low):
        raise ExtractionError(f"{name}: expansion {ratio:.4f} beyond the law")
    for _ in range(100):
        middle = math.sqrt(low * high)
        if gain(middle) > ratio:
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def load_factor(rout, cout, rin, cin, frequency=CARRIER):
    """Division of an open output by the next stage's input, per side."""
    omega = 2 * math.pi * frequency
    own = complex(1 / rout, omega * cout)
    return abs(own) / abs(own + complex(1 / rin, omega * cin))


def two_pole(f3, p2):
    """First pole of a two-pole response whose -3 dB point is f3 and second pole p2."""
    if p2 <= f3:
        raise ExtractionError(f"baseband: second pole {p2:g} Hz is not above the -3 dB point {f3:g} Hz")
    return f3 / math.sqrt(2 / (1 + (f3 / p2) ** 2) - 1)


def parameters(f):
    """Model parameters, keyed by their .param names, from the extraction figures."""
    p = {}

    # lna
    p["lna_gain"], p["lna_rout"], p["lna_pole"] = norton(f["lna_av"], f["lna_yout_re"], f["lna_yout_im"], "lna output")
    p["lna_rin"], p["lna_cin"] = side(f["lna_yin_re"], f["lna_yin_im"], "lna input")
    p["lna_vnoise"], p["lna_vflicker"] = split_noise(f["lna_noise_low"], f["lna_noise_carrier"], "lna")

    # cbamp pair, then its followers
    p["cbamp_gain"], p["cbamp_rout"], p["cbamp_pole"] = norton(f["cbamp_av1"], f["cbamp_yd_re"], f["cbamp_yd_im"], "cbamp loads")
    p["cbamp_follower_gain"], p["cbamp_follower_rout"], p["cbamp_follower_pole"] = norton(
        f["cbamp_avf"], f["cbamp_yout_re"], f["cbamp_yout_im"], "cbamp output")
    p["cbamp_rin"], p["cbamp_cin"] = side(f["cbamp_yin_re"], f["cbamp_yin_im"], "cbamp input")
    p["cbamp_vnoise"], p["cbamp_vflicker"] = split_noise(f["cbamp_noise_low"], f["cbamp_noise_carrier"], "cbamp")

    # vga: gm of the tail at setting 3, output resistance at each setting
    p["vga_gain"], p["vga_rout3"], p["vga_pole"] = norton(f["vga_av3"], f["vga_yout3_re"], f["vga_yout3_im"], "vga output")
    for setting in range(3):
        p[f"vga_rout{setting}"], _ = side(f[f"vga_yout{setting}_re"], f[f"vga_yout{setting}_im"], f"vga setting {setting}")
    p["vga_rin"], p["vga_cin"] = side(f["vga_yin_re"], f["vga_yin_im"], "vga input")
    p["vga_vnoise"], p["vga_vflicker"] = split_noise(f["vga_noise_low"], f["vga_noise_carrier"], "vga")
    for setting in range(4):
        p[f"vga_vmax{setting}"] = f[f"vga_vmax{setting}"]

    # mixer, loaded by the baseband inputs
    p["mixer_a2"], p["mixer_vlin"] = mixer_law(f["mixer_i_small"], f["mixer_v_small"], f["mixer_i_large"], f["mixer_v_large"])
    p["mixer_rout"] = f["mixer_z"] / 2
    p["mixer_vcm"] = f["mixer_vcm"]
    p["mixer_rin"], p["mixer_cin"] = side(f["mixer_yin_re"], f["mixer_yin_im"], "mixer input")
    load = 2 / f["node_z"] - 1 / p["mixer_rout"]
    if load <= 0:
        raise ExtractionError("baseband: the mixer node is not loaded by the input resistors")
    p["mixer_pole"] = f["node_pole"] * f["node_z"] / (2 * p["mixer_rout"])

    # vga law at the working level: vga1 loaded by vga2's input, vga2 by the mixer's
    vga_cout = 1 / (2 * math.pi * p["vga_pole"] * p["vga_rout3"])
    next_inputs = {"f": (p["vga_rin"], p["vga_cin"]), "s": (p["mixer_rin"], p["mixer_cin"])}
    for stage, role in (("f", "vga1"), ("s", "vga2")):
        for setting in range(4):
            division = load_factor(p[f"vga_rout{setting}"], vga_cout, *next_inputs[stage])
            p[f"{role}_load{setting}"] = division
            p[f"{role}_vexp{setting}"] = vga_expansion(
                f[f"vga_{stage}_small{setting}"], f[f"vga_{stage}_work{setting}"], p[f"vga_vmax{setting}"], division,
                f"{role} setting {setting}")

    # baseband amplifier
    p["bb_rin"] = 1 / load
    p["bb_gain"] = f["bb_zt"] / f["node_z"]
    p["bb_pole"] = two_pole(f["zt_pole"], f["node_pole"])
    p["bb_v0"] = f["bb_v0"]
    p["bb_vmin"] = f["opamp_vmin"]
    p["bb_vmax"] = f["opamp_vmax"]
    p["bb_a0"] = f["opamp_a0"]
    p["bb_ugf"] = f["opamp_ugf"]
    p["bb_rop"] = f["opamp_rout"]
    # env's capacitance is the feedback capacitor in series with the op-amp input's
    feedback = 1 / (2 * math.pi * p["bb_pole"] * p["bb_gain"] * p["bb_rin"])
    if f["bb_cenv"] >= feedback:
        raise ExtractionError("baseband: env's capacitance is not below the feedback capacitor's")
    p["bb_cin"] = f["bb_cenv"] * feedback / (feedback - f["bb_cenv"])

    p["slope_factor"] = SLOPE_FACTOR
    for name, value in p.items():
        may_be_zero = "noise" in name or "flicker" in name or name == "bb_vmin"
        if not math.isfinite(value) or value < 0 or value == 0 and not may_be_zero:
            raise ExtractionError(f"{name} = {value:g} is not usable")
    return p


def write_params(params, path):
    lines = [f".param {name}={value:.6g}" for name, value in params.items()]
    Path(path).write_text("\n".join(lines) + "\n")


def extract(folder):
    """Simulate the extraction decks at the corner in the environment and return
    the parameters, also written to folder/params.spice."""
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise ExtractionError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's header and cells")
    figures = {}
    text = deck("model parameter extraction", (HERE / "extract.spice").read_text(), header, netlist)
    figures.update(read_figures(run_ngspice(text, folder, "extract"), FIGURES_AC))

    text = deck("model mixer law", (HERE / "extract_mixer.spice").read_text(), header, netlist)
    figures.update(read_figures(run_ngspice(text, folder, "extract_mixer"), FIGURES_MIXER))
    text = deck("model vga range", (HERE / "extract_vga.spice").read_text(), header, netlist)
    figures.update(read_figures(run_ngspice(text, folder, "extract_vga"), FIGURES_VGA))
    text = deck("model vga law", (HERE / "extract_vga_law.spice").read_text(), header, netlist)
    figures.update(read_figures(run_ngspice(text, folder, "extract_vga_law"), FIGURES_LAW))
    # the op-amp range is swept at the input level of the baseband fixture
    body = f".param opamp_vcm={figures['opamp_vcm']:.6g}\n" + (HERE / "extract_opamp.spice").read_text()
    text = deck("model opamp range", body, header, netlist)
    figures.update(read_figures(run_ngspice(text, folder, "extract_opamp"), FIGURES_OPAMP))

    params = parameters(figures)
    write_params(params, Path(folder) / "params.spice")
    return params


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    try:
        params = extract(args.out)
    except ExtractionError as error:
        print(f"parameter extraction: {error}", file=sys.stderr)
        return 1
    for name, value in params.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
