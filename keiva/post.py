# ----------------------------------------------------------------------------
# post.py -- figures of the KEIVA benches from their waveform files
# ----------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np

from keiva.measure import (MeasureError, crossing_time, phase_margin_deg,
                           read_wrdata, settle_time, thd_db, window_mean,
                           worst_abs)

BENCH_START = 2e-6         # s, power-up ramp ahead of every bench's own time base
FULL_SCALE = 50e-6         # A, the specification's input amplitude
THD_F0     = 100e3         # Hz
THD_CYCLES = 5
SETTLE_TOL = 0.01          # of the final value
PIN_LIMIT  = 5e-3          # V, pinned operating point against the transient

# Settled windows (start, end, sensor current) of function.sp
FUNCTION_LEVELS = {
    "wake -50 uA": (4.0e-6, 5.0e-6),
    "0 uA":        (8.0e-6, 9.0e-6),
    "+10 uA":      (12.0e-6, 13.0e-6),
    "-10 uA":      (16.0e-6, 17.0e-6),
    "+50 uA":      (20.0e-6, 21.0e-6),
    "-50 uA":      (24.0e-6, 25.0e-6),
}
INJECT_PLUS  = (28.0e-6, 29.0e-6)
INJECT_MINUS = (32.0e-6, 33.0e-6)
INJECT_OFF   = (36.0e-6, 37.0e-6)

INPUT_STEP_ENDS = [6e-6 + 2e-6 * k for k in range(11)]
INPUT_WINDOW    = 0.5e-6

GAIN_PLUS  = (6.0e-6, 7.0e-6)
GAIN_MINUS = (9.0e-6, 10.0e-6)
GAIN_ZERO  = (3.0e-6, 3.9e-6)

WAKEUP_FINAL = (10.0e-6, 12.0e-6)

HOLD_WINDOW = 50e-9        # s, V(IN) averaged over this span just before release
HOLD_GUARD  = 10e-9        # s, left out right at the release edge

SUPPLY_ON  = (4.5e-6, 5.5e-6)
SUPPLY_OFF = (18.0e-6, 20.0e-6)

STARTUP_RAMP_END = 10e-6
STARTUP_FINAL    = (18e-6, 20e-6)
STARTUP_COPY     = (24e-6, 25e-6)
STARTUP_TOL      = 0.05        # of the final bias current

# Windows of ramp.sp after the end of its supply ramp (start, end)
RAMP_LEVELS = {
    "0 uA":   (10.0e-6, 14.0e-6),
    "+50 uA": (18.0e-6, 20.0e-6),
    "-50 uA": (23.0e-6, 25.0e-6),
    "+10 uA": (28.0e-6, 30.0e-6),
}
RAMP_END_SHARE = 0.999     # of the supply, taken as the end of the ramp

STEP_BEFORE = (3.0e-6, 3.9e-6)
STEP_EDGES  = (("+50 uA", 4.0e-6, 16.0e-6), ("-50 uA", 16.0e-6, 28.0e-6),
               ("0 uA", 28.0e-6, 40.0e-6))
STEP_FINAL  = (1.0e-6, 0.1e-6)   # s before the next edge, the window of each final value

WINDOW_EARLY = (5.0e-6, 6.0e-6)
WINDOW_LATE  = (1.001e-3, 1.003e-3)

SELFTEST_STEPS = ("off", "+50 uA", "off", "-50 uA", "+50 uA", "-50 uA", "off")
SELFTEST_SIGNS = (0, 1, 0, -1, 1, -1, 0)
SELFTEST_LIMIT = 0.02 * FULL_SCALE   # A, the function limit on the copy
STROBE_GUARD   = 10e-9               # s, left out at each end of a strobe

STABILITY_LOOPS = ("gx", "an3", "an4", "ap3", "ap4", "sa")
STABILITY_CASES = ("zero", "plus", "minus")
T0_FREQUENCY = 100e3

# Pinned floating nodes, then the operating point of every loop
PIN_NODES = ("GN", "GP", "FN3", "FN4", "FP3", "FP4", "FS",
             "DN1", "DN2", "DP1", "DP2", "AN3", "AN4", "AP3", "AP4", "SA", "SINK",
             "IN", "OUT", "GX", "GC", "GB", "BQ")


# ----------------------------------------------------------------------------
# Benches
# ----------------------------------------------------------------------------

