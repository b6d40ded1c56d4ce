import math
from pathlib import Path

import pytest

from model import params

CASES = Path(__file__).parent / "cases"
W = 2 * math.pi * params.CARRIER


def admittance(resistance, capacitance):
    return 1 / resistance, W * capacitance


def test_norton_known_stage():
    gm, rout, cout = 10e-6, 100e3, 1e-12
    real, imag = admittance(rout, cout)
    gain, resistance, pole = params.norton(gm / math.hypot(real, imag), real, imag, "stage")
    assert gain == pytest.approx(gm * rout, rel=1e-9)
    assert resistance == pytest.approx(rout, rel=1e-9)
    assert pole == pytest.approx(1 / (2 * math.pi * rout * cout), rel=1e-9)


def test_norton_rejects_negative_conductance():
    with pytest.raises(params.ExtractionError):
        params.norton(5.0, -1e-6, 1e-7, "stage")


def test_split_noise_recovers_white_and_flicker():
    white, flicker = 20e-9, 1e-6
    low = math.sqrt(white**2 + flicker**2 / (params.CARRIER / 10))
    carrier = math.sqrt(white**2 + flicker**2 / params.CARRIER)
    assert params.split_noise(low, carrier, "stage") == pytest.approx((white, flicker), rel=1e-6)


def test_split_noise_keeps_the_carrier_density():
    white, flicker = params.split_noise(800e-9, 200e-9, "stage")
    assert white == 0
    assert math.sqrt(white**2 + flicker**2 / params.CARRIER) == pytest.approx(200e-9, rel=1e-9)


def mixer_currents(a2, vlin, small, large):
    def current(rms):
        return a2 * params.tanh_square_mean(rms * math.sqrt(2), vlin)
    return current(small), current(large)


def test_mixer_law_recovers_a2_and_vlin():
    i_small, i_large = mixer_currents(50e-6, 0.09, 7.07e-3, 53e-3)
    a2, vlin = params.mixer_law(i_small, 7.07e-3, i_large, 53e-3)
    assert a2 == pytest.approx(50e-6, rel=1e-4)
    assert vlin == pytest.approx(0.09, rel=1e-4)


def test_mixer_law_reads_either_sign():
    i_small, i_large = mixer_currents(50e-6, 0.09, 7.07e-3, 53e-3)
    assert params.mixer_law(-i_small, 7.07e-3, -i_large, 53e-3)[0] == pytest.approx(50e-6, rel=1e-4)


@pytest.mark.parametrize("case", ["opposite signs", "levels swapped", "no compression"])
def test_mixer_law_rejects(case):
    i_small, i_large = mixer_currents(50e-6, 0.09, 7.07e-3, 53e-3)
    arguments = {
        "opposite signs": (i_small, 7.07e-3, -i_large, 53e-3),
        "levels swapped": (i_large, 53e-3, i_small, 7.07e-3),
        "no compression": (i_small, 7.07e-3, i_small * (53 / 7.07) ** 2 * 1.01, 53e-3),
    }[case]
    with pytest.raises(params.ExtractionError):
        params.mixer_law(*arguments)


def test_two_pole_recovers_the_first_pole():
    p1, p2 = 700.0, 10e3
    f3 = 689.0
    for _ in range(60):
        # fixed point of |H(f3)|^2 = 1/2 for the two poles
        f3 = p1 * math.sqrt(2 / (1 + (f3 / p2) ** 2) - 1)
    assert params.two_pole(f3, p2) == pytest.approx(p1, rel=1e-6)


