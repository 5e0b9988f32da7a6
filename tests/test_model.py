# ----------------------------------------------------------------------------
# test_model.py -- model equations and model bench records
# ----------------------------------------------------------------------------

import math

import numpy as np
import pytest

from keiva import model, modelbench
from keiva.measure import MeasureError, thd_db

U_T = model.thermal_voltage(27.0)


def bessel_i(order, x, terms=40):
    return sum((x / 2) ** (2 * m + order) / (math.factorial(m) * math.factorial(m + order))
               for m in range(terms))


def sine_drive(half, bias, amplitude, cycles=4, points=512):
    t = np.arange(cycles * points + 1) / points * 1e-5
    v = bias + amplitude * np.sin(2 * math.pi * 1e5 * t)
    return t, half.current(v)


def weak_pair(i_q=5e-6, n=1.3, c_gx=5e-12):
    """Class-AB pair in weak inversion, centred on V(GX) = 0, ideal copies."""
    v_0 = 2 * n * U_T * 8.0
    i_spec = i_q / math.exp(-2 * v_0 / (2 * n * U_T))
    n_half = model.Half(i_spec, v_0, n, +1, U_T)
    p_half = model.Half(i_spec, -v_0, n, -1, U_T)
    return model.Follower(n_half, p_half, c_gx=c_gx, r_gx=math.inf, v_zero=0.0,
                          c_in=0.0, r_in=0.0)


# ----------------------------------------------------------------------------
# Halves
# ----------------------------------------------------------------------------

def test_square_law_half_second_harmonic():
    half = model.Half(1e-6, 0.0, 1.0, +1, U_T)
    overdrive, amplitude = 0.5, 0.1
    t, current = sine_drive(half, overdrive, amplitude)
    expected = 20 * math.log10(amplitude / (4 * overdrive))
    assert thd_db(t, current, 1e5, 4) == pytest.approx(expected, abs=0.1)


def test_exponential_half_bessel_harmonics():
    n = 1.3
    half = model.Half(1e-6, 1.0, n, +1, U_T)
    amplitude = 0.5 * n * U_T
    t, current = sine_drive(half, 0.0, amplitude)
    beta = amplitude / (n * U_T)
    harmonics = math.sqrt(sum(bessel_i(k, beta) ** 2 for k in range(2, 10)))
    expected = 20 * math.log10(harmonics / bessel_i(1, beta))
    assert thd_db(t, current, 1e5, 4) == pytest.approx(expected, abs=0.05)


def test_p_half_falls_as_gx_rises():
    half = model.Half(1e-6, 0.0, 1.2, -1, U_T)
    assert half.current(0.1) < half.current(0.0) < half.current(-0.1)


def test_fit_half_recovers_its_curve():
    truth = model.Half(2e-6, 0.35, 1.25, +1, U_T)
    v = np.linspace(0.1, 0.7, 200)
    fitted, rms = model.fit_half(v, truth.current(v), +1, U_T)
    assert rms < 1e-3
    assert fitted.n == pytest.approx(1.25, rel=0.02)
    assert fitted.v_0 == pytest.approx(0.35, abs=5e-3)


@pytest.mark.parametrize("current", [[1e-6] * 5, [1e-6, -1e-6] * 6, [1e-6, math.nan] * 6])
def test_fit_half_refuses_bad_records(current):
    with pytest.raises(MeasureError):
        model.fit_half(np.linspace(0, 1, len(current)), current, +1, U_T)


def test_fit_copy_slope_and_offset():
    half = model.Half(1e-6, 0.0, 1.2, +1, U_T)
    inputs = np.linspace(1e-6, 50e-6, 20)
    model.fit_copy(half, inputs, 0.99 * inputs + 20e-9)
    assert half.a == pytest.approx(0.99)
    assert half.b == pytest.approx(20e-9)


# ----------------------------------------------------------------------------
# Follower
# ----------------------------------------------------------------------------

def test_centre_and_gm_of_a_weak_pair():
    follower = weak_pair(i_q=5e-6, n=1.3)
    assert follower.centre_current() == pytest.approx(5e-6, rel=1e-3)
    assert float(follower.gm(0.0)) == pytest.approx(2 * 5e-6 / (1.3 * U_T), rel=1e-3)


def test_ideal_copies_have_no_gain_error_or_offset():
    follower = weak_pair()
    assert follower.gain_error() == pytest.approx(0.0, abs=1e-6)
    assert follower.offset() == pytest.approx(0.0, abs=1e-12)