def record(path):
    """A bench's waveforms with its time base moved to the end of power-up."""
    data = read_wrdata(path)
    data["time"] = data["time"] - BENCH_START
    return data


def function(folder):
    data = record(Path(folder) / "function.txt")
    t, iin, iout = data["time"], data["iin"], data["iout"]

    errors = {}
    for label, (start, end) in FUNCTION_LEVELS.items():
        copied = window_mean(t, iout, start, end)
        applied = window_mean(t, iin, start, end)
        errors[label] = 100.0 * abs(copied - applied) / FULL_SCALE
    worst_label, worst = worst_abs(errors)

    off = window_mean(t, iout, *INJECT_OFF)
    plus = window_mean(t, iout, *INJECT_PLUS) - off
    minus = window_mean(t, iout, *INJECT_MINUS) - off
    return {
        "copy_err_pct": worst,
        "inject_plus_ua": plus * 1e6,
        "inject_minus_ua": minus * 1e6,
    }, f"worst copy at {worst_label}"


def thd(folder):
    data = record(Path(folder) / "thd.txt")
    return {"thd_db": thd_db(data["time"], data["iout"], THD_F0, THD_CYCLES)}, None


def input_excursion(folder):
    data = record(Path(folder) / "input.txt")
    t, vin = data["time"], data["v(in)"]
    levels = [window_mean(t, vin, end - INPUT_WINDOW, end) for end in INPUT_STEP_ENDS]
    return {"vin_excursion_mv": 1e3 * (max(levels) - min(levels))}, None


def gain(folder):
    data = record(Path(folder) / "gain.txt")
    t, iin, iout = data["time"], data["iin"], data["iout"]
    span_in = window_mean(t, iin, *GAIN_PLUS) - window_mean(t, iin, *GAIN_MINUS)
    span_out = window_mean(t, iout, *GAIN_PLUS) - window_mean(t, iout, *GAIN_MINUS)
    if abs(span_in) < 0.5 * 2 * FULL_SCALE:
        raise MeasureError(f"gain: input span {span_in:.3g} A is not the +-50 uA step")
    applied = window_mean(t, iin, *GAIN_ZERO)
    if abs(applied) > 0.01 * FULL_SCALE:
        raise MeasureError(f"gain: input {applied:.3g} A in the zero window is not zero")
    offset = window_mean(t, iout, *GAIN_ZERO) - applied
    return {
        "gain_err_pct": 100.0 * (span_out / span_in - 1.0),
        "offset_ua": 1e6 * offset,
    }, None


def compliance_span(vout, iout, vmid, share=0.01):
    """Span of V(OUT) around vmid over which I(OUT) stays within share of its value at vmid.

    vout must rise through vmid. The span is the contiguous range that holds vmid."""
    vout = np.asarray(vout, dtype=float)
    iout = np.asarray(iout, dtype=float)
    if vout.size < 3 or np.any(np.diff(vout) <= 0):
        raise MeasureError("compliance: V(OUT) must rise strictly over the sweep")
    if not vout[0] < vmid < vout[-1]:
        raise MeasureError("compliance: the sweep does not cross mid-supply")
    reference = float(np.interp(vmid, vout, iout))
    if reference == 0.0:
        raise MeasureError("compliance: no output current at mid-supply")
    inside = np.abs(iout - reference) <= share * abs(reference)
    centre = int(np.searchsorted(vout, vmid))
    if not (inside[centre - 1] and inside[min(centre, vout.size - 1)]):
        raise MeasureError("compliance: the current is off its own mid-supply value at mid-supply")

    low = centre - 1
    while low > 0 and inside[low - 1]:
        low -= 1
    high = min(centre, vout.size - 1)
    while high < vout.size - 1 and inside[high + 1]:
        high += 1
    return float(vout[high] - vout[low]), reference


def compliance_sweeps(data, vdd):
    """V(OUT) and I(OUT) of the +10 uA and -10 uA sweeps, V(OUT) rising strictly."""
    t, iout, vout = data["time"], data["iout"], data["v(out)"]
    windows = {
        "plus": (6e-6, 6e-6 + vdd / 50e3),
        "minus": (9e-6 + vdd / 50e3, 9e-6 + vdd / 25e3),
    }
    sweeps = {}
    for label, (start, end) in windows.items():
        keep = (t > start) & (t < end)
        if np.count_nonzero(keep) < 10:
            raise MeasureError(f"compliance: the {label} sweep holds too few points")
        v, i = vout[keep], iout[keep]
        order = np.argsort(v)
        v, i = v[order], i[order]
        unique = np.concatenate(([True], np.diff(v) > 0))
        sweeps[label] = (v[unique], i[unique])
    return sweeps


