import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from measure.calibration import GAIN_PINS, settle_time, window_margin
from measure.waveform import WaveformError, read, rising_edges

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "benches/logic"
NAMES = ["env", "clk", "dout", "vslice", "vovl", "cal_done", "overload", "wake", "amp", *GAIN_PINS]

# g1 and g2 of each code; vga1 takes the lower three steps
TABLE = {(0, 0): 0, (1, 0): 1, (2, 0): 2, (3, 0): 3, (3, 1): 4, (3, 2): 5, (3, 3): 6}
CASE_JOBS = 4
HOLD = 2e-3
KEYS = {"calibrations", "code", "code2", "overload", "settle_ms", "window", "above_ovl",
        "wake", "wake_by_ms", "wake_end", "listen_at_ms"}
EXPECT = re.compile(r"^\*\s*expect:\s*(.*)$")
TERM = re.compile(r"^([a-z_0-9]+)(<=|=)(-?[0-9]+(?:\.[0-9]+)?)(?:\.\.(-?[0-9]+(?:\.[0-9]+)?))?$")


class CaseFailure(Exception):
    """A case whose waveform breaks what it must hold."""


def expectations(deck):
    """The terms of the deck's expect lines as {key: (operator, low, high)}."""
    terms = {}
    for line in Path(deck).read_text().splitlines():
        match = EXPECT.match(line.strip())
        if not match:
            continue
        for term in match.group(1).split():
            parsed = TERM.match(term)
            if not parsed or parsed.group(1) not in KEYS:
                raise CaseFailure(f"{Path(deck).name}: cannot read the expectation '{term}'")
            low = float(parsed.group(3))
            high = float(parsed.group(4)) if parsed.group(4) else low
            terms[parsed.group(1)] = (parsed.group(2), low, high)
    if not terms:
        raise CaseFailure(f"{Path(deck).name}: no expect line")
    return terms


def stop_time(deck):
    for line in Path(deck).read_text().splitlines():
        if line.startswith(".tran"):
            return float(line.split()[2].rstrip("m")) * 1e-3
    raise CaseFailure(f"{Path(deck).name}: no .tran line")


def gain_codes(wave, threshold, times):
    """Code at each of the given times; an output pair that belongs to no code is a failure."""
    bits = {pin: np.interp(times, wave["time"], wave[pin]) > threshold for pin in GAIN_PINS}
    result = []
    for index, when in enumerate(times):
        g1 = 2 * int(bits["g11"][index]) + int(bits["g10"][index])
        g2 = 2 * int(bits["g21"][index]) + int(bits["g20"][index])
        if (g1, g2) not in TABLE:
            raise CaseFailure(f"g1 = {g1}, g2 = {g2} at {when * 1e3:.2f} ms is no gain code")
        result.append(TABLE[(g1, g2)])
    return np.array(result)


def falls(time, signal, threshold):
    return rising_edges(time, -signal, -threshold)


def level_at(wave, name, when, threshold):
    return bool(np.interp(when, wave["time"], wave[name]) > threshold)


def observe(wave, stop, threshold, bench_levels=True):
    """What the case did: calibrations, codes, overload, settling, window, wake. The
    window is read against the bench levels, so a case on the on-chip levels has none."""
    time = wave["time"]
    steps = falls(time, wave["clk"], threshold)
    steps = steps[steps < stop - 0.3e-3]
    if len(steps) < 5:
        raise CaseFailure(f"only {len(steps)} logic steps in the record")
    samples = steps + 0.25e-3
    code = gain_codes(wave, threshold, samples)
    done_rise = rising_edges(time, wave["cal_done"], threshold)
    done_fall = falls(time, wave["cal_done"], threshold)
    tone = rising_edges(time, wave["amp"], 1e-9)
    seen = {"calibrations": len(done_rise), "steps": steps, "samples": samples, "code_trace": code}
    for index, name in ((0, "code"), (1, "code2")):
        if len(done_rise) > index:
            seen[name] = int(gain_codes(wave, threshold, [done_rise[index] + 0.25e-3])[0])
    if len(done_rise):
        first = done_rise[0]
        seen["overload"] = int(level_at(wave, "overload", first + 0.25e-3, threshold))
        start = tone[0] if len(tone) else 0.0
        before = samples < first
        seen["settle_ms"] = settle_time(samples[before], code[before], start) * 1e3
        end = next((fall for fall in done_fall if fall > first), stop)
        edges = list(np.concatenate((rising_edges(time, wave["clk"], threshold), steps)))
        if bench_levels and end - (first + HOLD) >= 1e-3:
            margin, level = window_margin(time, wave["env"], np.interp(first, time, wave["vslice"]),
                                          np.interp(first, time, wave["vovl"]), edges, first + HOLD, end)
            seen["window"] = int(margin >= 0)
            seen["above_ovl"] = int(level > np.interp(first, time, wave["vovl"]))
            seen["margin_mv"] = margin * 1e3
    wake_rise = rising_edges(time, wave["wake"], threshold)
    seen["wake"] = int(len(wake_rise) > 0)
    if len(wake_rise):
        seen["wake_by_ms"] = wake_rise[0] * 1e3
    seen["wake_end"] = int(wave["wake"][-1] > threshold)
    return seen


