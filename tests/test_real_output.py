import math
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure.noise_rank import contributors, read_raw
from measure.waveform import WaveformError, read, rising_edges

CASES = Path(__file__).resolve().parent / "cases"
NODES = ["v(inp)", "v(inn)", "v(outp)", "v(outn)"]
CARRIER = 40.6e3


def tone(time, signal):
    """Amplitude and phase of the carrier in signal, by a least-squares fit with an offset."""
    basis = np.column_stack((np.sin(2 * np.pi * CARRIER * time), np.cos(2 * np.pi * CARRIER * time),
                             np.ones_like(time)))
    (sine, cosine, _), *_ = np.linalg.lstsq(basis, signal, rcond=None)
    return math.hypot(sine, cosine), math.atan2(cosine, sine)


@pytest.fixture(scope="module")
def made(tmp_path_factory):
    """Folder with the two files, written by this machine's ngspice."""
    folder = tmp_path_factory.mktemp("ngspice_cases")
    subprocess.run(["sh", str(CASES / "make_ngspice_cases.sh"), str(folder)], check=True)
    return folder


@pytest.fixture(scope="module")
def wave(made):
    return read(made / "lna_tone.txt", NODES, until=80e-6)


@pytest.fixture(scope="module")
def spectra(made):
    return read_raw(made / "lna_noise.raw")


# wrdata file of the lna transient

def test_wave_columns_and_time(wave):
    assert list(wave) == ["time", *NODES]
    assert len(wave["time"]) == 41
    assert np.diff(wave["time"]) == pytest.approx(np.full(40, 2e-6), rel=1e-6)


def test_wave_input_tone(wave):
    difference = wave["v(inp)"] - wave["v(inn)"]
    amplitude, _ = tone(wave["time"], difference)
    assert amplitude == pytest.approx(1e-3, rel=0.01)
    assert np.mean(wave["v(inp)"]) == pytest.approx(0.7, abs=1e-3)

    edges = rising_edges(wave["time"], difference, 0.0)
    assert np.diff(edges) == pytest.approx(np.full(len(edges) - 1, 1 / CARRIER), rel=0.01)


def test_wave_gain_and_sign(wave):
    time = wave["time"]
    gain_in, phase_in = tone(time, wave["v(inp)"] - wave["v(inn)"])
    gain_out, phase_out = tone(time, wave["v(outp)"] - wave["v(outn)"])
    assert gain_out / gain_in == pytest.approx(15.1, rel=0.05)
    assert abs(math.remainder(phase_out - phase_in, 2 * math.pi)) < 0.3


def test_wave_cut_short_fails(made):
    with pytest.raises(WaveformError, match="truncated"):
        read(made / "lna_tone.txt", NODES, until=100e-6)


def test_wave_unknown_node_fails(made):
    with pytest.raises(WaveformError, match="no column named env"):
        read(made / "lna_tone.txt", ["env"])


# ascii raw file of the lna spot noise

def test_raw_header(spectra):
    assert len(spectra) == 26
    assert spectra["frequency"] == pytest.approx(CARRIER)
    assert spectra["onoise_spectrum"] == pytest.approx(3.096e-7, rel=1e-3)
    assert spectra["inoise_spectrum"] == pytest.approx(2.052e-8, rel=1e-3)


def test_raw_contributors_add_up(spectra):
    parts = contributors(spectra)
    assert len(parts) == 17
    assert not any(key.endswith((".id", "_thermal")) for key in parts)
    total = math.sqrt(sum(density ** 2 for density in parts.values()))
    assert total == pytest.approx(spectra["onoise_spectrum"], rel=1e-6)


def test_raw_ranking(spectra):
    ranked = sorted(contributors(spectra).items(), key=lambda item: -item[1])
    assert {key for key, _ in ranked[:8]} == {f"xlna.xm{side}{group}" for side in "12" for group in "abcd"}
    assert {key for key, _ in ranked[8:10]} == {"xlna.xrlp", "xlna.xrln"}


def test_raw_gain_matches_wave(spectra, wave):
    time = wave["time"]
    gain_in, _ = tone(time, wave["v(inp)"] - wave["v(inn)"])
    gain_out, _ = tone(time, wave["v(outp)"] - wave["v(outn)"])
    gain = spectra["onoise_spectrum"] / spectra["inoise_spectrum"]
    assert gain == pytest.approx(gain_out / gain_in, rel=0.03)
