"""Levels trimmed once at 27 C and 1.8 V against the on-chip levels, at the two diagonal ends of temperature and supply."""
import csv
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "signoff/savwake.toml"
CORNERS = ("tt", "ss_cold", "ff_hot")

# cold with a high supply lifts the silent mean most (V0 follows vdd, the
# pedestal grows towards 0 C), hot with a low supply lowers it most
POINTS = (("0", "1.9"), ("70", "1.7"))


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

    # one trim for each process, at 27 C and 1.8 V; --reuse-trims keeps those of an earlier run
    codes = []
    pending = [corner for corner in CORNERS if not ("--reuse-trims" in sys.argv and (out / f"trim_{corner}").is_dir())]
    if pending:
        with ThreadPoolExecutor(max_workers=len(pending)) as pool:
            codes += list(pool.map(lambda corner: simulate(["ook"], corner, out / f"trim_{corner}", ["temp=27", "vdd=1.8"]), pending))
    trims = {corner: silent_mean(out / f"trim_{corner}") for corner in CORNERS}

    # pattern with that trim, and with the on-chip levels, at each point
    jobs = [(bench, corner, temp, vdd) for corner in CORNERS for temp, vdd in POINTS for bench in ("ook", "ook_internal")]

    def run(job):
        bench, corner, temp, vdd = job
        settings = [f"temp={temp}", f"vdd={vdd}"]
        if bench == "ook":
            settings.append(f"trim_v={trims[corner]:.5f}")
        return simulate([bench], corner, out / f"{bench}_{corner}_{temp}c_{vdd}v", settings)

    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        codes += list(pool.map(run, jobs))

    lines = ["| Process corner | Trimmed mean at 27 C, 1.8 V | Point | Row | Value |", "|---|---|---|---|---|"]
    for bench, corner, temp, vdd in jobs:
        for row in values(out / f"{bench}_{corner}_{temp}c_{vdd}v"):
            if row["row"] in ("main_swing", "main_errors", "main_internal_swing", "main_internal_errors"):
                lines.append(f"| {corner} | {trims[corner]:.4f} V | {temp} C, {vdd} V | {row['row']} | {row['value']} {row['unit']} |")
    table = "\n".join(lines) + "\n"
    (out / "drift.md").write_text(table)
    print(table)
    return 1 if any(codes) else 0


if __name__ == "__main__":
    sys.exit(main())
