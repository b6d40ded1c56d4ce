import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from measure.calibration import GAIN_PINS, settle_time, window_margin
from measure.waveform import WaveformError, read, rising_edges

ROOT = Path(__file__).resolve().parent.parent
NAMES = ["env", "clk", "dout", "vslice", "vovl", "cal_done", "overload", *GAIN_PINS]

# g1 and g2 of each code; vga1 takes the lower three steps
TABLE = {(0, 0): 0, (1, 0): 1, (2, 0): 2, (3, 0): 3, (3, 1): 4, (3, 2): 5, (3, 3): 6}
SETTLE_LIMIT = 16e-3
CASE_JOBS = 4
HOLD = 2e-3

# case: what must hold, and when the tone starts
CASES = {
    "silence": ("listen", 1e-3),
    "tone_10uv": ("settle", 1e-3),
    "tone_30uv": ("settle", 1e-3),
    "tone_100uv": ("settle", 1e-3),
    "tone_300uv": ("settle", 1e-3),
    "tone_1mv": ("settle", 1e-3),
    "tone_3mv": ("settle", 1e-3),
    "late_tone": ("settle", 10.2e-3),
    "tone_stops": ("finish", 1e-3),
    "on_overload": ("settle", 1e-3),
}


class CaseFailure(Exception):
    """A case whose waveform breaks what it must hold."""


def gain_codes(wave, threshold, times):
    """Code at each of the given times from the gain pins; an output pair that
    belongs to no code is a failure."""
    bits = {pin: np.interp(times, wave["time"], wave[pin]) > threshold for pin in GAIN_PINS}
    result = []
    for index, when in enumerate(times):
        g1 = 2 * int(bits["g11"][index]) + int(bits["g10"][index])
        g2 = 2 * int(bits["g21"][index]) + int(bits["g20"][index])
        if (g1, g2) not in TABLE:
            raise CaseFailure(f"g1 = {g1}, g2 = {g2} at {when * 1e3:.2f} ms is no gain code")
        result.append(TABLE[(g1, g2)])
    return np.array(result)


def check(wave, kind, start, stop, threshold):
    """Checks of one case; returns a short summary, raises CaseFailure."""
    time = wave["time"]
    falling = rising_edges(time, -wave["clk"], -threshold)
    # outputs change on the falling edge and are read a quarter period later
    steps = falling[falling < stop - 0.3e-3]
    samples = steps + 0.25e-3
    if len(samples) < 5:
        raise CaseFailure(f"only {len(samples)} controller steps in the record")
    code = gain_codes(wave, threshold, samples)
    done = wave["cal_done"][-1] > threshold
    overload = wave["overload"][-1] > threshold

    if kind == "listen":
        if done or np.any(code != 6) or np.any(wave["cal_done"] > threshold):
            raise CaseFailure("calibration started without a tone")
        return "code 6, listening"

    if not done:
        raise CaseFailure("cal_done is not asserted at the end of the run")
    settle = settle_time(steps, code, start)
    if settle > SETTLE_LIMIT:
        raise CaseFailure(f"code settled {settle * 1e3:.1f} ms after the tone, over {SETTLE_LIMIT * 1e3:.0f} ms")
    if overload:
        if code[-1] != 0:
            raise CaseFailure(f"overload asserted at code {code[-1]}, not 0")
        return f"overload at code 0 after {settle * 1e3:.1f} ms"
    if kind == "finish":
        return f"finished at code {code[-1]} after {settle * 1e3:.1f} ms"

    edges = np.concatenate((rising_edges(time, wave["clk"], threshold), falling))
    margin, _ = window_margin(time, wave["env"], wave["vslice"][-1], wave["vovl"][-1],
                              list(edges), start + settle + HOLD, stop)
    if margin < 0:
        raise CaseFailure(f"envelope {-margin * 1e3:.0f} mV outside the levels at code {code[-1]}")
    return f"code {code[-1]} after {settle * 1e3:.1f} ms, {margin * 1e3:.0f} mV inside the levels"


def stop_time(deck):
    for line in Path(deck).read_text().splitlines():
        if line.startswith(".tran"):
            return float(line.split()[2].rstrip("m")) * 1e-3
    raise CaseFailure(f"{deck}: no .tran line")


def run_case(name, folder, header, netlist, params):
    """Simulate one case deck in its own folder and return its summary."""
    from model.params import ExtractionError, deck, run_ngspice

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for source, target in ((ROOT / "model/channel.spice", "channel.spice"), (params, "params.spice"),
                           (ROOT / "build/logic/savwake_logic.vvp", "savwake_logic.vvp"),
                           (Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice",
                            "sky130_fd_sc_hd.spice"),
                           (ROOT / "benches/logic/calibration_model.inc", "calibration_model.inc"),
                           (ROOT / "benches/controller.inc", "controller.inc"),
                           (ROOT / "benches/tone.inc", "tone.inc")):
        link = folder / target
        if link.is_symlink() or link.exists():
            link.unlink()
        link.symlink_to(Path(source).resolve())
    case = ROOT / "benches/logic" / f"{name}.spice"
    lines = case.read_text().splitlines()
    osdi = (ROOT / "build/model/savwake.osdi").resolve()
    body = "\n".join(lines[1:]) + "\n"
    text = deck(lines[0], f".control\npre_osdi {osdi}\n.endc\n" + body, header, netlist)
    try:
        run_ngspice(text, folder, name)
    except ExtractionError as error:
        raise CaseFailure(str(error)) from None
    stop = stop_time(case)
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))
    try:
        wave = read(folder / "case.txt", NAMES, until=stop)
    except WaveformError as error:
        raise CaseFailure(str(error)) from None
    kind, start = CASES[name]
    return check(wave, kind, start, stop, vdd / 2)


def main(argv=None):
    parser = argparse.ArgumentParser(description="self-checking calibration cases around the receiver model")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", "build/logic_bench"))
    parser.add_argument("cases", nargs="*", default=list(CASES))
    args = parser.parse_args(argv)
    from model.params import ExtractionError, extract

    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    out = Path(args.out)
    try:
        extract(out / "params")
    except ExtractionError as error:
        print(f"logic bench: parameter extraction: {error}", file=sys.stderr)
        return 1

    def attempt(name):
        try:
            return name, run_case(name, out / name, header, netlist, out / "params/params.spice"), None
        except CaseFailure as error:
            return name, None, error

    # each case is one single-threaded ngspice run in its own folder
    failed = []
    with ThreadPoolExecutor(max_workers=CASE_JOBS) as pool:
        for name, summary, error in pool.map(attempt, args.cases):
            if error is None:
                print(f"case {name}: {summary}")
            else:
                failed.append(name)
                print(f"case {name} failed: {error}")
    print(f"failures = {len(failed)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
