"""Parameters of the envelope form of the model, from ac and noise runs of its carrier form."""
import math
from pathlib import Path

import numpy as np

from model import params as extraction

HERE = Path(__file__).resolve().parent
CARRIER = 40.6e3

# gain pins g11 g10 g21 g20 of each code
CODES = {0: (0, 0, 0, 0), 1: (0, 1, 0, 0), 2: (1, 0, 0, 0), 3: (1, 1, 0, 0),
         4: (1, 1, 0, 1), 5: (1, 1, 1, 0), 6: (1, 1, 1, 1)}

DECK = """
.control
pre_osdi {osdi}
.endc
.include {params}
.include {channel}

* transducer and tank, the bench source noiseless
cfilm inp inn 1.14n
ltank inp inn 10m
ctank inp inn 0.41n
rtank inp inn 36.3k
vsrc src inn dc 0 ac 1
rsrc src inp 10meg noisy=0

vdd vdd 0 {{vdd}}
ibias vdd ibias 500n
vg11 g11 0 0
vg10 g10 0 0
vg21 g21 0 0
vg20 g20 0 0
vlo lo 0 0
rsel lo sel 1k
rext vdd ext 1k
rtrk lo trk 1k
racq lo acq 1k
rclk lo clk 1k
vslice vslice 0 0.54
vovl vovl 0 1.44
cdout dout 0 5f
xtop vdd 0 inp inn ibias clk vslice vovl sel g11 g10 g21 g20 env dout ext trk acq savwake_model

.control
set num_threads=1
option numdgt=7
{codes}
noise v(xtop.vga2p, xtop.vga2n) vsrc dec 50 1k 10meg
setplot previous
wrdata noise_mixer.txt onoise_spectrum
.endc
.end
"""

CODE = """alter vg11 dc = {g11}
alter vg10 dc = {g10}
alter vg21 dc = {g21}
alter vg20 dc = {g20}
ac lin 1 40.6k 40.6k
let tank = v(inp) - v(inn)
let lna = v(xtop.lnap) - v(xtop.lnan)
let cbamp = v(xtop.cbp) - v(xtop.cbn)
let vga1 = v(xtop.vga1p) - v(xtop.vga1n)
let vga2 = v(xtop.vga2p) - v(xtop.vga2n)
let lna_gain_{code} = mag(lna/tank)
let cbamp_gain_{code} = mag(cbamp/lna)
let vga1_gain_{code} = mag(vga1/cbamp)
let vga2_gain_{code} = mag(vga2/vga1)
let chain_gain_{code} = mag(vga2/tank)
echo "lna_gain_{code} = $&lna_gain_{code}"
echo "cbamp_gain_{code} = $&cbamp_gain_{code}"
echo "vga1_gain_{code} = $&vga1_gain_{code}"
echo "vga2_gain_{code} = $&vga2_gain_{code}"
echo "chain_gain_{code} = $&chain_gain_{code}"
"""


def noise_terms(frequency, density, gain):
    """Noise referred to the tank: the density at the carrier (V^2/Hz), the noise's
    power over the band (V^2) and the low-frequency density of that power's
    spread (V^4/Hz), from the one-sided density at the mixer input (V/rtHz) and
    the carrier gain from the tank to the mixer input."""
    frequency = np.asarray(frequency, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0) or not np.all(np.isfinite(power)):
        raise extraction.ExtractionError("the mixer noise spectrum is not a rising, finite sweep")
    if not gain > 0:
        raise extraction.ExtractionError(f"carrier gain {gain:g} is not positive")
    at_carrier = float(np.interp(CARRIER, frequency, power)) / gain**2
    band_power = float(np.trapezoid(power, frequency)) / gain**2
    spread = 2 * float(np.trapezoid(power**2, frequency)) / gain**4
    return at_carrier, band_power, spread


