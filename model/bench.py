"""Model bench: the Verilog-A channel against the transistors on carrier gain, and the sensitivity estimate."""
import argparse
import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from model import envelope
from model import params as extraction
from model import sensitivity as estimate

HERE = Path(__file__).resolve().parent

# the specification's slice 40 mV above the silent mean, the comparator offset's limit,
# and the logic bench's default word and max_errors
BENCH_SLICE = 0.040
COMPARATOR_OFFSET = 0.020
DEFAULT_WORD = 0x0F35
DEFAULT_MAX_ERRORS = 3
ROOT = HERE.parent

SOURCE = """* transducer and tank, driven by a floating source behind 10 MOhm
* only the source resistor is noiseless, since the tank's loss resistance is the transducer's own
cfilm inp inn 1.14n
ltank inp inn 10m
ctank inp inn 0.41n
rtank inp inn 36.3k
vsrc src inn dc 0 ac 1
rsrc src inp 10meg noisy=0

* code 6 and quiet controls, through 1 kOhm
vdd vdd 0 {vdd}
ibias vdd ibias 500n
vhi hi 0 {vdd}
rg11 hi g11 1k
rg10 hi g10 1k
rg21 hi g21 1k
rg20 hi g20 1k
vlo lo 0 0
rsel lo sel 1k
rext hi ext 1k
rtrk lo trk 1k
racq lo acq 1k
rclk lo clk 1k
vslice vslice 0 0.54
vovl vovl 0 1.44
cdout dout 0 5f
"""

MODEL = """
xtop vdd 0 inp inn ibias clk vslice vovl sel g11 g10 g21 g20 env dout ext trk acq savwake_model

.control
pre_osdi {osdi}
set num_threads=1
option numdgt=7
op
let model_v0 = v(env)
echo "model_v0 = $&model_v0"
ac lin 1 40.6k 40.6k
let gain = db((v(xtop.vga2p) - v(xtop.vga2n))/(v(inp) - v(inn)))
let model_gain_db = real(gain)
echo "model_gain_db = $&model_gain_db"
.endc
.end
"""

CHAIN = """
xtop vdd 0 inp inn ibias clk vslice vovl sel g11 g10 g21 g20 env dout ext trk acq savwake

.control
set num_threads=1
option numdgt=7
ac lin 1 40.6k 40.6k
let gain = db(({plus} - {minus})/(v(inp) - v(inn)))
let chain_gain_db = real(gain)
let carrier = mag(({plus} - {minus})/(v(inp) - v(inn)))
echo "chain_gain_db = $&chain_gain_db"

* input-referred density at the carrier, tank included
noise v({plus_node}, {minus_node}) vsrc lin 1 40.6k 40.6k
let input_nv = onoise_spectrum/ac1.carrier*1e9
echo "input_nv = $&input_nv"

* spectrum at the mixer input: wide, then fine around the carrier for the tank
noise v({plus_node}, {minus_node}) vsrc dec 20 1k 10meg
setplot previous
wrdata noise_wide.txt onoise_spectrum
noise v({plus_node}, {minus_node}) vsrc lin 407 20.3k 60.9k
setplot previous
wrdata noise_carrier.txt onoise_spectrum

* what the mixer and baseband add at env
noise v(env) vsrc dec 20 1 100k
let baseband_noise_uv = onoise_total*1e6
echo "baseband_noise_uv = $&baseband_noise_uv"
.endc
.end
"""


class BenchError(Exception):
    """A deck, a netlist or a figure that the bench cannot use."""


def mixer_inputs(top, cells):
    """Nets of the top's one mixer instance on the mixer's inp and inn ports."""
    ports = None
    for line in Path(cells).read_text().splitlines():
        fields = line.split()
        if len(fields) > 2 and fields[0].lower() == ".subckt" and fields[1] == "mixer":
            ports = fields[2:]
    if ports is None or "inp" not in ports or "inn" not in ports:
        raise BenchError(f"{cells}: no mixer subcircuit with inp and inn")
    inside, found = False, []
    for line in Path(top).read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0].lower() == ".subckt":
            inside = fields[1] == "savwake"
        elif fields[0].lower() == ".ends":
            inside = False
        elif inside and fields[0].lower().startswith("x") and fields[-1] == "mixer":
            found.append(fields[1:-1])
    if len(found) != 1 or len(found[0]) != len(ports):
        raise BenchError(f"{top}: expected one mixer instance with {len(ports)} nets, found {len(found)}")
    nets = dict(zip(ports, found[0]))
    return nets["inp"], nets["inn"]