def compliance(folder, vdd):
    data = record(Path(folder) / "compliance.txt")
    spans = {}
    for label, (v, i) in compliance_sweeps(data, vdd).items():
        spans[label], _ = compliance_span(v, i, vdd / 2)
    _, worst = min(spans.items(), key=lambda item: item[1])
    return {
        "span_v": worst,
        "span_plus_v": spans["plus"],
        "span_minus_v": spans["minus"],
    }, None


def wakeup(folder, vdd):
    data = record(Path(folder) / "wakeup.txt")
    t, iout, enable = data["time"], data["iout"], data["v(ens)"]
    edge = crossing_time(t, enable, t[0], vdd / 2, rising=True) + t[0]
    final = window_mean(t, iout, *WAKEUP_FINAL)
    settle = settle_time(t, iout, edge, final, SETTLE_TOL * abs(final))
    return {"t_settle_us": settle * 1e6}, None


def inhold(folder, vdd):
    data = record(Path(folder) / "inhold.txt")
    t, iout, vin = data["time"], data["iout"], data["v(in)"]
    edge = crossing_time(t, data["v(ens)"], t[0], vdd / 2, rising=True) + t[0]
    release = crossing_time(t, data["rsts"], edge, vdd / 2, rising=False) + edge

    held = window_mean(t, vin, release - HOLD_GUARD - HOLD_WINDOW, release - HOLD_GUARD)
    settled = window_mean(t, vin, *WAKEUP_FINAL)
    final = window_mean(t, iout, *WAKEUP_FINAL)

    later = t >= release
    excess = iout[later] - final
    worst = int(np.argmax(np.abs(excess)))
    settle = settle_time(t, iout, release, final, SETTLE_TOL * FULL_SCALE)
    return {
        "vin_hold_mv": 1e3 * held,
        "vin_step_mv": 1e3 * (settled - held),
        "release_dev_ua": 1e6 * excess[worst],
        "release_settle_us": 1e6 * settle,
        "release_us": 1e6 * (release - edge),
    }, None


def supply(folder):
    data = record(Path(folder) / "supply.txt")
    t = data["time"]
    return {
        "iq_ua": 1e6 * window_mean(t, data["isupply"], *SUPPLY_ON),
        "centre_ua": 1e6 * window_mean(t, data["imp1"], *SUPPLY_ON),
        "centre_n_ua": 1e6 * window_mean(t, data["imn1"], *SUPPLY_ON),
        "ipd_na": 1e9 * window_mean(t, data["isupply"], *SUPPLY_OFF),
    }, None


def window(folder):
    data = record(Path(folder) / "window.txt")
    t = data["time"]
    if t[-1] < WINDOW_LATE[1]:
        raise MeasureError(f"window: record ends at {t[-1]:g} s, before the end of the window")
    figures = {}
    for label, span in (("early", WINDOW_EARLY), ("late", WINDOW_LATE)):
        applied = window_mean(t, data["iin"], *span)
        copied = window_mean(t, data["iout"], *span)
        figures[f"copy_err_{label}_pct"] = 100.0 * abs(copied - applied) / FULL_SCALE
    figures["copy_err_pct"] = figures.pop("copy_err_late_pct")
    return figures, None


def step(folder):
    data = record(Path(folder) / "step.txt")
    t, iout = data["time"], data["iout"]
    previous = window_mean(t, iout, *STEP_BEFORE)

    overshoots = {}
    settles = {}
    for label, edge, end in STEP_EDGES:
        final = window_mean(t, iout, end - STEP_FINAL[0], end - STEP_FINAL[1])
        size = final - previous
        if abs(size) < 0.5 * FULL_SCALE:
            raise MeasureError(f"step: the {label} step moved the output by {size:.3g} A only")
        inside = (t >= edge) & (t <= end - STEP_FINAL[1])
        beyond = (iout[inside] - final) * np.sign(size)
        overshoots[label] = 100.0 * max(float(np.max(beyond)), 0.0) / abs(size)
        settles[label] = settle_time(t[inside], iout[inside], edge, final, SETTLE_TOL * FULL_SCALE)
        previous = final

    worst_label = max(settles, key=settles.get)
    figures = {
        "overshoot_pct": max(overshoots.values()),
        "t_settle_us": 1e6 * settles[worst_label],
    }
    for label, _, _ in STEP_EDGES:
        key = {"+50 uA": "plus", "-50 uA": "minus", "0 uA": "zero"}[label]
        figures[f"overshoot_{key}_pct"] = overshoots[label]
        figures[f"t_settle_{key}_us"] = 1e6 * settles[label]
    return figures, f"slowest step to {worst_label}"


