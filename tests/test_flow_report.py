import json
import shutil
from pathlib import Path

import pytest

from measure import flow_report

CASES = Path(__file__).parent / "cases" / "flow"
FILES = ("corner_slack.txt", "6_report.json", "5_2_route.log")


@pytest.fixture
def folder(tmp_path):
    for name in FILES:
        shutil.copy(CASES / name, tmp_path / name)
    return tmp_path


def report(folder, capsys):
    code = flow_report.main([str(folder), str(folder)])
    out, err = capsys.readouterr()
    figures = {key: float(value) for key, value in (line.split(" = ") for line in out.splitlines())}
    return code, figures, err


def write_slack(folder, values):
    lines = [f"{corner} {check} {seconds!r}" for (corner, check), seconds in values.items()]
    (folder / "corner_slack.txt").write_text("\n".join(lines) + "\n")


def write_flow(folder, setup, hold):
    (folder / "6_report.json").write_text(json.dumps(
        {"finish__timing__setup__ws": setup, "finish__timing__hold__ws": hold}))


def test_known_answer(folder, capsys):
    code, figures, _ = report(folder, capsys)
    assert code == 0

    # slack is read in seconds and printed in ns
    assert figures["setup_slack_slow_ns"] == pytest.approx(449996.616, abs=1e-3)
    assert figures["setup_slack_fast_ns"] == pytest.approx(449999.352, abs=1e-3)
    assert figures["hold_slack_slow_ns"] == pytest.approx(0.7566996, abs=1e-6)
    assert figures["hold_slack_fast_ns"] == pytest.approx(0.2328306, abs=1e-6)
    assert figures["setup_slack_ns"] == pytest.approx(449996.616, abs=1e-3)
    assert figures["hold_slack_ns"] == pytest.approx(0.2328306, abs=1e-6)

    # last route iteration and last antenna check
    assert figures["drc_violations"] == 2
    assert figures["antenna_net_violations"] == 1
    assert figures["antenna_pin_violations"] == 3
    assert figures["route_violations"] == 6


@pytest.mark.parametrize("worse", ["slow", "fast"])
def test_worse_corner_in_both_orders(folder, capsys, worse):
    better = "fast" if worse == "slow" else "slow"
    values = {
        (worse, "setup"): 2.0e-9, (better, "setup"): 3.0e-9,
        (worse, "hold"): 0.1e-9, (better, "hold"): 0.4e-9,
    }
    write_slack(folder, values)
    write_flow(folder, 1e6, 1e6)
    code, figures, _ = report(folder, capsys)
    assert code == 0
    assert figures["setup_slack_ns"] == pytest.approx(2.0, abs=1e-9)
    assert figures["hold_slack_ns"] == pytest.approx(0.1, abs=1e-9)
    assert figures[f"hold_slack_{better}_ns"] == pytest.approx(0.4, abs=1e-9)


def test_negative_slack_is_kept(folder, capsys):
    write_slack(folder, {
        ("slow", "setup"): -3e-12, ("slow", "hold"): 1e-10,
        ("fast", "setup"): 1e-9, ("fast", "hold"): -2e-15,
    })
    write_flow(folder, 1e6, 1e6)
    code, figures, _ = report(folder, capsys)
    assert code == 0
    assert figures["setup_slack_ns"] == pytest.approx(-3e-3, rel=1e-6)
    assert figures["hold_slack_ns"] == pytest.approx(-2e-6, rel=1e-6)


def test_flow_figure_below_the_corners_counts(folder, capsys):
    write_flow(folder, 449990.0, 0.05)
    code, figures, _ = report(folder, capsys)
    assert code == 0
    assert figures["setup_slack_ns"] == pytest.approx(449990.0)
    assert figures["hold_slack_ns"] == pytest.approx(0.05)


@pytest.mark.parametrize("name", FILES)
def test_missing_file_fails(folder, capsys, name):
    (folder / name).unlink()
    code, figures, err = report(folder, capsys)
    assert code == 1
    assert figures == {}
    assert name in err


GARBLED = [
    ("corner_slack.txt", "slow setup 0.00044999661622568965\nslow hold 7.5e-10\nfast setup 0.00045\n"),
    ("corner_slack.txt", "slow setup 0.00045\nslow hold abc\nfast setup 0.00045\nfast hold 2.3e-10\n"),
    ("corner_slack.txt", "slow setup 0.00045\nslow hold nan\nfast setup 0.00045\nfast hold 2.3e-10\n"),
    ("corner_slack.txt", "Error: STA-0562 -corner is not a known keyword or flag.\n"),
    ("corner_slack.txt", ""),
    ("6_report.json", '{"finish__timing__setup__ws": 449997}'),
    ("6_report.json", '{"finish__timing__setup__ws": 449997, "finish__timing__hold__ws": "N/A"}'),
    ("6_report.json", "finish__timing__hold__ws 0.23"),
    ("5_2_route.log", "[INFO ANT-0002] Found 0 net violations.\n[INFO ANT-0001] Found 0 pin violations.\n"),
    ("5_2_route.log", "[INFO DRT-0199]   Number of violations = x.\n"
                      "[INFO ANT-0002] Found 0 net violations.\n[INFO ANT-0001] Found 0 pin violations.\n"),
    ("5_2_route.log", "[INFO DRT-0199]   Number of violations = 0.\n[INFO ANT-0001] Found 0 pin violations.\n"),
    ("5_2_route.log", "[INFO DRT-0199]   Number of violations = 0.\n"
                      "[INFO ANT-0002] Found -1 net violations.\n[INFO ANT-0001] Found 0 pin violations.\n"),
]


@pytest.mark.parametrize("name, text", GARBLED)
def test_garbled_file_fails(folder, capsys, name, text):
    (folder / name).write_text(text)
    code, figures, err = report(folder, capsys)
    assert code == 1
    assert figures == {}
    assert name in err