def forward(values):
    """Extraction figures that a channel with the given stage values would print."""
    f = {"bb_v0": values["v0"], "opamp_vcm": 1.25, "mixer_vcm": values["mixer_vcm"]}
    for stage in ("lna", "cbamp", "vga", "mixer"):
        f[f"{stage}_yin_re"], f[f"{stage}_yin_im"] = admittance(values[f"{stage}_rin"], values[f"{stage}_cin"])
    y = complex(*admittance(values["lna_rout"], values["lna_cout"]))
    f["lna_yout_re"], f["lna_yout_im"], f["lna_av"] = y.real, y.imag, values["lna_gm"] / abs(y)
    y = complex(*admittance(values["cbamp_rout"], values["cbamp_cout"]))
    f["cbamp_yd_re"], f["cbamp_yd_im"], f["cbamp_av1"] = y.real, y.imag, values["cbamp_gm"] / abs(y)
    y = complex(*admittance(values["follower_rout"], values["follower_cout"]))
    f["cbamp_yout_re"], f["cbamp_yout_im"], f["cbamp_avf"] = y.real, y.imag, values["follower_gm"] / abs(y)
    for setting in range(4):
        y = complex(*admittance(values[f"vga_rout{setting}"], values["vga_cout"]))
        f[f"vga_yout{setting}_re"], f[f"vga_yout{setting}_im"] = y.real, y.imag
        f[f"vga_av{setting}"] = values["vga_gm"] / abs(y)
    for stage in ("lna", "cbamp", "vga"):
        f[f"{stage}_noise_low"] = f[f"{stage}_noise_carrier"] = 25e-9
    parallel = 1 / (1 / values["mixer_rout"] + 1 / values["bb_rin"])
    f["mixer_z"] = 2 * values["mixer_rout"]
    f["node_z"] = 2 * parallel
    f["bb_zt"] = values["bb_gain"] * f["node_z"]
    f["node_pole"] = values["node_pole"]
    f3 = values["bb_pole"]
    for _ in range(60):
        f3 = values["bb_pole"] * math.sqrt(2 / (1 + (f3 / values["node_pole"]) ** 2) - 1)
    f["zt_pole"] = f3
    f.update(opamp_a0=2e4, opamp_ugf=3e6, opamp_rout=137e3, opamp_vmin=0.1, opamp_vmax=1.7)
    feedback = 1 / (2 * math.pi * values["bb_pole"] * values["bb_gain"] * values["bb_rin"])
    f["bb_cenv"] = feedback * values["bb_cin"] / (feedback + values["bb_cin"])
    f.update({f"vga_vmax{setting}": values[f"vga_vmax{setting}"] for setting in range(4)})
    f["mixer_i_small"], f["mixer_i_large"] = mixer_currents(values["a2"], values["vlin"], 7e-3, 53e-3)
    f["mixer_v_small"], f["mixer_v_large"] = 7e-3, 53e-3
    next_inputs = {"f": ("vga_rin", "vga_cin"), "s": ("mixer_rin", "mixer_cin")}
    for stage, role in (("f", "vga1"), ("s", "vga2")):
        for setting in range(4):
            load = params.load_factor(values[f"vga_rout{setting}"], values["vga_cout"],
                                      *(values[name] for name in next_inputs[stage]))
            small = 0.5e-3 * load
            f[f"vga_{stage}_small{setting}"] = small
            f[f"vga_{stage}_work{setting}"] = params.vga_fundamental(
                small * params.LAW_WORK / params.LAW_SMALL, values[f"{role}_vexp{setting}"],
                values[f"vga_vmax{setting}"], load)
    return f


VALUES = {
    "v0": 0.55, "lna_rin": 5e6, "lna_cin": 7e-12, "cbamp_rin": 90e6, "cbamp_cin": 1e-12,
    "vga_rin": 40e6, "vga_cin": 0.1e-12, "mixer_rin": 90e6, "mixer_cin": 0.5e-12,
    "lna_gm": 80e-6, "lna_rout": 150e3, "lna_cout": 0.6e-12,
    "cbamp_gm": 10e-6, "cbamp_rout": 700e3, "cbamp_cout": 1.9e-12,
    "follower_gm": 5.3e-6, "follower_rout": 160e3, "follower_cout": 0.2e-12,
    "vga_gm": 2.6e-6, "vga_rout0": 0.38e6, "vga_rout1": 0.66e6, "vga_rout2": 1.06e6, "vga_rout3": 1.82e6,
    "vga_cout": 0.22e-12, "vga_vmax0": 0.21, "vga_vmax1": 0.4, "vga_vmax2": 0.6, "vga_vmax3": 0.88, "mixer_rout": 1.9e6, "bb_rin": 5.5e6, "bb_gain": 5.8, "bb_pole": 700.0,
    "node_pole": 10e3, "a2": 50e-6, "vlin": 0.09, "mixer_vcm": 1.37, "bb_cin": 1.6e-12,
    "vga1_vexp0": 0.24, "vga1_vexp1": 0.14, "vga1_vexp2": 0.12, "vga1_vexp3": 0.116,
    "vga2_vexp0": 0.23, "vga2_vexp1": 0.139, "vga2_vexp2": 0.123, "vga2_vexp3": 0.12,
}


