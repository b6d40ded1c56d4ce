import numpy as np
import pytest

from measure.logic_bench import CaseFailure, check, expectations

VDD = 1.8
PINS = {0: (0, 0), 1: (1, 0), 2: (2, 0), 3: (3, 0), 4: (3, 1), 5: (3, 2), 6: (3, 3)}
STOP = 40e-3


def wave(changes, env_level=0.9, done=(), overload=False, wake_at=None, tone_at=6e-3, pins=None):
    """Synthetic record: changes is a list of (time, code) from 6 at reset, done a
    list of (rise, fall) of cal_done."""
    time = np.arange(0, STOP + 1e-6, 5e-6)
    clock = np.where(((time - 0.5e-3) % 1e-3) < 0.5e-3, VDD, 0.0)
    clock[time < 0.5e-3] = 0.0
    code = np.full(time.shape, 6)
    for when, value in changes:
        code[time >= when] = value
    record = {"time": time, "clk": clock, "env": np.full(time.shape, env_level),
              "dout": np.zeros(time.shape), "vslice": np.full(time.shape, 0.6),
              "vovl": np.full(time.shape, 1.46), "amp": np.where(time >= tone_at, 30e-6, 0.0)}
    table = pins or PINS
    g1 = np.array([table[c][0] for c in code])
    g2 = np.array([table[c][1] for c in code])
    record["g11"], record["g10"] = VDD * (g1 >> 1), VDD * (g1 & 1)
    record["g21"], record["g20"] = VDD * (g2 >> 1), VDD * (g2 & 1)
    record["cal_done"] = np.zeros(time.shape)
    for rise, fall in done:
        record["cal_done"][(time >= rise) & (time < fall)] = VDD
    record["overload"] = record["cal_done"] if overload else np.zeros(time.shape)
    record["wake"] = np.where(time >= wake_at, VDD, 0.0) if wake_at is not None else np.zeros(time.shape)
    return record


def terms(text, tmp_path):
    deck = tmp_path / "case.spice"
    deck.write_text(f"case\n* expect: {text}\n")
    return expectations(deck)


def test_settled_case_passes(tmp_path):
    record = wave([(9.0e-3, 5), (11.0e-3, 4)], done=[(14.0e-3, 1)])
    summary = check(record, terms("calibrations=1 code=4..5 overload=0 settle_ms<=16 window=1 wake=0", tmp_path),
                    STOP, VDD / 2)
    assert "code 4" in summary and "settled in 5.3 ms" in summary


def test_code_outside_its_range_fails(tmp_path):
    record = wave([(9.0e-3, 5), (11.0e-3, 4), (13.0e-3, 3)], done=[(16.0e-3, 1)])
    with pytest.raises(CaseFailure, match="code 3"):
        check(record, terms("code=4..5", tmp_path), STOP, VDD / 2)


def test_slow_settling_fails(tmp_path):
    record = wave([(9.0e-3, 5), (24.0e-3, 4)], done=[(26.0e-3, 1)])
    with pytest.raises(CaseFailure, match="settle_ms 18"):
        check(record, terms("settle_ms<=16", tmp_path), STOP, VDD / 2)


@pytest.mark.parametrize("level, window", [(0.9, 1), (0.55, 0), (1.5, 0)])
def test_window_is_read_between_the_levels(tmp_path, level, window):
    record = wave([], env_level=level, done=[(10.0e-3, 1)])
    expect = f"window={window}"
    assert check(record, terms(expect, tmp_path), STOP, VDD / 2)
    with pytest.raises(CaseFailure, match="window"):
        check(record, terms(f"window={1 - window}", tmp_path), STOP, VDD / 2)


def test_wake_time_is_checked_in_both_orders(tmp_path):
    record = wave([], done=[(10.0e-3, 1)], wake_at=30e-3)
    assert "wake at 30.0 ms" in check(record, terms("wake=1 wake_by_ms<=31", tmp_path), STOP, VDD / 2)
    with pytest.raises(CaseFailure, match="wake_by_ms 30"):
        check(record, terms("wake=1 wake_by_ms<=29", tmp_path), STOP, VDD / 2)
    with pytest.raises(CaseFailure, match="wake 1, not 0"):
        check(record, terms("wake=0", tmp_path), STOP, VDD / 2)


def test_second_calibration_and_return_to_listen(tmp_path):
    record = wave([(9.0e-3, 2), (20.0e-3, 6)], done=[(12.0e-3, 20.0e-3), (26.0e-3, 1)])
    assert "then code 6" in check(record, terms("calibrations=2 code=2 code2=6 listen_at_ms=22", tmp_path),
                                  STOP, VDD / 2)
    with pytest.raises(CaseFailure, match="LISTEN"):
        check(record, terms("listen_at_ms=30", tmp_path), STOP, VDD / 2)


def test_g1_stepped_before_g2_is_no_code(tmp_path):
    swapped = {0: (0, 0), 1: (0, 1), 2: (0, 2), 3: (0, 3), 4: (1, 3), 5: (2, 3), 6: (3, 3)}
    record = wave([(9.0e-3, 5)], done=[(12.0e-3, 1)], pins=swapped)
    with pytest.raises(CaseFailure, match="no gain code"):
        check(record, terms("code=5", tmp_path), STOP, VDD / 2)


def test_missing_calibration_fails(tmp_path):
    record = wave([])
    with pytest.raises(CaseFailure, match="code expected but the record gives none"):
        check(record, terms("calibrations=1 code=6", tmp_path), STOP, VDD / 2)


def test_truncated_record_fails(tmp_path):
    record = {name: values[:200] for name, values in wave([]).items()}
    with pytest.raises(CaseFailure, match="logic steps"):
        check(record, terms("wake=0", tmp_path), STOP, VDD / 2)


@pytest.mark.parametrize("text", ["code=six", "colour=3", "code>=2"])
def test_unreadable_expectation_fails(tmp_path, text):
    with pytest.raises(CaseFailure, match="cannot read"):
        terms(text, tmp_path)


def test_deck_without_expectation_fails(tmp_path):
    deck = tmp_path / "case.spice"
    deck.write_text("case\n.tran 1u 30m\n")
    with pytest.raises(CaseFailure, match="no expect line"):
        expectations(deck)


def test_on_chip_levels_give_no_window(tmp_path):
    record = wave([], done=[(10.0e-3, 1)])
    assert "inside the levels" not in check(record, terms("wake=0", tmp_path), STOP, VDD / 2, bench_levels=False)
    with pytest.raises(CaseFailure, match="window expected"):
        check(record, terms("window=1", tmp_path), STOP, VDD / 2, bench_levels=False)
