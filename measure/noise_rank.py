"""Largest input-referred noise contributors, from the noise bench's spot-noise raw file."""
import argparse
import math
import os
import sys
from pathlib import Path

PARTS = ("rbody", "rhead")


class RawError(Exception):
    """A raw file that is missing or garbled."""


def read_raw(path):
    """Names and values of a one-point ascii raw file."""
    path = Path(path)
    if not path.is_file():
        raise RawError(f"{path}: file is missing")
    lines = path.read_text(errors="replace").splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise RawError(f"{path}: no raw-file header") from None
    if points != 1:
        raise RawError(f"{path}: {points} points, the ranking reads one")
    names = [line.split()[1] for line in lines[start:start + count]]
    fields = " ".join(lines[values_at:]).split()
    if len(fields) != count + 1:
        raise RawError(f"{path}: {len(fields) - 1} values for {count} variables")
    try:
        values = [float(field) for field in fields[1:]]
    except ValueError:
        raise RawError(f"{path}: a value is not numeric") from None
    return dict(zip(names, values))


def contributors(spectra):
    """Output noise density of each device, by instance path (V/rtHz)."""
    power = {}
    for name, density in spectra.items():
        if name.startswith("onoise.m."):
            head, _, model = name[len("onoise.m."):].rpartition(".")
            if not model.startswith("msky130"):
                continue
            key = head
        elif name.startswith("onoise_r."):
            head, _, part = name[len("onoise_r."):].rpartition(".")
            if part not in PARTS:
                continue
            # the fixed-width resistors wrap the generic body one level down
            key = head[:-3] if head.endswith(".x0") else head
        else:
            continue
        power[key] = power.get(key, 0.0) + density ** 2
    return {key: math.sqrt(value) for key, value in power.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--raw", default="noise_spot.raw")
    parser.add_argument("--count", type=int, default=5)
    args = parser.parse_args(argv)

    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        spectra = read_raw(folder / args.raw)
        if "onoise_spectrum" not in spectra or "input_nv" not in spectra:
            raise RawError(f"{folder / args.raw}: no onoise_spectrum or input_nv")
        if spectra["onoise_spectrum"] <= 0:
            raise RawError(f"{folder / args.raw}: total output noise is not positive")
        scale = spectra["input_nv"] / spectra["onoise_spectrum"]
        ranked = sorted(contributors(spectra).items(), key=lambda item: -item[1])
        if len(ranked) < args.count:
            raise RawError(f"{folder / args.raw}: fewer than {args.count} contributors")
    except RawError as error:
        print(f"noise ranking: {error}", file=sys.stderr)
        return 1

    for rank, (device, density) in enumerate(ranked[:args.count], start=1):
        print(f"noise_top{rank}_nv = {density * scale:.3f}")
        print(f"noise_top{rank}: {device}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
