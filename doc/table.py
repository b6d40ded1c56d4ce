#!/usr/bin/env python3
"""Rewrite the written tables of doc/datasheet.rst from a signoff run.

Usage: python3 doc/table.py RUN "signoff run of commit NNNNNNN, YYYY-MM-DD"

RUN holds the run folders savwake/, lna/ and cbamp/ of one `signoff run` of
every configuration. The text between each pair of marker comments in the datasheet
is replaced, and the rest of the file is left alone.
"""
import csv
import json
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DATASHEET = ROOT / "doc/datasheet.rst"
BEGIN = ".. written by doc/table.py ({}), edit that script rather than this table"
END = ".. end of {}"
CORNERS = ("tt", "ss_cold", "ff_hot")
DRAWN = ("lna", "cbamp")


def number(value):
    if abs(value) < 1e-3:
        return "0"
    return f"{value:.4g}"


def escape(entry):
    # a leading minus sign would open a nested bullet list
    return "\\" + entry if entry.startswith("-") else entry


def limit(spec):
    unit = f" {spec['unit']}" if spec.get("unit") else ""
    if "min" in spec and "max" in spec:
        return f"{number(spec['min'])} to {number(spec['max'])}{unit}"
    if "min" in spec:
        return f"at least {number(spec['min'])}{unit}"
    return f"at most {number(spec['max'])}{unit}"


def netlist(folder, bench):
    """What the bench's deck simulated: schematic blocks, with the drawn ones extracted where they appear."""
    decks = sorted((folder / "spec" / bench).glob("*/cells.spice"))
    if not decks:
        return None
    text = decks[0].read_text(errors="replace")
    extracted = [cell for cell in DRAWN if f"* {cell}, extracted by Magic" in text]
    return f"extracted {' and '.join(extracted)}" if extracted else "schematic"


def figures(folder):
    values = {}
    with open(folder / "spec/values.csv", newline="") as handle:
        for row in csv.DictReader(handle):
            corner = row["where"].split(",")[0].split(" sample")[0]
            values.setdefault(row["row"], {}).setdefault(corner, []).append(float(row["value"]))
    return values


def cell(values):
    if not values:
        return ""
    if number(min(values)) == number(max(values)):
        return number(values[0])
    return f"{number(min(values))} to {number(max(values))}"


def rows(specs, folder, run):
    values = figures(folder)
    items = {item["name"]: item for item in json.loads((folder / "report.json").read_text())["checks"]["spec"]["items"]}
    lines = []
    for spec in specs:
        name = spec["name"]
        bench = spec["figure"].split(".")[0]
        found = values.get(name, {})
        item = items.get(name)
        if found:
            source = netlist(folder, bench)
            status = "met" if item is None or item["status"] == "pass" else "not met"
        else:
            source = {"model": "model", "logic": "logic", "flow": "logic"}.get(bench, "")
            reason = item.get("pending") if item else None
            status = f"pending: {reason}" if reason else "not measured: there is no model bench yet"
        if spec.get("stretch"):
            status += " (stretch row, gates nothing)"
        label = name
        if spec.get("samples"):
            label += f" ({spec['samples']} samples)"
        lines.append([label, spec["about"], limit(spec), *[cell(found.get(corner, [])) for corner in CORNERS],
                      source, run, status])
    return lines


