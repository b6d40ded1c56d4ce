import os
import subprocess
from pathlib import Path

import numpy as np
import pytest

from measure.waveform import read

ROOT = Path(__file__).resolve().parent.parent
PINS = ["sel", "g21", "g20", "cal_done", "wake"]

# the logic through the benches' own bridges, with the comparator's output
# stepped: low for the 0.5 ms decision, high from the 1.5 ms decision on
DECK = """controller through the bench bridges
.param vdd=1.8
.lib {kit} tt
.include {cells}
vdd vdd 0 {{vdd}}
vck ckd 0 pulse(0 {{vdd}} 0.5m 10n 10n 0.5m 1m)
rck ckd clk 1k
vrst rst 0 pwl(0 0 0.2m 0 0.20001m {{vdd}})
vdout dout 0 pwl(0 0 1.4m 0 1.41m {{vdd}})
.model controller d_cosim simulation="ivlng" sim_args=["{vvp}"]
.include {bridges}
cg11 g11 0 10f
cg10 g10 0 10f
cg21 g21 0 10f
cg20 g20 0 10f
csel sel 0 10f
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1u 8m
wrdata {out} sel g21 g20 cal_done wake
.endc
.end
"""


@pytest.fixture(scope="module")
def record(tmp_path_factory):
    vvp = ROOT / "build/logic/savwake_logic.vvp"
    if not vvp.exists():
        pytest.fail("build/logic/savwake_logic.vvp is missing; run make logic")
    kit = Path(os.environ["PDK_ROOT"]) / "sky130A"
    cells = kit / "libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
    folder = tmp_path_factory.mktemp("bridge")
    (folder / ".spiceinit").write_text("set ngbehavior=hsa\nset ng_nomodcheck\n")
    text = DECK.format(kit=kit / "libs.tech/combined/sky130.lib.spice", cells=cells, vvp=vvp, bridges=ROOT / "benches/controller.inc", out=folder / "out.txt")
    (folder / "deck.sp").write_text(text)
    subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, check=True, capture_output=True)
    return read(folder / "out.txt", PINS, until=8e-3)


def at(wave, pin, when):
    return np.interp(when, wave["time"], wave[pin]) > 0.9


def test_listen_takes_two_tone_decisions(record):
    # reset is released at the 2 ms edge, so the 2.5 ms decision is read at 3 ms and the 3.5 ms one at 4 ms
    assert not at(record, "sel", 3.9e-3)
    assert at(record, "sel", 4.1e-3)


def test_code_steps_once_every_two_clock_periods(record):
    # code 6, then 5 at the first step, then 4 after a skipped decision
    codes = []
    for when in (4.5e-3, 5.5e-3, 6.5e-3, 7.5e-3):
        codes.append(3 + 2 * at(record, "g21", when) + at(record, "g20", when))
    assert codes == [6, 5, 5, 4]


def test_wake_stays_low_in_calibration(record):
    assert record["wake"].max() < 0.9
