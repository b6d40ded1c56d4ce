"""Levels trimmed once at 27 C and 1.8 V against the on-chip levels, at the ends of temperature and supply."""
import csv
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/savwake.toml"
CORNERS = ("tt", "ss_cold", "ff_hot")
TEMPERATURES = "0,70"
SUPPLIES = "1.7,1.9"


def simulate(benches, corner, folder, settings):
    command = ["signoff", "sim", CONFIG, *benches, "--corner", corner, "--samples", "0", "--out", str(folder)]
    for setting in settings:
        command += ["--at", setting]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    (folder.parent / f"{folder.name}.log").write_text(result.stdout + result.stderr)
    return result.returncode


def silent_mean(folder):
    logs = sorted((folder / "spec" / "ook").glob("*/run.log"))
    if len(logs) != 1:
        raise RuntimeError(f"{folder}: {len(logs)} ook runs, expected one")
    found = re.search(r"^silent_mean_v\s*=\s*(\S+)", logs[0].read_text(), re.MULTILINE)
    if not found:
        raise RuntimeError(f"{logs[0]}: no silent_mean_v")
    return float(found.group(1))


def values(folder):
    path = folder / "spec" / "values.csv"
    if not path.is_file():
        raise RuntimeError(f"{path}: missing")
    with path.open() as handle:
        return list(csv.DictReader(handle))


def main():
    out = ROOT / "build" / "drift"
    out.mkdir(parents=True, exist_ok=True)
    lines = ["| Corner | Trim at 27 C, 1.8 V | Row | Where | Value |", "|---|---|---|---|---|"]
    failed = False
    for corner in CORNERS:
        trim_folder = out / f"trim_{corner}"
        if simulate(["ook"], corner, trim_folder, ["temp=27", "vdd=1.8"]) != 0:
            failed = True
        trim = silent_mean(trim_folder)
        run_folder = out / f"run_{corner}"
        settings = [f"temp={TEMPERATURES}", f"vdd={SUPPLIES}", f"trim_v={trim:.5f}"]
        if simulate(["ook", "ook_internal"], corner, run_folder, settings) != 0:
            failed = True
        for row in values(run_folder):
            if row["row"] in ("main_swing", "main_errors", "main_internal_swing", "main_internal_errors"):
                lines.append(f"| {corner} | {trim:.4f} V | {row['row']} | {row['where']} | {row['value']} {row['unit']} |")
    table = "\n".join(lines) + "\n"
    (out / "drift.md").write_text(table)
    print(table)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