def test_unequal_copies_give_gain_error_of_their_mean():
    follower = weak_pair()
    follower.n_half.a, follower.p_half.a = 1.02, 0.98
    assert 100 * follower.gain_error() == pytest.approx(0.0, abs=0.3)
    follower.n_half.a, follower.p_half.a = 1.01, 1.01
    assert 100 * follower.gain_error() == pytest.approx(1.0, abs=1e-3)


def test_settling_of_a_single_pole_loop():
    follower = weak_pair(i_q=5e-6, n=1.3, c_gx=5e-12)
    tau = 5e-12 * 1.3 * U_T / (2 * 5e-6)
    assert float(follower.c_gx / follower.gm(0.0)) == pytest.approx(tau, rel=1e-3)
    unity = 1.0 / (2 * math.pi * tau)
    assert model.settle_after_release(0.0, [unity]) == pytest.approx(tau * math.log(100), rel=1e-9)

    # Small step from the centre through the integrator
    dt = tau / 50
    step = np.full((1, 2000), 0.1e-6)
    step[0, 0] = 0.0
    out = follower.respond(step, dt)[0]
    settled = np.flatnonzero(np.abs(out - 0.1e-6) > 0.01 * 0.1e-6)[-1] * dt
    assert settled == pytest.approx(tau * math.log(100), rel=0.05)


def test_lost_current_rises_with_frequency_and_gx_capacitance():
    slow = weak_pair(c_gx=5e-12).thd([50e-6], 1e5)[0]
    fast = weak_pair(c_gx=5e-12).thd([50e-6], 3e5)[0]
    large = weak_pair(c_gx=10e-12).thd([50e-6], 1e5)[0]
    assert fast > slow
    assert large == pytest.approx(slow + 6.0, abs=1.0)


def test_static_v_refuses_out_of_range_current():
    with pytest.raises(MeasureError):
        weak_pair().static_v(1e6)


# ----------------------------------------------------------------------------
# Loop records
# ----------------------------------------------------------------------------

def two_pole(freq, dc_gain, r_gx, c_gx, p2):
    s = 2j * math.pi * np.asarray(freq)
    return dc_gain / (1 + s * r_gx * c_gx) / (1 + s / (2 * math.pi * p2))


def test_gx_node_reads_r_and_c():
    freq = np.logspace(3, 9, 121)
    gm, r_gx, c_gx = 0.3e-3, 20e6, 5e-12
    r, c = model.gx_node(freq, two_pole(freq, gm * r_gx, r_gx, c_gx, 1e12), gm, 1e3, 1e5)
    assert r == pytest.approx(r_gx, rel=0.01)
    assert c == pytest.approx(c_gx, rel=0.01)


# ----------------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------------

def test_white_noise_total():
    freq = np.logspace(1, 7, 61)
    assert model.total_noise(freq, np.full(61, 1e-12), 1e3, 1e6) == pytest.approx(
        1e-12 * math.sqrt(1e6 - 1e3), rel=1e-3)


def test_input_noise_adds_lines_in_power():
    core = np.full(3, 3e-12)
    line = (np.full(3, 1e-3), np.full(3, 4e-9))      # 1 mA/V of 4 nV/rtHz
    total = model.input_noise(core, [line], np.ones(3))
    assert total == pytest.approx(np.full(3, 5e-12))
    assert model.input_noise(core, [line], np.full(3, 2.0)) == pytest.approx(
        np.full(3, math.sqrt(9 + 4) * 1e-12))


# ----------------------------------------------------------------------------
# Bench records
# ----------------------------------------------------------------------------

def test_read_nodes_tables(tmp_path):
    path = tmp_path / "nodes.txt"
    path.write_text("tran zero gx 0.6\nop zero gx 0.601\n")
    assert modelbench.read_nodes(path)[("op", "zero", "GX")] == 0.601


@pytest.mark.parametrize("text", ["tran zero gx\n", "tran zero gx x\n", "bias vbn 0.4 0.4\n", "",
                                  "op zero gx nan\n", "op zero gx \n"])
def test_read_nodes_refuses_garbled(tmp_path, text):
    path = tmp_path / "nodes.txt"
    path.write_text(text)
    with pytest.raises(MeasureError):
        modelbench.read_nodes(path)


