# ----------------------------------------------------------------------------
# test_step.py -- step response figures from traces of known shape
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from keiva import post
from keiva.measure import MeasureError
from test_post import write

EDGES = (4e-6, 16e-6, 28e-6)
LEVELS = (0.0, 50e-6, -50e-6, 0.0)


def response(t, kick, hold):
    """Input steps with each output step overshooting by kick[k] for hold[k] seconds."""
    iin = np.full_like(t, LEVELS[0])
    iout = np.full_like(t, LEVELS[0])
    for k, edge in enumerate(EDGES):
        after = t >= edge
        iin[after] = LEVELS[k + 1]
        iout[after] = LEVELS[k + 1]
        direction = np.sign(LEVELS[k + 1] - LEVELS[k])
        bump = after & (t < edge + hold[k])
        iout[bump] = LEVELS[k + 1] + direction * kick[k]
    return iin, iout


def step_record(tmp_path, kick, hold, end=40e-6):
    t = np.linspace(0, end, int(end / 5e-9) + 1)
    iin, iout = response(t, kick, hold)
    write(tmp_path / "step.txt", ["time", "iin", "iout"], [t, iin, iout])


def test_overshoot_and_settling_of_known_steps(tmp_path):
    step_record(tmp_path, kick=(10e-6, 20e-6, 2e-6), hold=(1e-6, 3e-6, 0.5e-6))
    figures, _ = post.step(tmp_path)
    assert figures["overshoot_plus_pct"] == pytest.approx(20.0, abs=0.01)
    assert figures["overshoot_minus_pct"] == pytest.approx(20.0, abs=0.01)
    assert figures["overshoot_zero_pct"] == pytest.approx(4.0, abs=0.01)
    assert figures["t_settle_plus_us"] == pytest.approx(1.0, abs=0.01)
    assert figures["t_settle_minus_us"] == pytest.approx(3.0, abs=0.01)
    assert figures["t_settle_us"] == pytest.approx(3.0, abs=0.01)


@pytest.mark.parametrize("kick, hold, worst_pct, worst_us", [
    ((30e-6, 5e-6, 1e-6), (0.4e-6, 2e-6, 0.2e-6), 60.0, 2.0),
    ((5e-6, 1e-6, 30e-6), (2e-6, 0.4e-6, 5e-6), 60.0, 5.0),
])
def test_worst_step_in_either_order(tmp_path, kick, hold, worst_pct, worst_us):
    step_record(tmp_path, kick, hold)
    figures, _ = post.step(tmp_path)
    assert figures["overshoot_pct"] == pytest.approx(worst_pct, abs=0.01)
    assert figures["t_settle_us"] == pytest.approx(worst_us, abs=0.01)


def test_undershoot_is_no_overshoot(tmp_path):
    t = np.linspace(0, 40e-6, 8001)
    iin, iout = response(t, (0, 0, 0), (1e-9, 1e-9, 1e-9))
    slow = (t >= 4e-6) & (t < 5e-6)
    iout[slow] = 25e-6
    write(tmp_path / "step.txt", ["time", "iin", "iout"], [t, iin, iout])
    figures, _ = post.step(tmp_path)
    assert figures["overshoot_plus_pct"] == pytest.approx(0.0, abs=1e-9)
    assert figures["t_settle_plus_us"] == pytest.approx(1.0, abs=0.01)


def test_output_that_never_steps_fails(tmp_path):
    t = np.linspace(0, 40e-6, 8001)
    iin, _ = response(t, (0, 0, 0), (1e-9, 1e-9, 1e-9))
    write(tmp_path / "step.txt", ["time", "iin", "iout"], [t, iin, np.zeros_like(t)])
    with pytest.raises(MeasureError):
        post.step(tmp_path)


def test_ringing_to_the_end_fails(tmp_path):
    t = np.linspace(0, 40e-6, 8001)
    iin, iout = response(t, (0, 0, 0), (1e-9, 1e-9, 1e-9))
    iout = iout + 2e-6 * np.sin(2 * np.pi * 1e6 * t) * (t > 28e-6)
    write(tmp_path / "step.txt", ["time", "iin", "iout"], [t, iin, iout])
    with pytest.raises(MeasureError):
        post.step(tmp_path)


def test_short_or_missing_record_fails(tmp_path):
    with pytest.raises(MeasureError):
        post.step(tmp_path)
    step_record(tmp_path, (1e-6, 1e-6, 1e-6), (1e-7, 1e-7, 1e-7), end=30e-6)
    with pytest.raises(MeasureError):
        post.step(tmp_path)