def list_table(title, header, body, widths):
    text = [f".. list-table:: {title}", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for line in [header, *body]:
        text.append(f"   * - {line[0]}")
        text += [f"     - {escape(entry)}" if entry else "     -" for entry in line[1:]]
    return text


def layout(root, run):
    body = []
    for name in DRAWN:
        report = json.loads((root / name / "report.json").read_text())
        checks = report["checks"]
        drc = checks["drc"]["items"][0]["text"]
        lvs = checks["lvs"]["items"][0]["text"]
        gains = figures(root / name).get(f"{name}_gain", {})
        body.append([name, f"{report['figures'][f'{name}.area_um2']:.0f}",
                     f"{report['figures'][f'{name}.wiring_fF']:.0f}", drc, lvs,
                     " / ".join(cell(gains.get(corner, [])) for corner in CORNERS), run])
    header = ["Block", "Area (um2)", "Wiring C (fF)", "DRC", "LVS", "Gain, extracted (dB, tt / ss_cold / ff_hot)",
              "Run"]
    return list_table("Drawn blocks", header, body, [8, 8, 8, 10, 14, 16, 16])


def gain_codes(root, run):
    gains = {}
    for corner in CORNERS:
        text = (root / "savwake/spec/gain_steps" / corner / "run.log").read_text()
        gains[corner] = [float(value) for value in re.findall(r"^code \d: (\S+) dB", text, re.MULTILINE)]
        if len(gains[corner]) != 7:
            raise SystemExit(f"gain_steps {corner}: {len(gains[corner])} codes in the log")
    body = []
    for code in range(7):
        first, second = min(code, 3), max(code - 3, 0)
        body.append([str(code), str(first), str(second), *[f"{gains[corner][code]:.1f}" for corner in CORNERS],
                     run])
    header = ["Code", "g1", "g2", "tt (dB)", "ss_cold (dB)", "ff_hot (dB)", "Run"]
    return list_table("Carrier-band gain by code, extracted lna and cbamp", header, body, [6, 5, 5, 8, 8, 8, 20])


def logic_cases(root, run):
    sys.path.insert(0, str(ROOT))
    from measure.logic_bench import CASES, EXPECT, case_names

    text = (root / "savwake/spec/logic/tt/command.log").read_text()
    results = {name: ("failed: " if failed else "") + summary
               for name, failed, summary in re.findall(r"^case (\w+)( failed)?: (.*)$", text, re.MULTILINE)}
    body = []
    for name in case_names():
        if name not in results:
            raise SystemExit(f"logic bench: no result for case {name}")
        lines = (CASES / f"{name}.spice").read_text().splitlines()
        expected = " ".join(match.group(1) for match in map(EXPECT.match, lines) if match)
        title = lines[0].split(": ", 1)[-1]
        body.append([name, title, expected, results[name], run])
    header = ["Case", "Stimulus", "Expected", "Result", "Run"]
    return list_table("Logic bench cases, around the model's envelope form at tt", header, body, [10, 26, 22, 28, 14])


def nominal(folder):
    """Row values at the corners themselves, mismatch samples left out."""
    values = {}
    with open(folder / "spec/values.csv", newline="") as handle:
        for row in csv.DictReader(handle):
            if row["where"] in CORNERS:
                values.setdefault(row["row"], {})[row["where"]] = float(row["value"])
    return values


def min_typ_max(found):
    """Smallest and largest over the corners, and the figure at tt."""
    if not found:
        return ["", "", ""]
    if len(found) < len(CORNERS):
        return ["", number(found["tt"]) if "tt" in found else "", ""]
    return [number(min(found.values())), number(found["tt"]), number(max(found.values()))]


# rows of the summary: row name, quantity, unit
SUMMARY = (
    ("supply_current", "supply current, idle, clock running", "uA"),
    ("startup", "start-up from a 100 us supply ramp", "ms"),
    ("carrier_gain", "carrier-band gain at code 6", "dB"),
    ("gain_range", "gain range, code 6 over code 0", "dB"),
    ("input_noise", "input-referred noise at 40.6 kHz", "nV/rtHz"),
    ("sensitivity", "sensitivity, 10 dB output SNR (estimate)", "uV rms"),
    ("main_swing", "envelope swing at 30 uV rms, code 6", "mV"),
    ("envelope_ripple", "81.2 kHz ripple on env in a mark", "mV"),
    ("bbfb_pole", "main envelope pole", "Hz"),
    ("levels_slice_offset", "on-chip slice above the tracked mean", "mV"),
    ("levels_current", "levels block current", "uA"),
    ("opamp_phase_margin", "baseband loop phase margin", "deg"),
)

# pin loads: pin, row name, quantity, unit
PINS = (
    ("inp, inn", "input_resistance", "input resistance at 40.6 kHz, differential, parallel form", "MOhm"),
    ("inp, inn", "input_capacitance", "input capacitance at 40.6 kHz, differential, parallel form", "pF"),
    ("ibias", "ibias_compliance", "pin voltage at 500 nA into the pin", "V"),
    ("env", "env_output_impedance", "output impedance at 250 Hz, comparator and levels block on it", "Ohm"),
    ("vslice, vovl", "level_pin_current", "input current, the larger of the two", "nA"),
)


def corner_rows(root, rows, what):
    """Leading cells of each row, then min, typ and max over the corners, the unit and the row."""
    values = nominal(root / "savwake")
    body = []
    for *lead, name, unit in rows:
        if name not in values:
            raise SystemExit(f"{what}: no value of {name} in the run")
        body.append([*lead, *min_typ_max(values[name]), unit, name])
    return body


def summary(root, run):
    rows = [(quantity, name, unit) for name, quantity, unit in SUMMARY]
    header = ["Quantity", "Min", "Typ", "Max", "Unit", "Row"]
    return list_table(f"Summary over the corners, {run}", header, corner_rows(root, rows, "summary"),
                      [40, 10, 10, 10, 10, 20])


def pin_loads(root, run):
    rows = [(pin, quantity, name, unit) for pin, name, quantity, unit in PINS]
    header = ["Pin", "Quantity", "Min", "Typ", "Max", "Unit", "Row"]
    return list_table(f"Pin loads, carrier bench, {run}", header, corner_rows(root, rows, "pin loads"),
                      [12, 36, 9, 9, 9, 8, 17])


# figures of the model bench's log: name, label, format
ESTIMATES = (
    ("decision_sensitivity_uv", "decision_sensitivity_uv (uV rms)", "{:.1f}"),
    ("sensitivity_uv", "sensitivity_uv, 10 dB output SNR (uV rms)", "{:.2f}"),
    ("silent_sigma_mv", "silent envelope spread (mV)", "{:.2f}"),
    ("false_calibrations_per_hour", "false calibrations an hour", "{:.1e}"),
    ("false_wakes_per_hour", "false wake-ups an hour", "{:.1e}"),
)


def estimates(root, run):
    found = {}
    for corner in CORNERS:
        text = (root / "savwake/spec/model" / corner / "command.log").read_text()
        found[corner] = {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.MULTILINE)}
    body = []
    for name, label, style in ESTIMATES:
        line = [label]
        for corner in CORNERS:
            if name not in found[corner]:
                raise SystemExit(f"model bench {corner}: no {name} in the log")
            value = found[corner][name]
            line.append("below 1e-90" if name.endswith("per_hour") and value < 1e-90 else style.format(value))
        body.append(line)
    header = ["Figure", *CORNERS]
    return list_table(f"Estimates from .noise and the square law, model bench, {run}", header, body, [40, 20, 20, 20])