def test_read_nodes_missing(tmp_path):
    with pytest.raises(MeasureError, match="missing"):
        modelbench.read_nodes(tmp_path / "none.txt")


def bias_levels(shift=0.0, skip=None):
    return {line: 0.4 + 0.01 * k + (shift if k == 3 else 0.0)
            for k, line in enumerate(modelbench.BIAS_LINES) if line != skip}


def test_bias_check_passes_within_its_tolerance_in_either_order():
    modelbench.check_bias(bias_levels(), bias_levels(shift=5e-3))
    modelbench.check_bias(bias_levels(shift=5e-3), bias_levels())


@pytest.mark.parametrize("stored, alone", [(bias_levels(), bias_levels(shift=20e-3)),
                                           (bias_levels(shift=20e-3), bias_levels()),
                                           (bias_levels(), bias_levels(skip="vb"))])
def test_bias_check_fails_off_level_or_missing(stored, alone):
    with pytest.raises(MeasureError):
        modelbench.check_bias(stored, alone)


def test_read_levels_refuses_garbled(tmp_path):
    path = tmp_path / "lines.txt"
    path.write_text("line vbn 0.40\nline vbp\n")
    with pytest.raises(MeasureError, match=":2:"):
        modelbench.read_levels(path, "line")


def test_rppd_share_of_a_line(tmp_path):
    path = tmp_path / "devices.txt"
    path.write_text("line vbn\nonoise_total = 2e-6\n"
                    "onoise_total_n.xbbias.xrs.nr1 = 5e-2\n"
                    "onoise_total_n.xbbias.xrs.nr1_body thermal noise = 0.8e-6\n"
                    "onoise_total_n.xbbias.xrs.nr1_end 1 resistance thermal noise = 0.6e-6\n"
                    "onoise_total_n.xbbias.xmpa.nsg13_lv_pmos = 1.7e-6\n")
    share = modelbench.rppd_share(modelbench.read_totals(path)["vbn"])
    assert share == pytest.approx(25.0)


def test_rppd_share_without_resistor_noise_fails():
    with pytest.raises(MeasureError, match="no noise"):
        modelbench.rppd_share({"onoise_total": 1e-6, "onoise_total_n.xbbias.xrs.nr1": 1e-6,
                               "onoise_total_n.xbbias.xmpa.nsg13_lv_pmos_idid": 1e-6})


def test_read_totals_refuses_garbled(tmp_path):
    path = tmp_path / "devices.txt"
    path.write_text("line vbn\nonoise_total = many\n")
    with pytest.raises(MeasureError):
        modelbench.read_totals(path)