def first_within(t, y, t0, final, tol):
    """Time after t0 at which y first comes within final +- tol (0 if it already is)."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    if tol <= 0:
        raise MeasureError("first_within: tolerance must be positive")
    if not t[0] <= t0 <= t[-1]:
        raise MeasureError("first_within: t0 outside the record")
    start = int(np.searchsorted(t, t0))
    inside = np.abs(y[start:] - final) <= tol
    if not inside.any():
        raise MeasureError("first_within: the trace never reaches its band")
    index = start + int(np.argmax(inside))
    if index == start:
        return 0.0
    before, after = index - 1, index
    # linear interpolation of the edge of the band that was crossed
    edge = final - tol if y[before] < final else final + tol
    share = (edge - y[before]) / (y[after] - y[before])
    return float(t[before] + share * (t[after] - t[before]) - t0)


def startup(folder, vdd):
    data = record(Path(folder) / "startup.txt")
    t = data["time"]
    edge = crossing_time(t, data["v(ens)"], t[0], vdd / 2, rising=True) + t[0]

    times = {}
    kicks = {}
    for label, trace, start in (("enable", data["ibias"], edge),
                                ("ramp", data["ibiasr"], STARTUP_RAMP_END)):
        final = window_mean(t, trace, *STARTUP_FINAL)
        if final <= 0:
            raise MeasureError(f"startup: no bias current after the {label} start")
        times[label] = first_within(t, trace, start, final, STARTUP_TOL * final)
        later = t >= start + times[label]
        kicks[label] = 100.0 * np.max(np.abs(trace[later] - final)) / final

    copied = window_mean(t, data["ioutr"], *STARTUP_COPY)
    applied = window_mean(t, data["iinr"], *STARTUP_COPY)
    return {
        "t_bias_us": 1e6 * max(times.values()),
        "t_bias_enable_us": 1e6 * times["enable"],
        "t_bias_ramp_us": 1e6 * times["ramp"],
        "bias_kick_pct": max(kicks.values()),
        "centre_ramp_ua": 1e6 * window_mean(t, data["imp1r"], *STARTUP_FINAL),
        "copy_err_ramp_pct": 100.0 * abs(copied - applied) / FULL_SCALE,
    }, None


def rising_edges(t, y, level):
    """Times at which y rises through level, interpolated."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    hits = np.flatnonzero((y[:-1] < level) & (y[1:] >= level))
    share = (level - y[hits]) / (y[hits + 1] - y[hits])
    return t[hits] + share * (t[hits + 1] - t[hits])


def ramp(folder, vdd):
    data = read_wrdata(Path(folder) / "ramp.txt")
    t = data["time"]
    end = crossing_time(t, data["v(vdd)"], t[0], RAMP_END_SHARE * vdd, rising=True) + t[0]

    zero = [end + edge for edge in RAMP_LEVELS["0 uA"]]
    errors = {}
    for label, (start, stop) in RAMP_LEVELS.items():
        copied = window_mean(t, data["iout"], end + start, end + stop)
        applied = window_mean(t, data["iin"], end + start, end + stop)
        errors[label] = 100.0 * abs(copied - applied) / FULL_SCALE
    worst_label, worst = worst_abs(errors)

    rises = rising_edges(t, data["v(rdy)"], vdd / 2)
    rises = rises[rises < zero[0]]
    if rises.size == 0:
        raise MeasureError("ramp: RDY never rose before the zero-input window")
    supply_at_release = float(np.interp(rises[-1], t, data["v(vdd)"]))
    return {
        "iq_ua": 1e6 * window_mean(t, data["isupply"], *zero),
        "centre_ua": 1e6 * window_mean(t, data["imp1"], *zero),
        "copy_err_pct": worst,
        "ready_us": 1e6 * (rises[-1] - end),
        "release_short_mv": 1e3 * (vdd - supply_at_release),
        "releases": float(rises.size),
    }, f"worst copy at {worst_label}"


