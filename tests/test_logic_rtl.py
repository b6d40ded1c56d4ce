import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["savwake_sync.sv", "savwake_calibration.sv", "savwake_correlator.sv", "savwake_logic.sv",
           "savwake_logic_tb.sv"]
SUMMARY = re.compile(r"^(\d+) passed, (\d+) failed$")

# every check of the bench prints one line, so a check that did not run shows in the count
CHECKS = 85


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    image = tmp_path_factory.mktemp("rtl") / "savwake_logic_tb.vvp"
    compiled = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image), "-s", "savwake_logic_tb",
                               *(str(ROOT / "logic" / name) for name in SOURCES)],
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        pytest.fail(f"iverilog failed:\n{compiled.stderr}")
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=300)
    return run.returncode, run.stdout.splitlines()


def test_bench_ends_with_its_summary(bench):
    code, lines = bench
    assert code == 0, "vvp stopped with an error"
    assert lines and SUMMARY.match(lines[-1]), "no summary line at the end of the bench"


def test_every_check_ran(bench):
    _, lines = bench
    summary = [SUMMARY.match(line) for line in lines if SUMMARY.match(line)]
    assert len(summary) == 1, "no summary line"
    passed, failed = (int(value) for value in summary[0].groups())
    results = [line for line in lines if line.startswith(("pass  ", "FAIL  "))]
    assert len(results) == passed + failed
    assert passed + failed == CHECKS


def test_no_check_fails(bench):
    _, lines = bench
    failures = [line for line in lines if line.startswith("FAIL  ")]
    assert not failures, "\n".join(failures)
    assert any(SUMMARY.match(line) and line.endswith(" 0 failed") for line in lines)