def test_compose_resolves_includes(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("* title\n.include harness.inc\n.end\n")
    text = modelbench.compose(deck, "/h.spice", "/c.spice").splitlines()
    assert text[0] == "* title"
    assert text[1:3] == ['.include "/h.spice"', '.include "/c.spice"']
    assert text[3] == f'.include "{tmp_path / "harness.inc"}"'


def test_log_errors_finds_stops():
    log = "Note: fine\nError: no such vector\ndoAnalyses: TRAN:  Timestep too small; time = 1e-6\n"
    assert len(modelbench.log_errors(log)) == 2
    assert modelbench.log_errors("Note: Starting dynamic gmin stepping\n") == []


def bench_decks(tmp_path):
    broken = tmp_path / "broken_deck.sp"
    broken.write_text("* broken\nr1 a 0 1k\nx1 a b nosuchcell\n.control\nop\n.endc\n.end\n")
    good = tmp_path / "good_deck.sp"
    good.write_text("* good\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nprint v(a)\n.endc\n.end\n")
    header = tmp_path / "header.spice"
    header.write_text("* empty\n")
    return broken, good, header


@pytest.mark.parametrize("order", [("broken", "good"), ("good", "broken")])
def test_failing_deck_raises_after_all_end(tmp_path, monkeypatch, order):
    broken, good, header = bench_decks(tmp_path)
    monkeypatch.setattr(modelbench, "DECKS", {name: {"broken": broken, "good": good}[name] for name in order})
    with pytest.raises(modelbench.SimulationError, match="broken"):
        modelbench.run_all(tmp_path, header, header)
    assert "v(a) = 1" in (tmp_path / "good.log").read_text()


def test_good_decks_run_side_by_side(tmp_path, monkeypatch):
    _, good, header = bench_decks(tmp_path)
    monkeypatch.setattr(modelbench, "DECKS", {"one": good, "two": good})
    modelbench.run_all(tmp_path, header, header)
    for name in ("one", "two"):
        assert "v(a) = 1" in (tmp_path / f"{name}.log").read_text()


def test_figures_need_their_records(tmp_path):
    with pytest.raises(MeasureError, match="model_tran.txt"):
        modelbench.figures(tmp_path, 27.0, 1.2)


def test_half_slope_is_the_derivative():
    for sign in (+1, -1):
        half = model.Half(2e-6, 0.3, 1.3, sign, U_T)
        v = np.linspace(0.0, 0.6, 13)
        numeric = (half.current(v + 1e-6) - half.current(v - 1e-6)) / 2e-6
        assert half.slope(v) == pytest.approx(numeric, rel=1e-4)


def test_loop_offset_moves_the_output_offset_by_its_copy():
    follower = weak_pair()
    follower.i_loop = 0.2e-6
    assert follower.offset() == pytest.approx(0.2e-6, rel=1e-3)
    assert follower.gain_error() == pytest.approx(0.0, abs=1e-6)


def test_unity_frequency_of_an_integrator():
    freq = np.logspace(3, 9, 121)
    loop = 1e7 / (2j * math.pi * freq)
    assert model.unity_frequency(freq, loop) == pytest.approx(1e7 / (2 * math.pi), rel=1e-3)


def test_settling_after_release_takes_the_slowest_loop_in_either_order():
    expected = 1e-6 + math.log(100) / (2 * math.pi * 2e6)
    assert model.settle_after_release(1e-6, [2e6, 8e6]) == pytest.approx(expected)
    assert model.settle_after_release(1e-6, [8e6, 2e6]) == pytest.approx(expected)


def test_pinned_copy_within_its_limit():
    table = {("tran", "zero", "GX"): 0.600, ("op", "zero", "GX"): 0.602,
             ("tran", "zero", "IN"): 0.740, ("op", "zero", "IN"): 0.740}
    assert modelbench.check_pins(table) == pytest.approx(2e-3)


@pytest.mark.parametrize("op_value", [0.6061, 0.5939])
def test_pinned_copy_off_the_transient_fails(op_value):
    table = {("tran", "zero", "GX"): 0.600, ("op", "zero", "GX"): op_value}
    with pytest.raises(MeasureError, match="off the transient"):
        modelbench.check_pins(table)


def test_pinned_copy_without_its_operating_point_fails():
    with pytest.raises(MeasureError):
        modelbench.check_pins({("tran", "zero", "GX"): 0.600})


def test_loss_table_of_a_resistance_matches_r_gx():
    linear = weak_pair()
    linear.r_gx = 10e6
    v = np.linspace(-0.2, 0.2, 400)
    tabled = weak_pair()
    tabled.loss = model.loss_table(v, v / 10e6)
    for level in (-50e-6, 0.0, 30e-6):
        assert tabled.static_v(level)[0] == pytest.approx(linear.static_v(level)[0], abs=1e-6)
    assert abs(tabled.loop_gain(0.0, 1e5)[0]) == pytest.approx(abs(linear.loop_gain(0.0, 1e5)[0]), rel=1e-3)


def test_loss_extends_along_its_end_slopes_at_both_ends():
    follower = weak_pair()
    follower.loss = (np.array([0.0, 0.1, 0.2]), np.array([0.0, 1e-7, 4e-7]))
    assert follower.lost(0.3) == pytest.approx(7e-7)
    assert follower.lost(-0.1) == pytest.approx(-1e-7)
    assert follower.lost(0.15) == pytest.approx(2.5e-7)


def test_loss_at_one_end_gives_gain_error_and_second_harmonic():
    clean = weak_pair()
    sagging = weak_pair()
    v = np.linspace(-0.3, 0.3, 600)
    sagging.loss = model.loss_table(v, np.where(v < -0.05, (v + 0.05) * 20e-6, 0.0))
    # The loss at the -50 uA end comes off that end of the output alone
    lost = float(-sagging.lost(sagging.static_v(-50e-6))[0])
    assert lost > 0.3e-6
    assert sagging.gain_error() == pytest.approx(-lost / 100e-6, rel=0.1)
    assert sagging.thd([50e-6], 1e5)[0] > clean.thd([50e-6], 1e5)[0] + 3


def test_loss_table_needs_a_ramp():
    with pytest.raises(MeasureError):
        model.loss_table(np.full(10, 0.3), np.zeros(10))