# ----------------------------------------------------------------------------
# Self-test
# ----------------------------------------------------------------------------

def pulses(t, y, level):
    """Rising and falling crossings of level for every whole pulse of y."""
    t = np.asarray(t, dtype=float)
    y = np.asarray(y, dtype=float)
    high = y >= level
    if high[0]:
        raise MeasureError("pulses: the record starts inside a pulse")
    if high[-1]:
        raise MeasureError("pulses: the record ends inside a pulse")

    def crossings(index):
        before, after = index, index + 1
        share = (level - y[before]) / (y[after] - y[before])
        return t[before] + share * (t[after] - t[before])

    edges = np.flatnonzero(high[1:] != high[:-1])
    return list(zip(crossings(edges[0::2]), crossings(edges[1::2])))


def selftest(folder, vdd):
    data = record(Path(folder) / "selftest.txt")
    t = data["time"]
    error = data["iout"] - (data["iin"] + data["iinject"])
    strobes = pulses(t, data["v(strobea)"], vdd / 2)
    if len(strobes) != len(SELFTEST_STEPS):
        raise MeasureError(f"selftest: {len(strobes)} strobes, the sequence has "
                           f"{len(SELFTEST_STEPS)}")

    copies = []
    misplaced = 0
    lines = []
    for index, (rise, fall) in enumerate(strobes):
        if fall - rise <= 2 * STROBE_GUARD:
            raise MeasureError(f"selftest: strobe at {rise:.6g} s is too short")
        start, end = rise + STROBE_GUARD, fall - STROBE_GUARD
        copies.append(window_mean(t, error, start, end))
        injected = window_mean(t, data["iinject"], start, end)
        misplaced += abs(injected - SELFTEST_SIGNS[index] * FULL_SCALE) > FULL_SCALE / 2
        lines.append(f"step {index} {SELFTEST_STEPS[index]}: "
                     f"injector {1e6 * injected:+.3f} uA, "
                     f"sensor pin {1e6 * window_mean(t, data['iin'], start, end):+.3f} uA, "
                     f"copy error {1e6 * copies[-1]:+.3f} uA")

    # Settling from the end of the previous strobe, the clock that moves TEN and TSGN
    settles = []
    for (_, edge), (rise, _) in zip(strobes[:-1], strobes[1:]):
        inside = (t > edge) & (t < rise)
        outside = t[inside][np.abs(error[inside]) > SELFTEST_LIMIT]
        settles.append(outside[-1] - edge if outside.size else 0.0)

    worst = int(np.argmax(np.abs(copies)))
    return {
        "steps_out": int(sum(abs(copy) > SELFTEST_LIMIT for copy in copies)),
        "copy_err_pct": 100.0 * abs(copies[worst]) / FULL_SCALE,
        "strobes": len(strobes),
        "copy_settle_us": 1e6 * max(settles),
        "pattern_errors": int(misplaced),
    }, "\n# ".join([f"worst copy at step {worst} ({SELFTEST_STEPS[worst]})"] + lines)


# ----------------------------------------------------------------------------
# Stability
# ----------------------------------------------------------------------------

def tian_loop_gain(vx_v, ix_v, vx_i, ix_i):
    """Loop gain by Tian's double injection.

    A series source from the driving node x to the loaded node, and a shunt
    source into x, are each excited alone with a unit AC value. vx_* is the
    voltage at x and ix_* the current of the series source (into its + node),
    from the voltage run (_v) and the current run (_i)."""
    vx_v, ix_v, vx_i, ix_i = (np.asarray(a, dtype=complex) for a in (vx_v, ix_v, vx_i, ix_i))
    detail = 2.0 * (ix_v * vx_i - vx_v * ix_i) + vx_v + ix_i
    if np.any(detail == 0) or np.any(detail == 1):
        raise MeasureError("tian: degenerate injection data")
    return -1.0 / (1.0 - 1.0 / detail)


def _injection(path):
    data = read_wrdata(path)
    names = [name for name in data if name != "frequency"]
    if len(names) != 2:
        raise MeasureError(f"{path}: expected a node voltage and a source current")
    return data["frequency"], data[names[0]], data[names[1]]