def envelope_parameters(folder, header, netlist, carrier_params, osdi):
    """Run the carrier form at every code and its noise at code 6; return the
    envelope form's parameters."""
    folder = Path(folder)
    codes = "".join(CODE.format(code=code, g11=pins[0] * 1.8, g10=pins[1] * 1.8,
                                g21=pins[2] * 1.8, g20=pins[3] * 1.8)
                    for code, pins in CODES.items())
    body = DECK.format(osdi=osdi, params=Path(carrier_params).resolve(),
                       channel=(HERE / "channel.spice").resolve(), codes=codes)
    text = extraction.deck("envelope form parameters", body, header, netlist)
    names = [f"{stage}_gain_{code}" for code in CODES for stage in ("lna", "cbamp", "vga1", "vga2", "chain")]
    figures = extraction.read_figures(extraction.run_ngspice(text, folder, "envelope"), names)
    rows = np.loadtxt(folder / "noise_mixer.txt")
    if rows.ndim != 2 or rows.shape[1] != 2:
        raise extraction.ExtractionError(f"{folder / 'noise_mixer.txt'}: not two columns")
    density, power, spread = noise_terms(rows[:, 0], rows[:, 1], figures["chain_gain_6"])

    carrier = read_params(carrier_params)
    vlin = 2 * carrier["slope_factor"] * 1.380649e-23 * 300.15 / 1.602176634e-19
    p = {
        "envelope_lna_gain": figures["lna_gain_6"],
        "envelope_cbamp_gain": figures["cbamp_gain_6"],
        "envelope_lna_vlin": vlin,
        "envelope_cbamp_vlin": vlin,
        "noise_density": density,
        "noise_power": power,
        "noise_spread": spread,
    }
    # codes 0 to 3 set vga1 at code 6's vga2 off, codes 3 to 6 set vga2
    for setting in range(4):
        p[f"envelope_vga1_gain{setting}"] = figures[f"vga1_gain_{setting}"]
        p[f"envelope_vga2_gain{setting}"] = figures[f"vga2_gain_{setting + 3}"]
    for code in CODES:
        p[f"envelope_chain_gain_{code}"] = figures[f"chain_gain_{code}"]
    return p


def read_params(path):
    values = {}
    for line in Path(path).read_text().splitlines():
        fields = line.replace("=", " ").split()
        if len(fields) == 3 and fields[0] == ".param":
            values[fields[1]] = float(fields[2])
    return values


def write_params(params, path):
    lines = [f".param {name}={value:.6g}" for name, value in params.items()]
    Path(path).write_text("\n".join(lines) + "\n")


STEP = """
.control
{preload}.endc
{includes}
.param noise_nv=32
.include {noise_source}

* transducer and tank, a 30 uV rms tone from 4 ms
cfilm inp inn 1.14n
ltank inp inn 10m
ctank inp inn 0.41n
rtank inp inn 36.3k noisy=0
vac src mid dc 0 ac 1
bsig mid inn v = v(amp)*sin(2*pi*40.6k*time)
vamp amp 0 pwl(0 0 4m 0 4.05m 1)
rsrc src inp 10meg noisy=0
{controls}
xtop vdd 0 inp_lna inn ibias clk vslice vovl sel g11 g10 g21 g20 env dout ext trk acq {top}

.control
set num_threads=1
option numdgt=7
ac lin 1 40.6k 40.6k
let transfer = abs(v(inp) - v(inn))
let gain = abs(v(xtop.vga2p) - v(xtop.vga2n))/transfer
let peak = 30e-6*sqrt(2)/transfer
noise v(xtop.vga2p, xtop.vga2n) vac lin 1 40.6k 40.6k 1
let noise_nv = onoise_spectrum/ac1.gain*1e9
let noise_gain = noise_nv*1e-9/sqrt(2e-6)
alter enoise gain = noise_gain
setplot ac1
alter vamp pwl = [ 0 0 4m 0 4.05m $&peak ]
save env inp inn xtop.vga2p xtop.vga2n
tran 0.5u 12m 0 0.5u
meas tran silent avg v(env) from=1.5m to=3.9m
meas tran tone avg v(env) from=8m to=12m
let step_mv = (tone - silent)*1e3
echo "step_mv = $&step_mv"
let mixer = v(xtop.vga2p) - v(xtop.vga2n)
meas tran mixer_rms rms mixer from=8m to=12m
let mixer_mv = mixer_rms*1e3
echo "mixer_mv = $&mixer_mv"
.endc
.end
"""


