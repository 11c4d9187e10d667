import pytest

from txmix.gmsweep import read_curve, summary
from txmix.sweep import CONTROLS, SweepError


def log_of(values, figure="gm_db"):
    return "\n".join(f"{figure}_{index} = {value}" for index, value in enumerate(values))


def test_straight_curve_has_no_deviation():
    values = [-80 + 100 * (control - 0.2) for control in CONTROLS]
    deviation, span, steps = summary(read_curve(log_of(values)))
    assert deviation == pytest.approx(0, abs=1e-9)
    assert span == pytest.approx(40)
    assert steps == pytest.approx([5] * 8)


def test_one_bent_point_gives_half_its_bend():
    values = [-80 + 100 * (control - 0.2) for control in CONTROLS]
    values[4] += 1.0
    assert summary(read_curve(log_of(values)))[0] == pytest.approx(0.5)


def test_slow_figure_is_not_read_as_the_fast_one():
    text = log_of([0] * 9, "gm_slow_db") + "\n" + log_of(range(9))
    assert read_curve(text) == list(range(9))


def test_missing_point_fails():
    with pytest.raises(SweepError, match="missing"):
        read_curve(log_of([1.0] * 8))


def test_garbled_value_fails():
    text = log_of([1.0] * 9).replace("gm_db_3 = 1.0", "gm_db_3 = nan(ind)")
    with pytest.raises(SweepError):
        read_curve(text)