def read_node_table(path):
    """Lines 'tran|op CASE NODE VALUE' of stability_nodes.txt."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    table = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 4 or fields[0] not in ("tran", "op"):
            raise MeasureError(f"{path}:{number}: cannot parse '{line}'")
        try:
            value = float(fields[3])
        except ValueError:
            raise MeasureError(f"{path}:{number}: '{fields[3]}' is not a number") from None
        if not np.isfinite(value):
            raise MeasureError(f"{path}:{number}: not finite")
        table[(fields[0], fields[1], fields[2].upper())] = value
    if not table:
        raise MeasureError(f"{path}: empty")
    return table


def pin_error(table, nodes=PIN_NODES, cases=STABILITY_CASES):
    """Largest |op - tran| over nodes and cases, with the case and node where it falls.

    Every node must appear in both the transient and the operating point of
    every case, so a node left out of the bench fails the check."""
    worst = (-1.0, None, None)
    for case in cases:
        for node in nodes:
            for kind in ("tran", "op"):
                if (kind, case, node) not in table:
                    raise MeasureError(f"stability: no {kind} value for {node} at {case}")
            error = abs(table[("op", case, node)] - table[("tran", case, node)])
            if error > worst[0]:
                worst = (error, case, node)
    if worst[1] is None:
        raise MeasureError("stability: no node to compare")
    return worst


def gain_at_db(freq, loop_gain, at):
    """|T| in dB at one frequency, interpolated in log frequency."""
    freq = np.asarray(freq, dtype=float)
    magnitude = np.abs(np.asarray(loop_gain, dtype=complex))
    if freq.size < 2 or np.any(np.diff(freq) <= 0):
        raise MeasureError("gain_at_db: frequencies must rise")
    if not freq[0] <= at <= freq[-1]:
        raise MeasureError(f"gain_at_db: {at:g} Hz outside {freq[0]:g} to {freq[-1]:g} Hz")
    if np.any(magnitude <= 0) or not np.all(np.isfinite(magnitude)):
        raise MeasureError("gain_at_db: loop gain must be finite and non-zero")
    return float(np.interp(np.log10(at), np.log10(freq), 20 * np.log10(magnitude)))


def stability(folder):
    folder = Path(folder)
    margins = {}
    gains = {}
    for loop in STABILITY_LOOPS:
        for case in STABILITY_CASES:
            freq, vx_v, ix_v = _injection(folder / f"stability_{loop}_{case}_v.txt")
            freq_i, vx_i, ix_i = _injection(folder / f"stability_{loop}_{case}_i.txt")
            if freq.shape != freq_i.shape or np.any(freq != freq_i):
                raise MeasureError(f"stability: {loop} {case} runs differ in frequency")
            loop_gain = tian_loop_gain(vx_v, ix_v, vx_i, ix_i)
            margins[f"pm_{loop}_{case}_deg"] = phase_margin_deg(freq, loop_gain.real, loop_gain.imag)
            if loop == "gx":
                gains[f"t_gx_{case}_db"] = gain_at_db(freq, loop_gain, T0_FREQUENCY)
    figures = {"pm_min_deg": min(margins.values()), "t0_db": gains["t_gx_zero_db"]}
    figures.update(margins)
    figures.update(gains)
    error, case, node = pin_error(read_node_table(folder / "stability_nodes.txt"))
    figures["pin_error_mv"] = 1e3 * error
    return figures, f"largest pin difference at {node}, {case}"


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

BENCHES = {
    "function": lambda folder, vdd: function(folder),
    "thd": lambda folder, vdd: thd(folder),
    "input": lambda folder, vdd: input_excursion(folder),
    "gain": lambda folder, vdd: gain(folder),
    "compliance": compliance,
    "wakeup": wakeup,
    "inhold": inhold,
    "supply": lambda folder, vdd: supply(folder),
    "stability": lambda folder, vdd: stability(folder),
    "startup": startup,
    "ramp": ramp,
    "window": lambda folder, vdd: window(folder),
    "step": lambda folder, vdd: step(folder),
    "selftest": selftest,
}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m keiva.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        vdd = float(os.environ["SIGNOFF_VDD"]) if "SIGNOFF_VDD" in os.environ else None
        if argv[0] in ("compliance", "wakeup", "inhold", "startup", "ramp", "selftest") and vdd is None:
            raise MeasureError("SIGNOFF_VDD is not set")
        figures, note = BENCHES[argv[0]](folder, vdd)
    except (MeasureError, KeyError, ValueError) as error:
        print(f"{argv[0]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    if note:
        print(f"# {note}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
