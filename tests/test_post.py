# ----------------------------------------------------------------------------
# test_post.py -- bench figures from waveforms with known answers
# ----------------------------------------------------------------------------

import numpy as np
import pytest

from keiva import post
from keiva.measure import MeasureError


def write(path, names, columns):
    """A wrdata file whose time column starts at power-up, as the benches write it."""
    columns = list(columns)
    if names[0] == "time":
        columns[0] = np.asarray(columns[0]) + post.BENCH_START
    rows = np.column_stack(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in rows:
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def steps(t, edges, levels):
    """Piecewise-constant trace: levels[k] after edges[k], as a PWL source holds it."""
    index = np.clip(np.searchsorted(edges, t, side="left") - 1, 0, None)
    return np.array(levels)[index]


# ----------------------------------------------------------------------------
# function
# ----------------------------------------------------------------------------

def function_record(tmp_path, copy_errors, inject=(50e-6, -50e-6)):
    t = np.linspace(0, 37e-6, 7401)
    edges = [0, 5e-6, 9e-6, 13e-6, 17e-6, 21e-6, 25e-6]
    applied = [-50e-6, 0, 10e-6, -10e-6, 50e-6, -50e-6, 0]
    iin = steps(t, edges, applied)
    iout = iin + steps(t, edges, list(copy_errors) + [0])
    iout = iout + steps(t, [0, 25e-6, 29e-6, 33e-6], [0, inject[0], inject[1], 0])
    write(tmp_path / "function.txt", ["time", "iin", "iout"], [t, iin, iout])


def test_function_worst_copy_error(tmp_path):
    function_record(tmp_path, [0, 0.2e-6, 0, -0.6e-6, 0.3e-6, 0])
    figures, note = post.function(tmp_path)
    assert figures["copy_err_pct"] == pytest.approx(1.2, abs=1e-3)
    assert "-10 uA" in note


def test_function_worst_in_either_order(tmp_path):
    function_record(tmp_path, [0.9e-6, 0, 0, 0, 0, -0.4e-6])
    first, _ = post.function(tmp_path)
    function_record(tmp_path, [0.4e-6, 0, 0, 0, 0, -0.9e-6])
    second, _ = post.function(tmp_path)
    assert first["copy_err_pct"] == pytest.approx(1.8, abs=1e-3)
    assert second["copy_err_pct"] == pytest.approx(1.8, abs=1e-3)


def test_function_injector_sign(tmp_path):
    function_record(tmp_path, [0] * 6, inject=(48e-6, -51e-6))
    figures, _ = post.function(tmp_path)
    assert figures["inject_plus_ua"] == pytest.approx(48.0, abs=1e-3)
    assert figures["inject_minus_ua"] == pytest.approx(-51.0, abs=1e-3)

    function_record(tmp_path, [0] * 6, inject=(-50e-6, 50e-6))
    swapped, _ = post.function(tmp_path)
    assert swapped["inject_plus_ua"] < 0 < swapped["inject_minus_ua"]


def test_function_missing_record(tmp_path):
    with pytest.raises(MeasureError):
        post.function(tmp_path)


def test_function_garbled_record(tmp_path):
    (tmp_path / "function.txt").write_text("time iin iout\n0 1 x\n")
    with pytest.raises(MeasureError):
        post.function(tmp_path)


# ----------------------------------------------------------------------------
# thd, input, gain
# ----------------------------------------------------------------------------

def test_thd_of_known_harmonic(tmp_path):
    t = np.linspace(4e-6, 74e-6, 40001)
    phase = 2 * np.pi * 100e3 * t
    iout = 50e-6 * np.sin(phase) + 0.5e-6 * np.sin(2 * phase)
    write(tmp_path / "thd.txt", ["time", "iin", "iout"], [t, np.zeros_like(t), iout])
    figures, _ = post.thd(tmp_path)
    assert figures["thd_db"] == pytest.approx(-40.0, abs=0.05)


def test_input_excursion_peak_to_peak(tmp_path):
    t = np.linspace(0, 26e-6, 5201)
    edges = [0] + [4e-6 + 2e-6 * k for k in range(1, 11)]
    levels = [0.70 + 0.001 * k for k in range(11)]
    levels[3] = 0.69
    vin = steps(t, edges, levels)
    write(tmp_path / "input.txt", ["time", "iin", "v(in)"], [t, np.zeros_like(t), vin])
    figures, _ = post.input_excursion(tmp_path)
    assert figures["vin_excursion_mv"] == pytest.approx(20.0, abs=1e-6)


def gain_record(tmp_path, slope, offset=1e-6):
    t = np.linspace(0, 12e-6, 2401)
    iin = steps(t, [0, 4e-6, 7e-6], [0, 50e-6, -50e-6])
    write(tmp_path / "gain.txt", ["time", "iin", "iout"], [t, iin, slope * iin + offset])


def test_gain_error_sign(tmp_path):
    gain_record(tmp_path, 1.015)
    high, _ = post.gain(tmp_path)
    gain_record(tmp_path, 0.985)
    low, _ = post.gain(tmp_path)
    assert high["gain_err_pct"] == pytest.approx(1.5, abs=1e-6)
    assert low["gain_err_pct"] == pytest.approx(-1.5, abs=1e-6)


@pytest.mark.parametrize("offset", [0.4e-6, -0.8e-6])
def test_offset_at_zero_input_keeps_its_sign(tmp_path, offset):
    gain_record(tmp_path, 1.0, offset)
    figures, _ = post.gain(tmp_path)
    assert figures["offset_ua"] == pytest.approx(1e6 * offset, abs=1e-6)


def test_offset_refuses_input_in_zero_window(tmp_path):
    t = np.linspace(0, 12e-6, 2401)
    iin = steps(t, [0, 4e-6, 7e-6], [5e-6, 50e-6, -50e-6])
    write(tmp_path / "gain.txt", ["time", "iin", "iout"], [t, iin, iin])
    with pytest.raises(MeasureError):
        post.gain(tmp_path)


def test_offset_refuses_short_record(tmp_path):
    t = np.linspace(3.5e-6, 12e-6, 1701)
    iin = steps(t, [3.5e-6, 4e-6, 7e-6], [0, 50e-6, -50e-6])
    write(tmp_path / "gain.txt", ["time", "iin", "iout"], [t, iin, iin])
    with pytest.raises(MeasureError):
        post.gain(tmp_path)


def test_gain_refuses_missing_step(tmp_path):
    t = np.linspace(0, 10e-6, 2001)
    write(tmp_path / "gain.txt", ["time", "iin", "iout"], [t, np.zeros_like(t), np.zeros_like(t)])
    with pytest.raises(MeasureError):
        post.gain(tmp_path)


# ----------------------------------------------------------------------------
# compliance
# ----------------------------------------------------------------------------

def test_compliance_span_of_known_edges():
    vout = np.linspace(0, 1.08, 1081)
    iout = np.full_like(vout, 10e-6)
    iout[vout < 0.25] = 9.8e-6
    iout[vout > 0.85] = 10.2e-6
    span, reference = post.compliance_span(vout, iout, 0.54)
    assert reference == pytest.approx(10e-6)
    assert span == pytest.approx(0.85 - 0.25, abs=2e-3)


def test_compliance_span_negative_current():
    vout = np.linspace(0, 1.2, 1201)
    iout = np.where(vout > 0.9, -9e-6, -10e-6)
    span, _ = post.compliance_span(vout, iout, 0.6)
    assert span == pytest.approx(0.9, abs=2e-3)


def test_compliance_refuses_falling_sweep():
    vout = np.linspace(1.2, 0, 100)
    with pytest.raises(MeasureError):
        post.compliance_span(vout, np.ones_like(vout), 0.6)


@pytest.mark.parametrize("plus_low, minus_high", [(0.3, 0.9), (0.1, 0.7)])
def test_compliance_worst_of_both_sweeps(tmp_path, plus_low, minus_high):
    vdd = 1.08
    t = np.linspace(0, 62e-6, 62001)
    ramp1 = (6e-6, 6e-6 + vdd / 50e3)
    ramp2 = (9e-6 + vdd / 50e3, 9e-6 + vdd / 25e3)
    vout = np.full_like(t, vdd / 2)
    for start, end in (ramp1, ramp2):
        inside = (t >= start) & (t <= end)
        vout[inside] = vdd * (t[inside] - start) / (end - start)
    iout = np.where(t < ramp2[0] - 1e-6, 10e-6, -10e-6)
    iout = np.where((t > ramp1[0]) & (t < ramp1[1]) & (vout < plus_low), 9e-6, iout)
    iout = np.where((t > ramp2[0]) & (vout > minus_high), -9e-6, iout)
    write(tmp_path / "compliance.txt", ["time", "iout", "v(out)"], [t, iout, vout])
    figures, _ = post.compliance(tmp_path, vdd)
    assert figures["span_plus_v"] == pytest.approx(vdd - plus_low, abs=3e-3)
    assert figures["span_minus_v"] == pytest.approx(minus_high, abs=3e-3)
    assert figures["span_v"] == pytest.approx(min(vdd - plus_low, minus_high), abs=3e-3)


# ----------------------------------------------------------------------------
# wakeup, supply
# ----------------------------------------------------------------------------

def test_wakeup_settling_from_enable_edge(tmp_path):
    vdd = 1.2
    t = np.linspace(0, 12e-6, 12001)
    enable = np.where(t > 0.2e-6, vdd, 0.0)
    tau = 0.5e-6
    iout = np.where(t > 1.0e-6, 10e-6 * (1 - np.exp(-(t - 1.0e-6) / tau)), 0.0)
    write(tmp_path / "wakeup.txt", ["time", "iout", "v(ens)", "v(rdy)"],
          [t, iout, enable, enable])
    figures, _ = post.wakeup(tmp_path, vdd)
    expected = 1.0e-6 + tau * np.log(100) - 0.2e-6
    assert figures["t_settle_us"] == pytest.approx(expected * 1e6, abs=0.01)


def test_supply_windows(tmp_path):
    t = np.linspace(0, 20e-6, 4001)
    isupply = np.where(t < 6e-6, 120e-6, 40e-9)
    write(tmp_path / "supply.txt", ["time", "isupply", "imp1", "imn1"],
          [t, isupply, np.full_like(t, 5e-6), np.full_like(t, 4e-6)])
    figures, _ = post.supply(tmp_path)
    assert figures["iq_ua"] == pytest.approx(120.0)
    assert figures["ipd_na"] == pytest.approx(40.0)
    assert figures["centre_ua"] == pytest.approx(5.0)
    assert figures["centre_n_ua"] == pytest.approx(4.0)


def startup_record(tmp_path, enable_tau, ramp_tau, vdd=1.2):
    t = np.linspace(0, 25e-6, 25001)
    enable = np.where(t > 0.2e-6, vdd, 0.0)
    ibias = np.where(t > 0.3e-6, 5e-6 * (1 - np.exp(-(t - 0.3e-6) / enable_tau)), 0.0)
    ibiasr = np.where(t > 8e-6, 5e-6 * (1 - np.exp(-(t - 8e-6) / ramp_tau)), 0.0)
    iinr = np.where(t > 20e-6, 10e-6, 0.0)
    ioutr = iinr + 0.4e-6
    write(tmp_path / "startup.txt", ["time", "ibias", "ibiasr", "imp1r", "iinr", "ioutr", "v(ens)"],
          [t, ibias, ibiasr, np.full_like(t, 6e-6), iinr, ioutr, enable])


def test_startup_takes_the_slower_start(tmp_path):
    startup_record(tmp_path, 0.2e-6, 1e-6)
    figures, _ = post.startup(tmp_path, 1.2)
    enable = 0.1e-6 + 0.2e-6 * np.log(20)
    ramp = 8e-6 + 1e-6 * np.log(20) - 10e-6
    assert figures["t_bias_enable_us"] == pytest.approx(enable * 1e6, abs=0.01)
    assert figures["t_bias_ramp_us"] == pytest.approx(ramp * 1e6, abs=0.01)
    assert figures["t_bias_us"] == pytest.approx(max(enable, ramp) * 1e6, abs=0.01)
    assert figures["copy_err_ramp_pct"] == pytest.approx(0.8, abs=1e-3)
    assert figures["centre_ramp_ua"] == pytest.approx(6.0)


def test_first_within_edges():
    t = np.linspace(0, 10, 1001)
    rising = np.minimum(t, 5.0)
    assert post.first_within(t, rising, 1.0, 5.0, 0.25) == pytest.approx(3.75, abs=1e-6)
    falling = np.maximum(10.0 - t, 5.0)
    assert post.first_within(t, falling, 1.0, 5.0, 0.25) == pytest.approx(3.75, abs=1e-6)
    assert post.first_within(t, np.full_like(t, 5.0), 1.0, 5.0, 0.25) == 0.0
    with pytest.raises(MeasureError):
        post.first_within(t, np.zeros_like(t), 1.0, 5.0, 0.25)


def test_startup_kick_after_start_is_reported(tmp_path):
    startup_record(tmp_path, 0.2e-6, 1e-6)
    data = np.loadtxt(tmp_path / "startup.txt", skiprows=1)
    kick = (data[:, 0] > 16e-6 + post.BENCH_START) & (data[:, 0] < 16.2e-6 + post.BENCH_START)
    data[kick, 2] *= 1.08
    header = (tmp_path / "startup.txt").read_text().splitlines()[0]
    np.savetxt(tmp_path / "startup.txt", data, header=header, comments="")
    figures, _ = post.startup(tmp_path, 1.2)
    assert figures["bias_kick_pct"] == pytest.approx(8.0, abs=0.1)


def test_startup_slow_enable_dominates(tmp_path):
    startup_record(tmp_path, 0.6e-6, 0.2e-6)
    figures, _ = post.startup(tmp_path, 1.2)
    assert figures["t_bias_us"] == pytest.approx(figures["t_bias_enable_us"])
    assert figures["t_bias_us"] > figures["t_bias_ramp_us"]


# ----------------------------------------------------------------------------
# ramp
# ----------------------------------------------------------------------------

RAMP_NAMES = ["time", "isupply", "imp1", "iin", "iout", "v(vdd)", "v(rdy)"]


def ramp_record(path, ramp, copy_errors, ready=(), vdd=1.2, iq=150e-6, centre=5e-6):
    """ramp.sp's record: supply ramp from 0 V in ramp, levels after it, RDY rises at ready."""
    t = np.linspace(0, ramp + 30e-6, 40001)
    supply = vdd * np.minimum(t / ramp, 1.0)
    edges = [0] + [ramp + start - 3e-6 for start in (18e-6, 23e-6, 28e-6)]
    iin = steps(t, edges, [0, 50e-6, -50e-6, 10e-6])
    iout = iin + steps(t, edges, list(copy_errors))
    rdy = np.zeros_like(t)
    for rise, fall in zip(ready, list(ready[1:]) + [np.inf]):
        high = (t >= rise) & (t < fall - 0.5e-6)
        rdy[high] = supply[high]
    columns = [t, np.full_like(t, iq), np.full_like(t, centre), iin, iout, supply, rdy]
    with open(path / "ramp.txt", "w") as handle:
        handle.write(" ".join(RAMP_NAMES) + "\n")
        for row in np.column_stack(columns):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def test_ramp_figures_after_the_ramp(tmp_path):
    ramp_record(tmp_path, 100e-6, [0.1e-6, -0.3e-6, 0.2e-6, 0.05e-6], ready=[101.5e-6])
    figures, note = post.ramp(tmp_path, 1.2)
    assert figures["iq_ua"] == pytest.approx(150.0)
    assert figures["centre_ua"] == pytest.approx(5.0)
    assert figures["copy_err_pct"] == pytest.approx(0.6, abs=1e-3)
    assert "+50 uA" in note
    assert figures["ready_us"] == pytest.approx(1.6, abs=0.01)
    assert figures["release_short_mv"] == pytest.approx(0.0, abs=0.01)


def test_ramp_worst_copy_in_either_order(tmp_path):
    ramp_record(tmp_path, 100e-6, [0, 0.9e-6, -0.4e-6, 0], ready=[101e-6])
    first, _ = post.ramp(tmp_path, 1.2)
    ramp_record(tmp_path, 100e-6, [0, 0.4e-6, -0.9e-6, 0], ready=[101e-6])
    second, _ = post.ramp(tmp_path, 1.2)
    assert first["copy_err_pct"] == pytest.approx(1.8, abs=1e-3)
    assert second["copy_err_pct"] == pytest.approx(1.8, abs=1e-3)


def test_ramp_takes_the_last_release(tmp_path):
    ramp_record(tmp_path, 100e-6, [0, 0, 0, 0], ready=[40e-6, 70e-6, 99e-6])
    figures, _ = post.ramp(tmp_path, 1.2)
    assert figures["ready_us"] == pytest.approx(-0.9, abs=0.01)
    assert figures["release_short_mv"] == pytest.approx(12.0, abs=0.1)
    assert figures["releases"] == 3


def test_ramp_windows_follow_the_ramp_end(tmp_path):
    ramp_record(tmp_path, 20e-6, [0.5e-6, 0, 0, 0], ready=[21e-6])
    figures, note = post.ramp(tmp_path, 1.2)
    assert figures["ready_us"] == pytest.approx(1.02, abs=0.01)
    assert figures["copy_err_pct"] == pytest.approx(1.0, abs=1e-3)
    assert "0 uA" in note


def test_ramp_refuses_a_record_without_release(tmp_path):
    ramp_record(tmp_path, 100e-6, [0, 0, 0, 0])
    with pytest.raises(MeasureError):
        post.ramp(tmp_path, 1.2)


def test_ramp_refuses_a_supply_that_never_settles(tmp_path):
    ramp_record(tmp_path, 100e-6, [0, 0, 0, 0], ready=[101e-6])
    with pytest.raises(MeasureError):
        post.ramp(tmp_path, 1.32)


def test_ramp_refuses_a_missing_or_garbled_record(tmp_path):
    with pytest.raises((MeasureError, OSError)):
        post.ramp(tmp_path, 1.2)
    (tmp_path / "ramp.txt").write_text("time isupply\n0 1e-4\n1e-6 garbled\n")
    with pytest.raises(MeasureError):
        post.ramp(tmp_path, 1.2)


# ----------------------------------------------------------------------------
# stability
# ----------------------------------------------------------------------------

def tian_runs(freq, driver_gain, source_impedance, load_impedance):
    """Injection data of a loop: x driven by -A*v(load) through Zs, loaded by Zl.

    Solved by hand for the two Tian runs; the loop gain is A*Zl/(Zs+Zl)."""
    a, zs, zl = driver_gain, source_impedance, load_impedance
    # voltage run: v(x) - v(y) = 1, no shunt source
    vy_v = -1 / (1 + a + zs / zl)
    i_v = vy_v / zl
    vx_v = vy_v + 1
    # current run: unit current into x, v(x) = v(y)
    vx_i = 1 / ((1 + a) / zs + 1 / zl)
    i_i = vx_i / zl
    return vx_v, i_v, vx_i, i_i


def test_tian_recovers_known_loop_gain():
    freq = np.logspace(3, 9, 61)
    s = 2j * np.pi * freq
    zs = 1e3 + 0 * s
    zl = 1e4 / (1 + s * 1e4 * 1e-9)
    vx_v, i_v, vx_i, i_i = tian_runs(freq, 100.0, zs, zl)
    loop_gain = post.tian_loop_gain(vx_v, i_v, vx_i, i_i)
    expected = 100.0 * zl / (zs + zl)
    assert np.allclose(loop_gain, expected, rtol=1e-9)


def node_table(offsets=None, level=0.45):
    """Transient and operating point of every pinned node and case, the latter moved by offsets."""
    offsets = offsets or {}
    table = {}
    for case in post.STABILITY_CASES:
        for index, node in enumerate(post.PIN_NODES):
            value = level + 0.01 * index
            table[("tran", case, node)] = value
            table[("op", case, node)] = value + offsets.get((case, node), 0.0)
    return table


def test_pin_error_within_limit():
    table = node_table({("zero", "GX"): 2e-3, ("plus", "FS"): -3.5e-3, ("minus", "SINK"): 1e-3})
    error, case, node = post.pin_error(table)
    assert error == pytest.approx(3.5e-3, abs=1e-9)
    assert (case, node) == ("plus", "FS")
    assert error <= post.PIN_LIMIT


@pytest.mark.parametrize("offset", [6e-3, -6e-3])
def test_pin_error_catches_dn2_off(offset):
    table = node_table({("minus", "DN2"): offset, ("zero", "GX"): 1e-3})
    error, case, node = post.pin_error(table)
    assert error == pytest.approx(6e-3, abs=1e-9)
    assert (case, node) == ("minus", "DN2")
    assert error > post.PIN_LIMIT


@pytest.mark.parametrize("node", ["GN", "GP", "FN3", "FN4", "FP3", "FP4", "FS", "DN2", "DP2",
                                  "AN4", "AP4", "SA", "SINK", "GB"])
def test_pin_error_covers_node(node):
    error, _, found = post.pin_error(node_table({("plus", node): 6e-3}))
    assert found == node
    assert error == pytest.approx(6e-3, abs=1e-9)


@pytest.mark.parametrize("missing", [("op", "plus", "FS"), ("tran", "zero", "SINK"),
                                     ("op", "minus", "DP2")])
def test_pin_error_needs_every_node(missing):
    table = node_table()
    del table[missing]
    with pytest.raises(MeasureError):
        post.pin_error(table)


def test_node_table_refuses_garbled_line(tmp_path):
    (tmp_path / "stability_nodes.txt").write_text("tran zero GX 0.45\nop zero GX\n")
    with pytest.raises(MeasureError):
        post.read_node_table(tmp_path / "stability_nodes.txt")


# ----------------------------------------------------------------------------
# command line
# ----------------------------------------------------------------------------

def test_command_line_fails_without_record(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["thd"]) == 1
    assert "thd" in capsys.readouterr().err


def test_command_line_prints_figures(tmp_path, monkeypatch, capsys):
    gain_record(tmp_path, 1.01)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert post.main(["gain"]) == 0
    assert "gain_err_pct = 1" in capsys.readouterr().out


def stability_record(folder, weak_loop, weak_case):
    """Injection files of every loop: a one-pole loop, and a two-pole one where asked."""
    freq = np.logspace(3, 9, 241)
    s = 2j * np.pi * freq
    for loop in post.STABILITY_LOOPS:
        for case in post.STABILITY_CASES:
            poles = [1e4, 2e7] if (loop, case) == (weak_loop, weak_case) else [1e4, 1e9]
            zl = 1e4 / ((1 + s / (2 * np.pi * poles[0])) * (1 + s / (2 * np.pi * poles[1])))
            runs = tian_runs(freq, 1000.0, 1e4 + 0 * s, zl)
            for name, (vx, ix) in (("v", runs[0:2]), ("i", runs[2:4])):
                write(folder / f"stability_{loop}_{case}_{name}.txt",
                      ["frequency", "v(x)", "v(x)", "i(vb)", "i(vb)"],
                      [freq, vx.real, vx.imag, ix.real, ix.imag])
    write_node_table(folder / "stability_nodes.txt", node_table())


def write_node_table(path, table):
    lines = [f"{kind} {case} {node.lower()} {value:.9f}" for (kind, case, node), value in table.items()]
    path.write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("weak", [("gx", "zero"), ("ap4", "minus")])
def test_stability_takes_the_least_margin(tmp_path, weak):
    stability_record(tmp_path, *weak)
    figures, _ = post.stability(tmp_path)
    weak_margin = figures[f"pm_{weak[0]}_{weak[1]}_deg"]
    assert figures["pm_min_deg"] == pytest.approx(weak_margin)
    others = [value for name, value in figures.items()
              if name.startswith("pm_") and name not in ("pm_min_deg", f"pm_{weak[0]}_{weak[1]}_deg")]
    assert weak_margin < min(others) - 5
    assert figures["pin_error_mv"] == pytest.approx(0.0)


def test_stability_pin_figure_names_the_node(tmp_path):
    stability_record(tmp_path, "gx", "zero")
    write_node_table(tmp_path / "stability_nodes.txt", node_table({("minus", "DN2"): 6e-3}))
    figures, note = post.stability(tmp_path)
    assert figures["pin_error_mv"] == pytest.approx(6.0, abs=1e-4)
    assert "DN2, minus" in note


def test_stability_fails_on_node_table_without_new_nodes(tmp_path):
    stability_record(tmp_path, "gx", "zero")
    table = {key: value for key, value in node_table().items() if key[2] != "AP4"}
    write_node_table(tmp_path / "stability_nodes.txt", table)
    with pytest.raises(MeasureError):
        post.stability(tmp_path)


def test_loop_gain_at_100_khz_of_one_pole_loop():
    freq = np.logspace(3, 9, 241)
    loop_gain = 1000.0 / (1 + 1j * freq / 1e4)
    expected = 20 * np.log10(1000.0 / np.sqrt(1 + 100.0))
    assert post.gain_at_db(freq, loop_gain, 1e5) == pytest.approx(expected, abs=0.05)
    assert post.gain_at_db(freq, 2 * loop_gain, 1e5) == pytest.approx(expected + 6.02, abs=0.05)


@pytest.mark.parametrize("freq, at", [(np.logspace(3, 9, 61), 10.0), (np.logspace(9, 3, 61), 1e5)])
def test_loop_gain_refuses_bad_frequencies(freq, at):
    with pytest.raises(MeasureError):
        post.gain_at_db(freq, np.ones(freq.size), at)


def test_stability_reports_input_loop_gain(tmp_path):
    stability_record(tmp_path, "gx", "zero")
    figures, _ = post.stability(tmp_path)
    assert figures["t0_db"] == pytest.approx(figures["t_gx_zero_db"])
    assert 30 < figures["t0_db"] < 60


# ----------------------------------------------------------------------------
# window
# ----------------------------------------------------------------------------

def window_record(tmp_path, late_error, end=1.004e-3):
    t = np.concatenate([np.linspace(0, 10e-6, 2001), np.linspace(10.5e-6, end, 2000)])
    iin = np.full(t.size, -50e-6)
    drift = np.clip((t - 10e-6) / (1e-3 - 10e-6), 0, 1) * late_error
    write(tmp_path / "window.txt", ["time", "iin", "iout"], [t, iin, iin + 0.2e-6 + drift])


@pytest.mark.parametrize("late_error, expected", [(0.8e-6, 2.0), (-4.2e-6, 8.0)])
def test_window_copy_error_at_the_end(tmp_path, late_error, expected):
    window_record(tmp_path, late_error)
    figures, _ = post.window(tmp_path)
    assert figures["copy_err_early_pct"] == pytest.approx(0.4, abs=1e-3)
    assert figures["copy_err_pct"] == pytest.approx(expected, abs=0.01)


def test_window_refuses_a_short_record(tmp_path):
    window_record(tmp_path, 0.0, end=0.5e-3)
    with pytest.raises(MeasureError):
        post.window(tmp_path)


def test_window_refuses_a_missing_record(tmp_path):
    with pytest.raises(MeasureError):
        post.window(tmp_path)


# ----------------------------------------------------------------------------
# selftest
# ----------------------------------------------------------------------------

SELFTEST_PATTERN = (0, 1, 0, -1, 1, -1, 0)


def selftest_record(tmp_path, copy_errors=(0,) * 7, inject=(48e-6, -51e-6), strobes=7,
                    transients=None, swap_inject=False, end=40e-6):
    """Seven steps of 5 us, a 100 ns strobe at the end of each, TEN moving as it falls.

    copy_errors hold for a whole step. transients maps a step to (duration,
    amplitude) of an extra error from the clock edge that starts it."""
    t = np.arange(0, end, 2e-9)
    rises = [5.3e-6 + 5e-6 * k + 1e-9 for k in range(strobes)]
    falls = [rise + 100e-9 for rise in rises]
    strobe = steps(t, [0] + sorted(rises + falls), [0] + [1.2, 0] * strobes)

    starts = [0] + falls[:-1]
    currents = [{1: inject[0], -1: inject[1], 0: 0.0}[sign] for sign in SELFTEST_PATTERN]
    iinject = steps(t, starts, currents[:len(starts)])
    iin = np.full(t.size, -0.07e-6)
    error = steps(t, starts, list(copy_errors)[:len(starts)])
    for step, (duration, amplitude) in (transients or {}).items():
        error = error + np.where((t > starts[step]) & (t < starts[step] + duration), amplitude, 0)
    iout = iin + iinject + error
    if swap_inject:
        iinject = -iinject
    write(tmp_path / "selftest.txt", ["time", "iin", "iinject", "iout", "v(strobea)"],
          [t, iin, iinject, iout, strobe])


def test_selftest_counts_steps_outside_the_limit(tmp_path):
    selftest_record(tmp_path, [0, 0.3e-6, 0, -1.5e-6, 0.2e-6, 1.1e-6, 0])
    figures, note = post.selftest(tmp_path, 1.2)
    assert figures["steps_out"] == 2
    assert figures["copy_err_pct"] == pytest.approx(3.0, abs=1e-3)
    assert figures["strobes"] == 7
    assert "step 3 (-50 uA)" in note


def test_selftest_worst_in_either_order(tmp_path):
    selftest_record(tmp_path, [1.4e-6, 0, 0, 0, 0, -0.6e-6, 0])
    first, first_note = post.selftest(tmp_path, 1.2)
    selftest_record(tmp_path, [0.6e-6, 0, 0, 0, 0, -1.4e-6, 0])
    second, second_note = post.selftest(tmp_path, 1.2)
    assert first["copy_err_pct"] == pytest.approx(2.8, abs=1e-3)
    assert second["copy_err_pct"] == pytest.approx(2.8, abs=1e-3)
    assert "step 0 (off)" in first_note and "step 5 (-50 uA)" in second_note


def test_selftest_reference_is_the_injector_current(tmp_path):
    selftest_record(tmp_path, inject=(46.7e-6, -52.5e-6))
    figures, _ = post.selftest(tmp_path, 1.2)
    assert figures["steps_out"] == 0
    assert figures["copy_err_pct"] == pytest.approx(0.0, abs=1e-6)

    selftest_record(tmp_path, swap_inject=True)
    swapped, _ = post.selftest(tmp_path, 1.2)
    assert swapped["steps_out"] == 4


def test_selftest_reads_the_copy_during_the_strobe(tmp_path):
    # 5 uA for 1 us after each clock edge is settled by the strobe
    selftest_record(tmp_path, transients={step: (1e-6, 5e-6) for step in range(1, 7)})
    settled, _ = post.selftest(tmp_path, 1.2)
    assert settled["steps_out"] == 0
    assert settled["copy_settle_us"] == pytest.approx(1.0, abs=0.01)

    # the same error over the strobe of step 3 alone
    selftest_record(tmp_path, transients={3: (5.05e-6, 5e-6)})
    late, _ = post.selftest(tmp_path, 1.2)
    assert late["steps_out"] == 1
    assert late["copy_err_pct"] == pytest.approx(10.0, abs=1e-3)


def test_selftest_settling_in_either_order(tmp_path):
    selftest_record(tmp_path, transients={2: (1.2e-6, 3e-6), 5: (0.4e-6, -3e-6)})
    first, _ = post.selftest(tmp_path, 1.2)
    selftest_record(tmp_path, transients={2: (0.4e-6, -3e-6), 5: (1.2e-6, 3e-6)})
    second, _ = post.selftest(tmp_path, 1.2)
    assert first["copy_settle_us"] == pytest.approx(1.2, abs=0.01)
    assert second["copy_settle_us"] == pytest.approx(1.2, abs=0.01)


@pytest.mark.parametrize("strobes, end", [(6, 40e-6), (7, 35.35e-6)])
def test_selftest_refuses_a_short_sequence(tmp_path, strobes, end):
    selftest_record(tmp_path, strobes=strobes, end=end)
    with pytest.raises(MeasureError):
        post.selftest(tmp_path, 1.2)


def test_selftest_refuses_a_missing_record(tmp_path):
    with pytest.raises(MeasureError):
        post.selftest(tmp_path, 1.2)


def test_selftest_refuses_a_garbled_record(tmp_path):
    (tmp_path / "selftest.txt").write_text("time iin iout v(strobea)\n0 0 0 0\n1e-9 0 0 0\n")
    with pytest.raises(MeasureError):
        post.selftest(tmp_path, 1.2)
    (tmp_path / "selftest.txt").write_text("time iin iinject iout v(strobea)\n0 0 0 0 0\n1e-9 0 ? 0 0\n")
    with pytest.raises(MeasureError):
        post.selftest(tmp_path, 1.2)


def test_selftest_command_line_prints_no_figure_on_failure(tmp_path, monkeypatch, capsys):
    selftest_record(tmp_path, strobes=6)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    assert post.main(["selftest"]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert "strobes" in output.err


def test_selftest_counts_injector_steps_off_the_pattern(tmp_path):
    selftest_record(tmp_path, inject=(46.7e-6, -52.5e-6))
    figures, _ = post.selftest(tmp_path, 1.2)
    assert figures["pattern_errors"] == 0

    selftest_record(tmp_path, swap_inject=True)
    swapped, _ = post.selftest(tmp_path, 1.2)
    assert swapped["pattern_errors"] == 4

    selftest_record(tmp_path, inject=(20e-6, -50e-6))
    weak, _ = post.selftest(tmp_path, 1.2)
    assert weak["pattern_errors"] == 2
