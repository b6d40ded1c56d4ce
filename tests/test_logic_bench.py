import numpy as np
import pytest

from measure.logic_bench import CaseFailure, check

VDD = 1.8
PINS = {0: (0, 0), 1: (1, 0), 2: (2, 0), 3: (3, 0), 4: (3, 1), 5: (3, 2), 6: (3, 3)}


def wave(changes, env_level=0.9, done_at=None, overload=False, stop=30e-3, pins=None):
    """Synthetic record: changes is a list of (time, code) from 6 at reset."""
    time = np.arange(0, stop + 1e-6, 5e-6)
    clock = np.where(((time - 0.5e-3) % 1e-3) < 0.5e-3, VDD, 0.0)
    clock[time < 0.5e-3] = 0.0
    code = np.full(time.shape, 6)
    for when, value in changes:
        code[time >= when] = value
    record = {"time": time, "clk": clock, "env": np.full(time.shape, env_level),
              "dout": np.zeros(time.shape), "vslice": np.full(time.shape, 0.6),
              "vovl": np.full(time.shape, 1.46)}
    table = pins or PINS
    g1 = np.array([table[c][0] for c in code])
    g2 = np.array([table[c][1] for c in code])
    record["g11"], record["g10"] = VDD * (g1 >> 1), VDD * (g1 & 1)
    record["g21"], record["g20"] = VDD * (g2 >> 1), VDD * (g2 & 1)
    record["cal_done"] = np.where(time >= (done_at if done_at is not None else 1), VDD, 0.0)
    record["overload"] = np.where(record["cal_done"] > 0 if overload else np.zeros(time.shape, bool), VDD, 0.0)
    return record


def test_settles_with_the_envelope_inside():
    record = wave([(4e-3, 5), (6e-3, 4), (8e-3, 3)], done_at=11e-3)
    assert "code 3 after 7.0 ms" in check(record, "settle", 1e-3, 30e-3, VDD / 2)


def test_slow_settling_fails():
    record = wave([(4e-3, 5), (18e-3, 4)], done_at=21e-3)
    with pytest.raises(CaseFailure, match="settled 17.0 ms"):
        check(record, "settle", 1e-3, 30e-3, VDD / 2)


@pytest.mark.parametrize("level, side", [(0.5, "below"), (1.6, "above")])
def test_envelope_outside_the_levels_fails(level, side):
    record = wave([(4e-3, 5)], env_level=level, done_at=7e-3)
    with pytest.raises(CaseFailure, match="outside the levels"):
        check(record, "settle", 1e-3, 30e-3, VDD / 2)


def test_overload_only_at_code_zero():
    steps = [(3e-3 + 2e-3 * k, 5 - k) for k in range(6)]
    assert "overload at code 0" in check(wave(steps, done_at=16e-3, overload=True), "settle", 1e-3, 30e-3, VDD / 2)
    with pytest.raises(CaseFailure, match="overload asserted at code 2"):
        check(wave(steps[:4], done_at=12e-3, overload=True), "settle", 1e-3, 30e-3, VDD / 2)


def test_g1_stepped_before_g2_is_no_code():
    swapped = dict(PINS)
    swapped[5] = (2, 3)
    with pytest.raises(CaseFailure, match="g1 = 2, g2 = 3"):
        check(wave([(4e-3, 5)], done_at=7e-3, pins=swapped), "settle", 1e-3, 30e-3, VDD / 2)


def test_missing_cal_done_fails():
    with pytest.raises(CaseFailure, match="cal_done is not asserted"):
        check(wave([(4e-3, 5)]), "settle", 1e-3, 30e-3, VDD / 2)


def test_silence_must_not_calibrate():
    assert check(wave([]), "listen", 1e-3, 30e-3, VDD / 2) == "code 6, listening"
    with pytest.raises(CaseFailure, match="without a tone"):
        check(wave([], done_at=3e-3), "listen", 1e-3, 30e-3, VDD / 2)


def test_truncated_record_fails():
    record = wave([])
    short = {name: values[:200] for name, values in record.items()}
    with pytest.raises(CaseFailure, match="controller steps"):
        check(short, "listen", 1e-3, 30e-3, VDD / 2)