def test_parameters_recover_a_known_channel():
    p = params.parameters(forward(VALUES))
    assert p["lna_gain"] == pytest.approx(80e-6 * 150e3, rel=1e-6)
    assert p["lna_rout"] == pytest.approx(150e3, rel=1e-6)
    assert p["lna_pole"] == pytest.approx(1 / (2 * math.pi * 150e3 * 0.6e-12), rel=1e-6)
    assert p["lna_cin"] == pytest.approx(7e-12, rel=1e-6)
    assert p["cbamp_gain"] == pytest.approx(7.0, rel=1e-6)
    assert p["cbamp_follower_gain"] == pytest.approx(5.3e-6 * 160e3, rel=1e-6)
    assert p["vga_gain"] == pytest.approx(2.6e-6 * 1.82e6, rel=1e-6)
    assert [p[f"vga_rout{k}"] for k in range(4)] == pytest.approx([0.38e6, 0.66e6, 1.06e6, 1.82e6], rel=1e-6)
    assert [p[f"vga_vmax{k}"] for k in range(4)] == pytest.approx([0.21, 0.4, 0.6, 0.88], rel=1e-6)
    assert p["mixer_a2"] == pytest.approx(50e-6, rel=1e-4)
    assert p["mixer_rout"] == pytest.approx(1.9e6, rel=1e-6)
    assert p["mixer_vcm"] == pytest.approx(1.37, rel=1e-6)
    assert p["bb_rin"] == pytest.approx(5.5e6, rel=1e-6)
    assert p["bb_gain"] == pytest.approx(5.8, rel=1e-6)
    assert p["bb_pole"] == pytest.approx(700.0, rel=1e-6)
    assert p["bb_cin"] == pytest.approx(1.6e-12, rel=1e-6)
    # the mixer's own pole is the loaded node pole scaled to its own resistance
    parallel = 1 / (1 / 1.9e6 + 1 / 5.5e6)
    assert p["mixer_pole"] == pytest.approx(10e3 * parallel / 1.9e6, rel=1e-6)
    for role in ("vga1", "vga2"):
        assert [p[f"{role}_vexp{k}"] for k in range(4)] == pytest.approx(
            [VALUES[f"{role}_vexp{k}"] for k in range(4)], rel=1e-4)
    assert p["vga2_load3"] < p["vga1_load3"] < 1


def test_vga_law_expands_then_limits():
    assert params.vga_law(1e-3, 0.12, 0.88) == pytest.approx(1e-3, rel=1e-4)
    assert params.vga_law(0.06, 0.12, 0.88) / 0.06 > 1.05
    assert params.vga_law(30.0, 0.12, 0.88) == pytest.approx(0.88, rel=1e-4)
    assert params.vga_law(-0.06, 0.12, 0.88) == -params.vga_law(0.06, 0.12, 0.88)


def test_vga_expansion_without_expansion_is_the_plain_limit():
    linear = 0.5e-3 * params.LAW_WORK / params.LAW_SMALL
    work = 0.88 * math.tanh(linear / 0.88) * 0.999
    assert params.vga_expansion(0.5e-3, work, 0.88, 1.0, "vga") == 100.0


def test_vga_expansion_rejects_a_gain_past_the_law():
    with pytest.raises(params.ExtractionError):
        params.vga_expansion(0.5e-3, 0.5, 0.88, 1.0, "vga")


def test_parameters_from_the_typical_extraction():
    text = (CASES / "model_extract_tt.txt").read_text()
    names = params.FIGURES_AC + params.FIGURES_MIXER + params.FIGURES_OPAMP + params.FIGURES_VGA + params.FIGURES_LAW
    p = params.parameters(params.read_figures(text, names))
    assert p["lna_gain"] == pytest.approx(11.68, rel=0.01)
    assert p["vga2_vexp3"] < p["vga2_vexp1"] < p["vga2_vexp0"]
    assert 0.08 < p["vga2_vexp3"] < 0.2
    assert p["vga_rout0"] < p["vga_rout1"] < p["vga_rout2"] < p["vga_rout3"]
    assert 30e-6 < p["mixer_a2"] < 130e-6


def test_read_figures_reads_both_print_styles():
    text = "lna_av = 11.6784\nmixer_z             =  3.753329e+06\nNote: done\n"
    assert params.read_figures(text, ("lna_av", "mixer_z")) == {"lna_av": 11.6784, "mixer_z": 3.753329e6}


@pytest.mark.parametrize("text", ["lna_av = 11.6\n", "lna_av = 11.6\nmixer_z = abc\n", "lna_av = 1\nmixer_z = nan\n", ""])
def test_read_figures_rejects_missing_or_garbled(text):
    with pytest.raises(params.ExtractionError):
        params.read_figures(text, ("lna_av", "mixer_z"))


def test_truncated_extraction_fails():
    lines = (CASES / "model_extract_tt.txt").read_text().splitlines()
    names = params.FIGURES_AC + params.FIGURES_MIXER + params.FIGURES_OPAMP + params.FIGURES_VGA
    with pytest.raises(params.ExtractionError):
        params.read_figures("\n".join(lines[: len(lines) // 2]), names)


@pytest.mark.parametrize("line", ["r1 a 0", "r1 a 0 1k\nv1 a 0 1\n.control\nop\nlet x = v(b)\necho \"x = $&x\"\n.endc"])
def test_failed_simulation_raises(tmp_path, line):
    deck = f"broken deck\n{line}\n.end\n"
    with pytest.raises(params.ExtractionError):
        params.run_ngspice(deck, tmp_path, "broken")


def test_simulation_output_is_returned(tmp_path):
    deck = "divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.control\nop\necho \"half = $&v(b)\"\n.endc\n.end\n"
    text = params.run_ngspice(deck, tmp_path, "divider")
    assert params.read_figures(text, ("half",)) == {"half": pytest.approx(0.5)}


def test_extraction_needs_the_corner(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    assert params.main(["--out", str(tmp_path)]) == 1
