#!/usr/bin/env python3
"""Write the datasheet's PNG plots into doc/ from a finished signoff run of signoff/savwake.toml.

Usage: python3 doc/plots.py RUN [--noise FOLDER ...]

RUN is the run folder (default build/signoff/savwake). ook_envelope.png,
gain_steps.png and calibration.png read RUN, and input_noise.png reads
spec/noise/CORNER/noise_density.txt from RUN or, where RUN has none, from each
--noise FOLDER in turn. Every file read is printed. The committed PNGs were made
from the signoff run of commit 8c12891 (2026-12-22).
"""
import argparse
import re
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from measure.calibration import codes  # noqa: E402
from measure.ook import decisions  # noqa: E402
from measure.waveform import read  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
VDD = {"tt": 1.8, "ss_cold": 1.7, "ff_hot": 1.9}
HERE = Path(__file__).resolve().parent

# tank of the noise bench, and the lna input across inp and inn (8.7 MOhm and
# 3.59 pF at 40 kHz, tt, extracted core, from an ac run of the noise bench's circuit)
FILM_AND_TANK = 1.14e-9 + 0.41e-9
TANK_INDUCTANCE = 10e-3
TANK_RESISTANCE = 36.3e3
LNA_INPUT = (8.7e6, 3.59e-12)
SOURCE_RESISTANCE = 10e6


def used(path):
    print(f"read {path}")
    return path


def save(figure, name):
    figure.tight_layout()
    figure.savefig(HERE / name)
    plt.close(figure)
    print(f"wrote {HERE / name}")


def envelope(run):
    figure, axis = plt.subplots(figsize=(7, 3.2), dpi=100)
    for corner in CORNERS:
        wave = read(used(run / "spec/ook" / corner / "ook.txt"), ["env", "dout", "clk", "vslice"])
        axis.plot(wave["time"] * 1e3, wave["env"], linewidth=0.8, label=f"env, {corner}")
    wave = read(run / "spec/ook/tt/ook.txt", ["env", "dout", "clk", "vslice"])
    edges, decided = decisions(wave["time"], wave["clk"], wave["dout"], 0.9, 0.25e-3)
    axis.scatter(edges * 1e3, [1.75 if bit else 0.35 for bit in decided], s=8, color="black",
                 label="decisions at tt (top = 1)")
    axis.set_xlabel("time (ms)")
    axis.set_ylabel("env (V)")
    axis.set_title("pattern 01011100 at 30 uV rms, code 6", fontsize=9)
    axis.legend(loc="center right", fontsize=7)
    axis.grid(alpha=0.3)
    save(figure, "ook_envelope.png")


def gain_steps(run):
    figure, axis = plt.subplots(figsize=(5, 3.2), dpi=100)
    for corner in CORNERS:
        text = used(run / "spec/gain_steps" / corner / "run.log").read_text()
        gains = [float(value) for value in re.findall(r"^code \d: (\S+) dB", text, re.MULTILINE)]
        if len(gains) != 7:
            raise SystemExit(f"gain_steps {corner}: {len(gains)} codes in the log")
        axis.plot(range(7), gains, marker="o", label=corner)
    axis.set_xlabel("gain code")
    axis.set_ylabel("carrier-band gain (dB)")
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3)
    save(figure, "gain_steps.png")


def tank_transfer(frequency):
    """Magnitude of the IC input voltage over the bench source, which sits behind 10 MOhm."""
    omega = 2 * np.pi * frequency
    admittance = (1 / TANK_RESISTANCE + 1j * omega * FILM_AND_TANK + 1 / (1j * omega * TANK_INDUCTANCE)
                  + 1 / LNA_INPUT[0] + 1j * omega * LNA_INPUT[1])
    impedance = 1 / admittance
    return np.abs(impedance / (impedance + SOURCE_RESISTANCE))


def noise_file(run, extra, corner):
    for folder in (run, *extra):
        path = folder / "spec/noise" / corner / "noise_density.txt"
        if path.is_file():
            return used(path)
    raise SystemExit(f"noise {corner}: no noise_density.txt in {run} or the --noise folders")