def read_wrdata(path):
    """Frequency and value columns of a wrdata file of one real vector."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path}: file is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 2:
            raise BenchError(f"{path}: line {number} has {len(fields)} fields, not 2")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise BenchError(f"{path}: line {number} is not numeric") from None
    if len(rows) < 2:
        raise BenchError(f"{path}: fewer than two rows")
    data = np.array(rows)
    return data[:, 0], data[:, 1]


def compile_model(folder):
    osdi = Path(folder) / "savwake.osdi"
    result = subprocess.run(["openvaf", str(HERE / "savwake.va"), "-o", str(osdi)], capture_output=True, text=True)
    if result.returncode != 0 or not osdi.is_file():
        raise BenchError(f"openvaf failed: {result.stderr.strip()}")
    return osdi


def run(folder):
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise BenchError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's header and cells")
    folder = Path(folder).resolve()
    figures = {}

    # parameters from the blocks at this corner
    parameters = extraction.extract(folder)

    # the model at code 6
    osdi = compile_model(folder)
    text = extraction.deck("model carrier gain", SOURCE + MODEL.format(osdi=osdi), header, netlist,
                           [folder / "params.spice", HERE / "channel.spice"])
    figures.update(extraction.read_figures(extraction.run_ngspice(text, folder, "model_ac"),
                                           ("model_v0", "model_gain_db")))

    # the transistors at code 6, to the nets that feed the mixer
    top = ROOT / "circuits" / "savwake.spice"
    plus, minus = mixer_inputs(top, netlist)
    body = SOURCE + CHAIN.format(plus=f"v(xtop.{plus})", minus=f"v(xtop.{minus})",
                                 plus_node=f"xtop.{plus}", minus_node=f"xtop.{minus}")
    text = extraction.deck("transistor carrier gain and noise", body, header, netlist, [top])
    figures.update(extraction.read_figures(extraction.run_ngspice(text, folder, "chain"),
                                           ("chain_gain_db", "input_nv", "baseband_noise_uv")))
    figures["gain_error_db"] = abs(figures["model_gain_db"] - figures["chain_gain_db"])

    # envelope step of a 30 uV tone at code 6 with the chain's noise, model over transistors
    sequence = (ROOT / "build/bench/noise_sequence.osdi").resolve()
    steps = {}
    for name, preload, includes, subcircuit in (
            ("transistor", [sequence], [top], "savwake"),
            ("model", [sequence, osdi], [folder / "params.spice", HERE / "channel.spice"], "savwake_model")):
        text = extraction.deck(f"{name} envelope step", envelope.step_deck(preload, includes, subcircuit),
                               header, netlist)
        steps[name] = extraction.read_figures(extraction.run_ngspice(text, folder, f"step_{name}"),
                                              ("step_mv", "mixer_mv"))
        if not steps[name]["step_mv"] > 0:
            raise BenchError(f"{name} envelope step {steps[name]['step_mv']:g} mV is not positive")
        figures[f"{name}_step_mv"] = steps[name]["step_mv"]
        figures[f"{name}_mixer_mv"] = steps[name]["mixer_mv"]
    figures["envelope_error_db"] = 20 * math.log10(steps["model"]["step_mv"] / steps["transistor"]["step_mv"])

    # sensitivity from the transistor noise and the model's square law
    wide = read_wrdata(folder / "noise_wide.txt")
    near = read_wrdata(folder / "noise_carrier.txt")
    frequency, power = estimate.spectrum(np.concatenate((wide[0], near[0])), np.concatenate((wide[1], near[1])))
    parallel = 1 / (1 / parameters["mixer_rout"] + 1 / parameters["bb_rin"])
    transimpedance = parameters["bb_gain"] * parallel
    node_pole = parameters["mixer_pole"] * parameters["mixer_rout"] / parallel
    signal_by_noise, noise_by_noise = estimate.mixing_terms(frequency, power, (parameters["bb_pole"], node_pole))
    gain = 10 ** (figures["chain_gain_db"] / 20)
    level = estimate.sensitivity(gain, parameters["mixer_a2"], transimpedance, signal_by_noise, noise_by_noise,
                                 (figures["baseband_noise_uv"] * 1e-6) ** 2)
    figures["mixer_noise_uv"] = math.sqrt(np.trapezoid(power, frequency)) * 1e6
    figures["transimpedance_mohm"] = transimpedance / 1e6
    figures["sensitivity_uv"] = level * 1e6

    # decisions at the bench's slice, raised by the comparator's largest offset
    slice_level = BENCH_SLICE + COMPARATOR_OFFSET
    baseband_noise = (figures["baseband_noise_uv"] * 1e-6) ** 2
    figures["decision_slice_mv"] = slice_level * 1e3
    figures["decision_sensitivity_uv"] = estimate.decision_level(
        gain, parameters["mixer_a2"], transimpedance, signal_by_noise, noise_by_noise, baseband_noise,
        slice_level) * 1e6

    # false wake-ups in silence at the bench's slice, default word and max_errors
    silent_sigma = math.sqrt((parameters["mixer_a2"] * transimpedance) ** 2 * noise_by_noise + baseband_noise)
    p, calibrations, wakes = estimate.false_wakes(silent_sigma, BENCH_SLICE, DEFAULT_WORD, DEFAULT_MAX_ERRORS)
    figures["silent_sigma_mv"] = silent_sigma * 1e3
    figures["tone_probability"] = p
    figures["false_calibrations_per_hour"] = calibrations
    figures["false_wakes_per_hour"] = wakes
    return figures, parameters


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args(argv)
    try:
        figures, parameters = run(args.out)
    except (extraction.ExtractionError, estimate.SensitivityError, BenchError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1

    for name in ("gain_error_db", "model_gain_db", "chain_gain_db", "model_v0",
                 "envelope_error_db", "model_step_mv", "transistor_step_mv", "model_mixer_mv", "transistor_mixer_mv",
                 "input_nv", "mixer_noise_uv", "baseband_noise_uv", "transimpedance_mohm", "sensitivity_uv"):
        print(f"{name} = {figures[name]:.6g}")
    print("sensitivity_uv is an estimate: ngspice has no periodic noise analysis, so the square law's "
          "signal-by-noise and noise-by-noise terms are computed from .noise at the mixer input, "
          "with the tank's loss resistance noisy, for 10 dB of envelope step over the noise of a mark")
    for name in ("decision_slice_mv", "decision_sensitivity_uv", "silent_sigma_mv", "tone_probability",
                 "false_calibrations_per_hour", "false_wakes_per_hour"):
        print(f"{name} = {figures[name]:.6g}")
    print("decision_sensitivity_uv and false_wakes_per_hour are estimates from .noise and the model's square "
          "law: the tank level at which a mark falls below the slice and the comparator's largest offset in "
          "1e-3 of its decisions, and the false wake-ups an hour in silence at the slice, from two tone "
          "decisions in a row and the correlator's threshold, decisions taken as independent")
    for name, value in parameters.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