def replace(document, name, text):
    begin, end = BEGIN.format(name), END.format(name)
    start, stop = document.find(begin), document.find(end)
    if start < 0 or stop < start:
        raise SystemExit(f"{DATASHEET}: no marker comments for {name}")
    return document[:start] + "\n".join([begin, "", *text, "", end]) + document[stop + len(end):]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2 or not re.fullmatch(r"signoff run of commit [0-9a-f]{7}, \d{4}-\d{2}-\d{2}", argv[1]):
        print(__doc__, file=sys.stderr)
        return 2
    root, run = Path(argv[0]), argv[1]
    locked = tomllib.loads((ROOT / "signoff/savwake.limits.toml").read_text())["spec"]
    own = tomllib.loads((ROOT / "signoff/savwake.toml").read_text())["spec"]

    header = ["Row", "Definition", "Limit", "tt", "ss_cold", "ff_hot", "Netlist", "Run", "Status"]
    widths = [12, 30, 9, 7, 7, 7, 9, 11, 8]
    characteristics = list_table("Rows of the specification", header, rows(locked, root / "savwake", run), widths)
    characteristics += [""]
    characteristics += list_table("Design rows of the project", header, rows(own, root / "savwake", run), widths)

    document = DATASHEET.read_text()
    document = replace(document, "characteristics", characteristics)
    document = replace(document, "gain codes", gain_codes(root, run))
    document = replace(document, "layout", layout(root, run))
    document = replace(document, "logic cases", logic_cases(root, run))
    document = replace(document, "summary", summary(root, run))
    document = replace(document, "pin loads", pin_loads(root, run))
    document = replace(document, "estimates", estimates(root, run))
    DATASHEET.write_text(document)
    print(f"wrote the tables of {DATASHEET} from {root}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