def step_deck(preload, includes, top):
    """Deck of a 30 uV rms tone at code 6 with the chain's noise, on the top subcircuit
    top; it prints the envelope step and the carrier at the mixer input (mV)."""
    return STEP.format(preload="".join(f"pre_osdi {path}\n" for path in preload),
                       includes="\n".join(f".include {Path(path).resolve()}" for path in includes),
                       noise_source=(HERE.parent / "benches/noise_source.inc").resolve(),
                       controls=CONTROLS, top=top)


CHECK_ENVELOPE = """
.control
{preload}.endc
.include {params}
.include {envelope_params}
.include {envelope}
.option method=gear
vamp amp 0 pwl(0 0 4m 0 4.05m 30u)
nsequence_amp namp seed_amp noise_sequence
nsequence_power npower seed_power noise_sequence
.model noise_sequence noise_sequence step=50u
vseed_amp seed_amp 0 0.5
vseed_power seed_power 0 -0.5
eamp noise_amp 0 namp 0 {{sqrt(noise_density/100u)}}
epower noise_power 0 npower 0 {{sqrt(noise_spread/100u)}}
{controls}
xtop vdd 0 amp noise_amp noise_power ibias clk vslice vovl sel g11 g10 g21 g20 env dout ext trk acq
+ savwake_envelope_pins

.control
set num_threads=1
option numdgt=7
tran 1u 12m 0 50u
meas tran silent avg v(env) from=1.5m to=3.9m
meas tran tone avg v(env) from=8m to=12m
let envelope_step_mv = (tone - silent)*1e3
echo "envelope_step_mv = $&envelope_step_mv"
.endc
.end
"""

# code 6 and quiet controls, the comparator not clocked
CONTROLS = """vdd vdd 0 {vdd}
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
vslice vslice 0 0.6
vovl vovl 0 1.5
cdout dout 0 5f
"""


def envelope_check(folder, header, netlist, carrier_params, envelope_params, osdi):
    """Envelope step of a 30 uV rms tone at code 6, envelope form over carrier form, dB."""
    folder = Path(folder)
    preload = "".join(f"pre_osdi {path}\n" for path in osdi)
    body = step_deck(osdi, (carrier_params, HERE / "channel.spice"), "savwake_model")
    text = extraction.deck("envelope check, carrier form", body, header, netlist)
    carrier = extraction.read_figures(extraction.run_ngspice(text, folder, "carrier"), ["step_mv"])
    carrier["carrier_step_mv"] = carrier["step_mv"]
    body = CHECK_ENVELOPE.format(preload=preload, params=Path(carrier_params).resolve(),
                                 envelope_params=Path(envelope_params).resolve(),
                                 envelope=(HERE / "envelope.spice").resolve(), controls=CONTROLS)
    text = extraction.deck("envelope check, envelope form", body, header, netlist)
    envelope = extraction.read_figures(extraction.run_ngspice(text, folder, "envelope"), ["envelope_step_mv"])
    for name, value in (("carrier", carrier["carrier_step_mv"]), ("envelope", envelope["envelope_step_mv"])):
        if not value > 0:
            raise extraction.ExtractionError(f"{name} form's envelope step {value:g} mV is not positive")
    print(f"carrier_step_mv = {carrier['carrier_step_mv']:.4g}")
    print(f"envelope_step_mv = {envelope['envelope_step_mv']:.4g}")
    return 20 * math.log10(envelope["envelope_step_mv"] / carrier["carrier_step_mv"])