def judge(terms, seen, threshold_time=None):
    """Failures of the observed case against its own terms."""
    problems = []
    for key, (operator, low, high) in terms.items():
        if key == "listen_at_ms":
            continue
        if key not in seen:
            problems.append(f"{key} expected but the record gives none")
            continue
        value = seen[key]
        if operator == "<=":
            if not value <= low:
                problems.append(f"{key} {value:.4g}, over {low:g}")
        elif not low <= value <= high:
            want = f"{low:g}" if low == high else f"{low:g} to {high:g}"
            problems.append(f"{key} {value:.4g}, not {want}")
    return problems


def listen_check(wave, terms, threshold):
    if "listen_at_ms" not in terms:
        return []
    when = terms["listen_at_ms"][1] * 1e-3
    code = gain_codes(wave, threshold, [when])[0]
    if level_at(wave, "cal_done", when, threshold) or code != 6:
        return [f"not back in LISTEN at code 6 at {when * 1e3:g} ms (code {code})"]
    return []


def summary(seen):
    parts = [f"{seen['calibrations']} calibration{'s' if seen['calibrations'] != 1 else ''}"]
    if "code" in seen:
        parts.append(f"code {seen['code']}" + (" with overload" if seen.get("overload") else ""))
        parts.append(f"settled in {seen['settle_ms']:.1f} ms")
    if "margin_mv" in seen:
        parts.append(f"{seen['margin_mv']:.0f} mV inside the levels")
    if "code2" in seen:
        parts.append(f"then code {seen['code2']}")
    parts.append(f"wake at {seen['wake_by_ms']:.1f} ms" if seen["wake"] else "no wake")
    return ", ".join(parts)


def check(wave, terms, stop, threshold, bench_levels=True):
    seen = observe(wave, stop, threshold, bench_levels)
    problems = judge(terms, seen) + listen_check(wave, terms, threshold)
    if problems:
        raise CaseFailure("; ".join(problems) + f" ({summary(seen)})")
    return summary(seen)


def link(folder, sources):
    for source, target in sources:
        path = folder / target
        if path.is_symlink() or path.exists():
            path.unlink()
        path.symlink_to(Path(source).resolve())


def run_case(name, folder, header, netlist, params, envelope_params):
    """Simulate one case deck in its own folder and return its summary."""
    from model.params import ExtractionError, deck, run_ngspice

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    link(folder, ((params, "params.spice"), (envelope_params, "envelope_params.spice"),
                  (ROOT / "model/envelope.spice", "envelope.spice"),
                  (ROOT / "build/logic/savwake_logic.vvp", "savwake_logic.vvp"),
                  (CASES / "case.inc", "case.inc"), (ROOT / "benches/trim.inc", "trim.inc")))
    case = CASES / f"{name}.spice"
    terms = expectations(case)
    lines = case.read_text().splitlines()
    preload = "".join(f"pre_osdi {path}\n" for path in osdi_files())
    text = deck(lines[0], f".control\n{preload}.endc\n" + "\n".join(lines[1:]) + "\n", header, netlist)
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
    bench_levels = not re.search(r"\binternal=1\b", case.read_text())
    return check(wave, terms, stop, vdd / 2, bench_levels)


def osdi_files():
    return [(ROOT / "build/model/savwake.osdi").resolve(), (ROOT / "build/bench/noise_sequence.osdi").resolve()]


def case_names():
    return sorted(path.stem for path in CASES.glob("*.spice"))


def main(argv=None):
    parser = argparse.ArgumentParser(description="self-checking wake-up logic cases around the receiver model")
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", "build/logic_bench"))
    parser.add_argument("cases", nargs="*")
    args = parser.parse_args(argv)
    from model import envelope
    from model.params import ExtractionError, extract

    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    out = Path(args.out)
    try:
        extract(out / "params")
        values = envelope.envelope_parameters(out / "envelope", header, netlist, out / "params/params.spice",
                                              osdi_files()[0])
        envelope.write_params(values, out / "envelope/envelope_params.spice")
        error_db = envelope.envelope_check(out / "check", header, netlist, out / "params/params.spice",
                                           out / "envelope/envelope_params.spice", osdi_files())
    except ExtractionError as error:
        print(f"logic bench: envelope form: {error}", file=sys.stderr)
        return 1
    print(f"noise_density_nv = {math.sqrt(values['noise_density']) * 1e9:.4g}")
    print(f"noise_band_uv = {math.sqrt(values['noise_power']) * 1e6:.4g}")
    print(f"noise_spread = {values['noise_spread']:.4g}")

    def attempt(name):
        try:
            return name, run_case(name, out / name, header, netlist, out / "params/params.spice",
                                  out / "envelope/envelope_params.spice"), None
        except (CaseFailure, ValueError) as error:
            return name, None, error

    # each case is one single-threaded ngspice run in its own folder
    names = args.cases or case_names()
    failed = []
    with ThreadPoolExecutor(max_workers=CASE_JOBS) as pool:
        for name, result, error in pool.map(attempt, names):
            if error is None:
                print(f"case {name}: {result}")
            else:
                failed.append(name)
                print(f"case {name} failed: {error}")
    if failed:
        print("failed cases: " + " ".join(failed))
    print(f"failures = {len(failed)}")
    print(f"envelope_error_db = {error_db:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
