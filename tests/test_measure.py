# ----------------------------------------------------------------------------
# test_measure.py -- known-answer tests of keiva.measure
# ----------------------------------------------------------------------------

import math
from pathlib import Path

import numpy as np
import pytest

from keiva.measure import (MeasureError, crossing_time, phase_margin_deg,
                           read_wrdata, settle_time, thd_db, window_mean,
                           worst_abs)

CASES = Path(__file__).parent / "cases" / "measure"

TAU    = 1e-9        # rc_lowpass.sp, 1 kOhm and 1 pF
RAMP   = 1e-9        # rc_lowpass.sp, input ramp time
F_RC   = 1 / (2 * math.pi * TAU)
F0     = 100e3       # THD test tone


def jittered_grid(stop, step, seed):
    rng = np.random.default_rng(seed)
    steps = step * rng.uniform(0.5, 1.5, int(1.2 * stop / step))
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time < stop]
    return np.append(time, stop)


def ramp_response(time):
    ramp = np.maximum(time, 0)
    return (ramp - TAU * (1 - np.exp(-ramp / TAU))) / RAMP


# ============================================================================
# read_wrdata
# ============================================================================

def test_read_transient_case():
    data = read_wrdata(CASES / "rc_tran.txt")
    assert list(data) == ["time", "v(in)", "v(out)"]

    time = data["time"]
    assert len(time) == 62
    assert time[0] == 0 and time[-1] == pytest.approx(3e-9, rel=1e-9)
    assert np.allclose(data["v(in)"], np.minimum(time / RAMP, 1), atol=1e-8)

    expected = ramp_response(time) - ramp_response(time - RAMP)
    assert np.max(np.abs(data["v(out)"] - expected)) < 5e-4


def test_read_vector_names_fold_case():
    data = read_wrdata(CASES / "rc_tran.txt")
    assert data["V(OUT)"] is data["v(out)"]


def test_read_repeated_scale_matches_single_scale():
    single = read_wrdata(CASES / "rc_tran.txt")
    repeated = read_wrdata(CASES / "rc_tran_multi.txt")
    assert list(repeated) == list(single)
    for name in single:
        assert np.array_equal(repeated[name], single[name])


def test_read_ac_case_split_and_complex():
    data = read_wrdata(CASES / "rc_ac.txt")
    assert list(data) == ["frequency", "re_out", "im_out", "v(out)"]

    frequency = data["frequency"]
    expected = 1 / (1 + 1j * frequency / F_RC)
    assert np.max(np.abs(data["re_out"] + 1j * data["im_out"] - expected)) < 1e-6
    assert np.iscomplexobj(data["v(out)"])
    assert np.array_equal(data["v(out)"], data["re_out"] + 1j * data["im_out"])