def input_noise(run, extra):
    figure, axis = plt.subplots(figsize=(5.5, 3.4), dpi=100)
    for corner in CORNERS:
        path = noise_file(run, extra, corner)
        data = np.loadtxt(path)
        if data.ndim != 2 or data.shape[1] != 4 or not np.allclose(data[:, 0], data[:, 2]):
            raise SystemExit(f"{path}: not two spectra on one frequency scale")
        frequency = data[:, 0]

        # inoise is referred to the bench source, so the tank's transfer brings it to the IC input
        density = data[:, 3] * tank_transfer(frequency) * 1e9

        printed = re.search(r"^input_nv = (\S+)", (path.parent / "run.log").read_text(), re.MULTILINE)
        at_carrier = np.exp(np.interp(np.log(40.6e3), np.log(frequency), np.log(density)))
        if printed is None or abs(at_carrier / float(printed.group(1)) - 1) > 0.02:
            raise SystemExit(f"{path}: {at_carrier:.2f} nV/rtHz at 40.6 kHz does not match the bench's input_nv")

        inside = frequency <= 1e6
        axis.loglog(frequency[inside], density[inside], linewidth=1.0, label=corner)
    axis.axhline(32, color="black", linestyle="--", linewidth=0.8, label="limit at 40.6 kHz")
    axis.axvline(40.6e3, color="grey", linewidth=0.6)
    axis.set_xlim(1e3, 1e6)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input-referred noise (nV/rtHz)")
    axis.set_title("IC input to mixer input, code 6, tank resistance noiseless", fontsize=9)
    axis.legend(fontsize=8)
    axis.grid(alpha=0.3, which="both")
    save(figure, "input_noise.png")


def calibration(run):
    figure, axes = plt.subplots(2, 1, figsize=(7, 5), dpi=100, sharex=True)
    names = ["env", "vslice", "vovl", "g11", "g10", "g21", "g20"]
    for axis, (bench, level, start) in zip(axes, (("cal_30uv", "30 uV", 4e-3), ("cal_300uv", "300 uV", 8.2e-3))):
        wave = read(used(run / "spec" / bench / "tt/cal.txt"), names)
        time = (wave["time"] - start) * 1e3
        axis.plot(time, wave["env"], linewidth=0.6, label="env")
        axis.plot(time, wave["vslice"], linestyle="--", linewidth=0.8, label="slice level")
        axis.plot(time, wave["vovl"], linestyle=":", linewidth=1.0, label="overload level")
        axis.set_ylim(0, 2.0)
        axis.set_ylabel("volts")
        axis.set_title(f"{level} rms tone at tt", fontsize=9)
        axis.grid(alpha=0.3)

        # the gain pins are sampled every 10 us, because two bits that change together
        # leave glitches of a few ns that are no code of the controller
        grid = np.arange(wave["time"][0], wave["time"][-1], 10e-6)
        pins = {pin: np.interp(grid, wave["time"], wave[pin]) for pin in ("g11", "g10", "g21", "g20")}
        code_axis = axis.twinx()
        code_axis.step((grid - start) * 1e3, codes(pins, VDD["tt"] / 2), where="post", color="black",
                       linewidth=1.0, label="gain code")
        code_axis.set_ylim(-0.5, 7)
        code_axis.set_ylabel("gain code")
        lines = axis.get_legend_handles_labels()
        extra = code_axis.get_legend_handles_labels()
        axis.legend(lines[0] + extra[0], lines[1] + extra[1], loc="upper right", fontsize=7, ncol=2)
    axes[-1].set_xlabel("time from tone start (ms)")
    axes[-1].set_xlim(-4, 28)
    save(figure, "calibration.png")


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet plots from a signoff run folder")
    parser.add_argument("run", nargs="?", type=Path, default=Path("build/signoff/savwake"))
    parser.add_argument("--noise", nargs="*", type=Path, default=[], help="further folders with noise_density.txt")
    args = parser.parse_args(argv)

    print(f"run folder {args.run}")
    envelope(args.run)
    gain_steps(args.run)
    calibration(args.run)
    input_noise(args.run, args.noise)
    return 0


if __name__ == "__main__":
    sys.exit(main())
