# ----------------------------------------------------------------------------
# test_inhold.py -- held V(IN) and release figures with known answers
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from keiva import post
from keiva.measure import MeasureError

VDD     = 1.2
EDGE    = 0.2e-6      # s, EN rises
RELEASE = 1.0e-6      # s, RSTS falls
TAU     = 0.1e-6      # s
FINAL   = 10e-6       # A
HELD    = 0.72        # V
SETTLED = 0.74        # V
NAMES   = ["time", "iout", "v(ens)", "v(in)", "rsts", "v(rdy)"]


def write(path, names, columns):
    """A wrdata file whose time starts at power-up, as the bench writes it."""
    columns = list(columns)
    columns[0] = np.asarray(columns[0]) + post.BENCH_START
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in np.column_stack(columns):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def pulse(t, centre, width=20e-9):
    return np.exp(-((t - centre) / width) ** 2)


def inhold_record(path, kick=-30e-6, bump=0.0, rsts=None, vin_step=SETTLED - HELD):
    t = np.linspace(0, 12e-6, 12001)
    after = np.clip(t - RELEASE, 0, None)
    released = t >= RELEASE

    enable = np.where(t >= EDGE, VDD, 0.0)
    if rsts is None:
        rsts = np.where(t < RELEASE, VDD, 0.0)
    vin = np.where(t < EDGE, 0.0, HELD * np.minimum(1.0, (t - EDGE) / 0.3e-6))
    vin = np.where(released, HELD + vin_step * (1 - np.exp(-after / TAU)), vin)

    iout = np.where(released, FINAL + kick * np.exp(-after / TAU), 0.0)
    iout = iout + bump * pulse(t, 1.5e-6)
    write(path / "inhold.txt", NAMES, [t, iout, enable, vin, rsts, enable])


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_inhold_known_answer(tmp_path):
    inhold_record(tmp_path)
    figures, _ = post.inhold(tmp_path, VDD)
    assert figures["vin_hold_mv"] == pytest.approx(720.0, abs=0.05)
    assert figures["vin_step_mv"] == pytest.approx(20.0, abs=0.05)
    assert figures["release_dev_ua"] == pytest.approx(-30.0, abs=0.05)
    assert figures["release_us"] == pytest.approx(0.8, abs=0.002)

    # 30 uA decaying to 1 % of 50 uA, not 1 % of the final 10 uA
    expected = TAU * np.log(30e-6 / (0.01 * 50e-6))
    assert figures["release_settle_us"] == pytest.approx(expected * 1e6, abs=0.005)


def test_inhold_step_sign(tmp_path):
    inhold_record(tmp_path, vin_step=-0.015)
    figures, _ = post.inhold(tmp_path, VDD)
    assert figures["vin_step_mv"] == pytest.approx(-15.0, abs=0.05)
    assert figures["vin_hold_mv"] == pytest.approx(720.0, abs=0.05)


def test_inhold_release_is_the_fall_after_enable(tmp_path):
    t = np.linspace(0, 12e-6, 12001)
    # an early low pulse ahead of EN must not be taken for the release
    rsts = np.where((t > 0.05e-6) & (t < 0.1e-6), 0.0, VDD)
    rsts = np.where(t >= RELEASE, 0.0, rsts)
    inhold_record(tmp_path, rsts=rsts)
    figures, _ = post.inhold(tmp_path, VDD)
    assert figures["release_us"] == pytest.approx(0.8, abs=0.002)
    assert figures["vin_hold_mv"] == pytest.approx(720.0, abs=0.05)


# ----------------------------------------------------------------------------
# Worst deviation in either order
# ----------------------------------------------------------------------------

def at_bump(kick, bump):
    """Deviation in uA at the bump, where the kick has decayed for 5 TAU."""
    return 1e6 * (bump + kick * np.exp(-0.5e-6 / TAU))


def test_inhold_worst_later_and_larger(tmp_path):
    inhold_record(tmp_path, kick=-30e-6, bump=40e-6)
    figures, _ = post.inhold(tmp_path, VDD)
    assert figures["release_dev_ua"] == pytest.approx(at_bump(-30e-6, 40e-6), abs=0.01)


def test_inhold_worst_first_and_larger(tmp_path):
    inhold_record(tmp_path, kick=40e-6, bump=-30e-6)
    figures, _ = post.inhold(tmp_path, VDD)
    assert figures["release_dev_ua"] == pytest.approx(40.0, abs=0.01)


def test_inhold_worst_keeps_its_sign(tmp_path):
    inhold_record(tmp_path, kick=30e-6, bump=-40e-6)
    figures, _ = post.inhold(tmp_path, VDD)
    assert figures["release_dev_ua"] == pytest.approx(at_bump(30e-6, -40e-6), abs=0.01)


def test_inhold_settling_counts_a_late_bump(tmp_path):
    inhold_record(tmp_path, kick=-30e-6, bump=5e-6)
    figures, _ = post.inhold(tmp_path, VDD)
    # the bump leaves the 0.5 uA band at 1.5 us + 20 ns * sqrt(ln 10)
    expected = 1.5e-6 + 20e-9 * np.sqrt(np.log(10)) - RELEASE
    assert figures["release_settle_us"] == pytest.approx(expected * 1e6, abs=0.005)


# ----------------------------------------------------------------------------
# Bad records
# ----------------------------------------------------------------------------

def test_inhold_missing_record(tmp_path):
    with pytest.raises(MeasureError):
        post.inhold(tmp_path, VDD)


def test_inhold_garbled_record(tmp_path):
    (tmp_path / "inhold.txt").write_text(" ".join(NAMES) + "\n0 1 x 0 1 0\n")
    with pytest.raises(MeasureError):
        post.inhold(tmp_path, VDD)


def test_inhold_missing_vector(tmp_path):
    t = np.linspace(0, 12e-6, 1201)
    write(tmp_path / "inhold.txt", ["time", "iout", "v(ens)", "v(in)"],
          [t, np.zeros_like(t), np.full_like(t, VDD), np.zeros_like(t)])
    with pytest.raises(MeasureError):
        post.inhold(tmp_path, VDD)


def test_inhold_no_release(tmp_path):
    t = np.linspace(0, 12e-6, 12001)
    inhold_record(tmp_path, rsts=np.full_like(t, VDD))
    with pytest.raises(MeasureError):
        post.inhold(tmp_path, VDD)


def test_inhold_command_line(tmp_path, monkeypatch, capsys):
    inhold_record(tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    assert post.main(["inhold"]) == 0
    assert "vin_step_mv = 20" in capsys.readouterr().out

    monkeypatch.delenv("SIGNOFF_VDD")
    assert post.main(["inhold"]) == 1