def test_read_missing_file(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        read_wrdata(tmp_path / "absent.txt")


@pytest.mark.parametrize("text, message", [
    ("",                                           "empty file"),
    ("\n   \n",                                    "empty file"),
    (" time v(a)\n",                               "no data"),
    (" 0.0 1.0\n 1.0 2.0\n",                       "wr_vecnames"),
    (" time v(a)\n 0.0 1.0\n 1.0 1.x5\n",          "cannot parse"),
    (" time v(a)\n 0.0 1.0\n 1.0 nan\n",           "NaN"),
    (" time v(a)\n 0.0 1.0\n 1.0 -inf\n",          "infinite"),
    (" time v(a)\n 0.0 1.0\n 1.0 2.0 3.0\n",       "columns"),
    (" time v(a)\n 0.0 1.0\n 1.0\n",               "columns"),
    (" time v(a) v(a)\n 0.0 1.0 2.0\n",            "appears twice"),
    (" time v(a) time v(b)\n 0 1 0 2\n 1 1 2 2\n", "differs"),
])
def test_read_bad_file(tmp_path, text, message):
    path = tmp_path / "bad.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        read_wrdata(path)


def test_read_garbled_line_names_its_number(tmp_path):
    path = tmp_path / "bad.txt"
    path.write_text(" time v(a)\n 0.0 1.0\n 1.0 2.0\n 2.0 #!\n")
    with pytest.raises(MeasureError, match=r"bad\.txt:4:"):
        read_wrdata(path)


def test_read_unknown_vector():
    data = read_wrdata(CASES / "rc_tran.txt")
    with pytest.raises(MeasureError, match="unknown vector 'v\\(gn\\)'"):
        data["v(gn)"]


# ============================================================================
# window_mean
# ============================================================================

def test_window_mean_of_line():
    time = jittered_grid(10.0, 0.05, seed=1)
    assert window_mean(time, 3 + 2 * time, 2.5, 7.3) == pytest.approx(12.8, rel=1e-12)


def test_window_mean_weights_by_time():
    # A plain mean of the 413 samples would give 0.03
    time = np.concatenate((np.linspace(0, 4, 401), np.linspace(4.5, 10, 12)))
    level = (time > 4.2).astype(float)
    assert window_mean(time, level, 0, 10) == pytest.approx(0.575, rel=1e-12)


def test_window_mean_of_sine_over_whole_periods():
    time = jittered_grid(5e-5, 1e-8, seed=2)
    wave = 0.7 + 2 * np.sin(2 * math.pi * F0 * time)
    assert window_mean(time, wave, 1e-5, 4e-5) == pytest.approx(0.7, abs=1e-5)


@pytest.mark.parametrize("t_start, t_end, message", [
    (-1.0,  5.0, "outside"),
    ( 5.0, 11.0, "outside"),
    ( 5.0,  5.0, "not after"),
    ( 6.0,  5.0, "not after"),
    ( 5.0,  5.15, "at least 3"),
])
def test_window_mean_rejects_window(t_start, t_end, message):
    time = np.linspace(0, 10, 101)
    with pytest.raises(MeasureError, match=message):
        window_mean(time, time, t_start, t_end)


def test_window_mean_rejects_nan():
    time = np.linspace(0, 10, 101)
    level = np.ones_like(time)
    level[50] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        window_mean(time, level, 1, 9)


# ============================================================================
# thd_db
# ============================================================================

def tone(time, second, third, start_distortion=0.0):
    phase = 2 * math.pi * F0 * time
    wave = (7 + 50 * np.sin(phase) + second * np.sin(2 * phase + 0.3)
            + third * np.sin(3 * phase + 1.1))
    early = time < 6 / F0
    return wave + start_distortion * early * np.sin(2 * phase)


def thd_expected(second, third):
    return 20 * math.log10(math.hypot(second, third) / 50)


def test_thd_on_jittered_grid():
    time = jittered_grid(12.3 / F0, 1 / (800 * F0), seed=3)
    thd = thd_db(time, tone(time, 0.5, 0.3), F0, 5)
    assert abs(thd - thd_expected(0.5, 0.3)) < 0.05


def test_thd_halved_harmonics_drop_6_db():
    time = jittered_grid(12.3 / F0, 1 / (800 * F0), seed=4)
    full = thd_db(time, tone(time, 0.5, 0.3), F0, 5)
    half = thd_db(time, tone(time, 0.25, 0.15), F0, 5)
    assert abs(half - full + 20 * math.log10(2)) < 0.05
    assert abs(half - thd_expected(0.25, 0.15)) < 0.05


def test_thd_uses_last_cycles():
    # Heavy distortion over the first 6 periods, none of which lies in the last 5
    time = jittered_grid(12.3 / F0, 1 / (800 * F0), seed=5)
    thd = thd_db(time, tone(time, 0.5, 0.3, start_distortion=10), F0, 5)
    assert abs(thd - thd_expected(0.5, 0.3)) < 0.05


def test_thd_harmonics_limit():
    # The 3rd harmonic is dropped when only the 2nd is asked for
    time = jittered_grid(12.3 / F0, 1 / (800 * F0), seed=6)
    thd = thd_db(time, tone(time, 0.5, 0.3), F0, 5, harmonics=2)
    assert abs(thd - thd_expected(0.5, 0.0)) < 0.05


def test_thd_record_too_short():
    time = jittered_grid(12.3 / F0, 1 / (800 * F0), seed=7)
    with pytest.raises(MeasureError, match="shorter than 13 cycles"):
        thd_db(time, tone(time, 0.5, 0.3), F0, 13)


@pytest.mark.parametrize("level", [0.0, 3.0])
def test_thd_without_fundamental(level):
    time = np.linspace(0, 10 / F0, 5001)
    with pytest.raises(MeasureError, match="no fundamental"):
        thd_db(time, np.full_like(time, level), F0, 5)


@pytest.mark.parametrize("cycles", [0, 2.5, True])
def test_thd_rejects_cycles(cycles):
    time = np.linspace(0, 10 / F0, 5001)
    with pytest.raises(MeasureError, match="cycles"):
        thd_db(time, np.sin(2 * math.pi * F0 * time), F0, cycles)


# ============================================================================
# settle_time
# ============================================================================

def exponential(start, final, t0, tau, stop):
    time = jittered_grid(stop, tau / 200, seed=8)
    wave = final + (start - final) * np.exp(-np.maximum(time - t0, 0) / tau)
    return time, wave


@pytest.mark.parametrize("start", [0.0, 2.0])
def test_settle_time_of_exponential(start):
    tau = 1e-6
    time, wave = exponential(start, 1.0, 2e-6, tau, 25e-6)
    result = settle_time(time, wave, 2e-6, 1.0, 0.01)
    assert result == pytest.approx(tau * math.log(100), rel=1e-4)


def test_settle_time_takes_last_exit():
    # Inside the band at 1 s, out again at 2.5 s, back in for good at 2.8 s
    time = np.array([0.0, 1.0, 2.0, 2.5, 3.0, 100.0])
    wave = np.array([0.0, 1.0, 1.0, 1.05, 1.0, 1.0])
    assert settle_time(time, wave, 0.0, 1.0, 0.02) == pytest.approx(2.8, rel=1e-12)
    assert settle_time(time, wave, 0.5, 1.0, 0.02) == pytest.approx(2.3, rel=1e-12)


def test_settle_time_already_settled():
    time = np.linspace(0, 10, 11)
    assert settle_time(time, np.ones_like(time), 2.0, 1.0, 0.01) == 0.0


def test_settle_time_never_settles():
    time, wave = exponential(0.0, 1.0, 2e-6, 1e-6, 25e-6)
    with pytest.raises(MeasureError, match="outside"):
        settle_time(time, wave, 2e-6, 1.1, 0.01)


def test_settle_time_too_close_to_end():
    # Settles 4.61 tau after t0 in a record 4.7 tau long
    time, wave = exponential(0.0, 1.0, 0.0, 1e-6, 4.7e-6)
    with pytest.raises(MeasureError, match="too late"):
        settle_time(time, wave, 0.0, 1.0, 0.01)


def test_settle_time_rejects_t0_and_tol():
    time, wave = exponential(0.0, 1.0, 2e-6, 1e-6, 25e-6)
    with pytest.raises(MeasureError, match="outside the record"):
        settle_time(time, wave, 30e-6, 1.0, 0.01)
    with pytest.raises(MeasureError, match="positive"):
        settle_time(time, wave, 2e-6, 1.0, 0.0)


# ============================================================================
# crossing_time
# ============================================================================

def test_crossing_time_rising_and_falling():
    # sin rises through 0.5 at 1/12 us and falls through it at 5/12 us
    time = jittered_grid(3e-6, 1e-9, seed=9)
    wave = np.sin(2 * math.pi * 1e6 * time)
    t0 = 0.1e-6
    rising = crossing_time(time, wave, t0, 0.5, rising=True)
    falling = crossing_time(time, wave, t0, 0.5, rising=False)
    assert rising == pytest.approx((1 / 12 + 1) * 1e-6 - t0, abs=1e-11)
    assert falling == pytest.approx(5 / 12 * 1e-6 - t0, abs=1e-11)


def test_crossing_time_inside_first_step():
    time = np.linspace(0, 1, 11)
    assert crossing_time(time, time, 0.45, 0.47) == pytest.approx(0.02, rel=1e-12)


def test_crossing_time_none():
    time = np.linspace(0, 1, 11)
    with pytest.raises(MeasureError, match="no falling crossing"):
        crossing_time(time, time, 0.0, 0.5, rising=False)
    with pytest.raises(MeasureError, match="no rising crossing"):
        crossing_time(time, time, 0.0, 1.5)
    with pytest.raises(MeasureError, match="no rising crossing"):
        crossing_time(time, time, 0.6, 0.5)


def test_crossing_time_rejects_direction_and_t0():
    time = np.linspace(0, 1, 11)
    with pytest.raises(MeasureError, match="True or False"):
        crossing_time(time, time, 0.0, 0.5, rising="falling")
    with pytest.raises(MeasureError, match="outside the record"):
        crossing_time(time, time, -0.5, 0.5)


# ============================================================================
# phase_margin_deg
# ============================================================================

FREQUENCY = np.logspace(0, 10, 201)


def poles(gain, *corners):
    loop = np.full(FREQUENCY.shape, gain, dtype=complex)
    for corner in corners:
        loop /= 1 + 1j * FREQUENCY / corner
    return loop


def analytic_margin(gain, *corners):
    # Bisection on log |T| in log frequency
    low, high = math.log(corners[0]), math.log(1e12)
    for _ in range(200):
        middle = (low + high) / 2
        frequency = math.exp(middle)
        size = gain / math.prod(math.hypot(1, frequency / c) for c in corners)
        low, high = (middle, high) if size > 1 else (low, middle)
    frequency = math.exp(low)
    return 180 - sum(math.degrees(math.atan(frequency / c)) for c in corners)


@pytest.mark.parametrize("corners, margin", [
    ((1e3,),            90.06),
    ((1e3, 1e6),        None),
    ((1e3, 1e5, 1e7),   None),
    ((1e3, 1e3, 1e3),   -72.8),
])
def test_phase_margin(corners, margin):
    loop = poles(1000, *corners)
    expected = analytic_margin(1000, *corners)
    if margin is not None:
        assert expected == pytest.approx(margin, abs=0.05)
    result = phase_margin_deg(FREQUENCY, loop.real, loop.imag)
    assert abs(result - expected) < 0.2


def test_phase_margin_rejects_reversed_sign():
    loop = -poles(1000, 1e3, 1e6)
    with pytest.raises(MeasureError, match="sign reversed"):
        phase_margin_deg(FREQUENCY, loop.real, loop.imag)


def test_phase_margin_with_a_pole_below_the_sweep():
    # GX pole at 0.3 Hz: the record starts near -73 deg, as it does below 1 kHz
    loop = poles(1e6, 0.3, 1e6)
    expected = analytic_margin(1e6, 0.3, 1e6)
    assert abs(phase_margin_deg(FREQUENCY, loop.real, loop.imag) - expected) < 0.2


def test_phase_margin_rejects_reversed_sign_with_a_pole_below_the_sweep():
    loop = -poles(1e6, 0.3, 1e6)
    with pytest.raises(MeasureError, match="sign reversed"):
        phase_margin_deg(FREQUENCY, loop.real, loop.imag)


def test_phase_margin_rejects_low_start():
    loop = poles(0.5, 1e3)
    with pytest.raises(MeasureError, match="start above 1"):
        phase_margin_deg(FREQUENCY, loop.real, loop.imag)


def test_phase_margin_without_crossing():
    loop = poles(1000, 1e3)
    short = FREQUENCY <= 1e4
    with pytest.raises(MeasureError, match="stays above 1"):
        phase_margin_deg(FREQUENCY[short], loop.real[short], loop.imag[short])


def test_phase_margin_rejects_bad_frequency():
    loop = poles(1000, 1e3)
    with pytest.raises(MeasureError, match="increas"):
        phase_margin_deg(FREQUENCY[::-1], loop.real, loop.imag)
    with pytest.raises(MeasureError, match="equal"):
        phase_margin_deg(FREQUENCY, loop.real[:-1], loop.imag)


# ============================================================================
# worst_abs
# ============================================================================

@pytest.mark.parametrize("values, expected", [
    ({"tt": 1.0, "ss_cold": 5.0},                 ("ss_cold", 5.0)),
    ({"ss_cold": 5.0, "tt": 1.0},                 ("ss_cold", 5.0)),
    ({"tt": 4.0, "ff_hot": -4.5},                 ("ff_hot", -4.5)),
    ({"ff_hot": -4.5, "tt": 4.0},                 ("ff_hot", -4.5)),
    ({"tt": -0.2, "ss_cold": 3.0, "ff_hot": -1}, ("ss_cold", 3.0)),
])
def test_worst_abs(values, expected):
    assert worst_abs(values) == expected


@pytest.mark.parametrize("values, message", [
    ({},                           "non-empty"),
    ({"tt": 1.0, "ss_cold": math.nan}, "nan"),
    ({"tt": 1.0, "ss_cold": "bad"},    "not a number"),
])
def test_worst_abs_rejects(values, message):
    with pytest.raises(MeasureError, match=message):
        worst_abs(values)
