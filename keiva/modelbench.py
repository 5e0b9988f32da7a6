# ----------------------------------------------------------------------------
# modelbench.py -- block runs, model parameters and model figures
# ----------------------------------------------------------------------------

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from keiva import model
from keiva.measure import (MeasureError, crossing_time, phase_margin_deg,
                           read_wrdata, settle_time, thd_db, window_mean)
from keiva.post import PIN_LIMIT, gain_at_db, pin_error, tian_loop_gain

ROOT = Path(__file__).resolve().parent.parent

# Decks of the bench, each run at the corner of the call
DECKS = {
    "model": ROOT / "benches" / "model.sp",
    "bias":  ROOT / "benches" / "model_bias.sp",
    "thd":   ROOT / "benches" / "thd.sp",
}

# ----------------------------------------------------------------------------
# Times of benches/model.sp, absolute (EN rises at 2.2 us)
# ----------------------------------------------------------------------------

EN_EDGE      = 2.2e-6
WAKE_FINAL   = (5.5e-6, 6.4e-6)          # +10 uA held
ZERO_HOLD    = (8.5e-6, 9.4e-6)
PLUS_HOLD    = (36.5e-6, 37.4e-6)        # +50 uA
MINUS_HOLD   = (14.5e-6, 15.4e-6)        # -50 uA
RAMP         = (15.8e-6, 35.3e-6)        # -50 to +50 uA at 5 uA/us
CASES        = {"zero": 0.0, "plus10": 10e-6, "minus10": -10e-6,
                "plus50": 50e-6, "minus50": -50e-6}
WAKE_LOOPS   = ("an3", "an4", "ap3", "ap4", "sa")
BIAS_LINES   = ("vbn", "vbnc", "vbp", "vbpc", "vb", "vdtn", "vdtp", "vnq", "vpq")

SENSOR_CAP   = 10e-12                    # F, csen of benches/harness.inc
LOAD_R       = 5e3                       # Ohm, benches/load.inc
LOAD_C       = 2e-12                     # F
FULL_SCALE   = 50e-6
THD_F0       = 100e3
THD_CYCLES   = 5                         # as keiva.post for the thd bench
T_FREQUENCY  = 100e3
GX_LOW       = 1e3                       # Hz, where 1/T reads r_GX
NOISE_BAND   = (1e3, 1e6)
BIAS_OP_TOL  = 10e-3                     # V, lone bias generator against the transient

AMPLITUDES   = (5e-6, 10e-6, 20e-6, 30e-6, 50e-6, 70e-6, 100e-6)
FREQUENCIES  = (10e3, 30e3, 100e3, 300e3, 1e6)

ERROR_LINE = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|interrupted due to error|"
                        r"timestep too small|no such command|unable to open|"
                        r"too (few|many) parameters for subcircuit", re.I)


# Integrated output noise of each source of an rppd instance (r3_cmc inside the
# kit's subcircuit). The instance's own total line is not used: for OSDI devices
# ngspice 45 prints the input-referred figure there.
RPPD_SOURCE = re.compile(r"onoise_total_[\w.]*\.xr\w*\.nr\d+_\S.*$")


class SimulationError(Exception):
    """A deck that did not run to its end."""


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def compose(deck, header, netlist):
    """The deck with the corner's header and cells ahead of it and its own
    includes resolved from its folder."""
    lines = Path(deck).read_text().splitlines()
    if not lines:
        raise SimulationError(f"{deck}: empty deck")
    out = [lines[0], f'.include "{header}"', f'.include "{netlist}"']
    for line in lines[1:]:
        found = re.match(r"\s*\.include\s+(\S+)\s*$", line, re.I)
        if found and not os.path.isabs(found.group(1).strip('"')):
            line = f'.include "{(Path(deck).parent / found.group(1).strip(chr(34))).resolve()}"'
        out.append(line)
    return "\n".join(out) + "\n"


def log_errors(text):
    return [line for line in text.splitlines() if ERROR_LINE.search(line)]


def start(name, folder, header, netlist):
    """ngspice on one deck of the bench, started and not waited for."""
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(compose(DECKS[name], header, netlist))
    with open(folder / f"{name}.log", "w") as stream:
        return subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=stream,
                                stderr=subprocess.STDOUT)


def finish(name, folder, process):
    """Wait for a deck started by start(); a non-zero exit or an error line fails it."""
    code = process.wait()
    log = Path(folder) / f"{name}.log"
    errors = log_errors(log.read_text(errors="replace"))
    if code != 0 or errors:
        first = errors[0] if errors else f"exit status {code}"
        raise SimulationError(f"{name}: ngspice failed ({first.strip()}), see {log}")


def run_all(folder, header, netlist):
    """The decks are independent, so they run side by side (the model deck and
    the THD deck take about the same time); every one is waited for before the
    first failure is raised."""
    running = {name: start(name, folder, header, netlist) for name in DECKS}
    failures = []
    for name, process in running.items():
        try:
            finish(name, folder, process)
        except SimulationError as error:
            failures.append(error)
    if failures:
        raise failures[0]


# ----------------------------------------------------------------------------
# Records
# ----------------------------------------------------------------------------

def read_tagged(path, tags, width):
    """Lines 'TAG NAME... VALUE' of width fields whose tag is in tags, as (fields, value)."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    records = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            if fields[0] not in tags or len(fields) != width:
                raise ValueError
            value = float(fields[-1])
        except ValueError:
            raise MeasureError(f"{path}:{number}: cannot parse '{line}'") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path}:{number}: not finite")
        records.append((fields[:-1], value))
    return records


def read_nodes(path):
    """model_nodes.txt: 'tran|op CASE NODE VALUE' lines."""
    table = {(kind, case, node.upper()): value
             for (kind, case, node), value in read_tagged(path, ("tran", "op"), 4)}
    if not table:
        raise MeasureError(f"{path}: empty")
    return table


def read_levels(path, tag):
    """'TAG NAME VALUE' lines, such as the bias lines of either deck."""
    return {name: value for (_, name), value in read_tagged(path, (tag,), 3)}


def check_pins(table):
    """Largest |op - tran| of the pinned copy, which must stay within PIN_LIMIT."""
    nodes = sorted({node for kind, _, node in table if kind == "tran"})
    cases = sorted({case for kind, case, _ in table if kind == "tran"})
    pinned, _, _ = pin_error(table, nodes, cases)
    if pinned > PIN_LIMIT:
        raise MeasureError(f"model: the pinned copy lies {1e3 * pinned:.2f} mV off the transient, "
                           f"more than {1e3 * PIN_LIMIT:g} mV")
    return pinned


def check_bias(stored, alone, tol=BIAS_OP_TOL):
    """The lone bias generator must sit where the follower's did."""
    if set(stored) != set(BIAS_LINES) or set(alone) != set(BIAS_LINES):
        raise MeasureError("model: bias lines missing from a record")
    for line in BIAS_LINES:
        if abs(alone[line] - stored[line]) > tol:
            raise MeasureError(f"model: lone bias generator gives {line} = {alone[line]:.4f} V, "
                               f"the follower {stored[line]:.4f} V")


def read_totals(path):
    """Integrated noise of model_noise_bias_devices.txt: {line: {vector: value}}."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: missing")
    blocks, current = {}, None
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        heading = re.match(r"line\s+(\w+)$", line.strip())
        value = re.match(r"\s*(\S.*?)\s*=\s*(\S+)\s*$", line)
        if heading:
            current = blocks.setdefault(heading.group(1), {})
        elif value and current is not None:
            try:
                current[value.group(1).lower()] = float(value.group(2))
            except ValueError:
                raise MeasureError(f"{path}:{number}: '{value.group(2)}' is not a number") from None
        else:
            raise MeasureError(f"{path}:{number}: cannot parse '{line}'")
    return blocks


def rppd_share(totals):
    """Share of the rppd resistors in the output noise power of one line, in %."""
    total = totals.get("onoise_total")
    if not total or total <= 0:
        raise MeasureError("rppd_share: no onoise_total")
    resistors = sum(value ** 2 for name, value in totals.items()
                    if RPPD_SOURCE.match(name))
    if resistors == 0:
        raise MeasureError("rppd_share: the rppd resistors make no noise")
    return 100.0 * resistors / total ** 2


def loop_record(folder, stem):
    """Loop gain by Tian's injections from STEM_v.txt and STEM_i.txt."""
    data_v = read_wrdata(Path(folder) / f"{stem}_v.txt")
    data_i = read_wrdata(Path(folder) / f"{stem}_i.txt")
    freq = data_v["frequency"]
    if freq.shape != data_i["frequency"].shape or np.any(freq != data_i["frequency"]):
        raise MeasureError(f"model: runs of {stem} differ in frequency")
    names_v = [name for name in data_v if name != "frequency"]
    names_i = [name for name in data_i if name != "frequency"]
    if len(names_v) != 2 or len(names_i) != 2:
        raise MeasureError(f"model: records of {stem} need a voltage and a current")
    return freq, tian_loop_gain(data_v[names_v[0]], data_v[names_v[1]],
                                data_i[names_i[0]], data_i[names_i[1]])


# ----------------------------------------------------------------------------
# Model from the block runs
# ----------------------------------------------------------------------------

def build(folder, temp_c):
    folder = Path(folder)
    tran = read_wrdata(folder / "model_tran.txt")
    t = tran["time"]
    ramp = (t >= RAMP[0]) & (t <= RAMP[1])
    if np.count_nonzero(ramp) < 50:
        raise MeasureError("model: the DC ramp holds too few points")
    u_t = model.thermal_voltage(temp_c)
    v = tran["vgx"][ramp]

    # Halves and their copies
    n_half, n_rms = model.fit_half(v, tran["in1"][ramp], +1, u_t)
    p_half, p_rms = model.fit_half(v, tran["ip1"][ramp], -1, u_t)
    model.fit_copy(n_half, tran["in1"][ramp], tran["in2"][ramp])
    model.fit_copy(p_half, tran["ip1"][ramp], tran["ip2"][ramp])
    r_in = float(np.polyfit(tran["in1"][ramp] - tran["ip1"][ramp], tran["vin"][ramp], 1)[0])

    # Offset of the input loop, from the zero hold
    zero = (t >= ZERO_HOLD[0]) & (t <= ZERO_HOLD[1])
    i_loop = float(np.mean(tran["in1"][zero] - tran["ip1"][zero] - tran["iin"][zero]))

    # GX node from the loop at zero input
    follower = model.Follower(n_half, p_half, c_gx=1.0, r_gx=math.inf, v_zero=0.0,
                              c_in=SENSOR_CAP, r_in=abs(r_in), i_loop=i_loop)
    follower.v_zero = float(follower.static_v(0.0)[0])
    freq, loop_zero = loop_record(folder, "model_loop_zero")
    gm_zero = float(follower.gm(follower.v_zero))
    follower.r_gx, follower.c_gx = model.gx_node(freq, loop_zero, gm_zero, GX_LOW, T_FREQUENCY)

    # Static loss at GX along the ramp, less the current into C_GX
    mirror = tran["in1"][ramp] - tran["ip1"][ramp]
    lost = tran["iin"][ramp] + i_loop - mirror - follower.c_gx * np.gradient(v, t[ramp])
    follower.loss = model.loss_table(v, lost)
    follower.v_zero = float(follower.static_v(0.0)[0])
    return follower, tran, {"fit_rms_n": n_rms, "fit_rms_p": p_rms, "i_loop_na": 1e9 * i_loop}


def transistor_figures(tran, vdd):
    t, iin, iout = tran["time"], tran["iin"], tran["iout"]
    copied = [window_mean(t, iout, *hold) for hold in (PLUS_HOLD, MINUS_HOLD, ZERO_HOLD)]
    applied = [window_mean(t, iin, *hold) for hold in (PLUS_HOLD, MINUS_HOLD, ZERO_HOLD)]
    gain = (copied[0] - copied[1]) / (applied[0] - applied[1]) - 1.0
    offset = copied[2] - applied[2]
    final = window_mean(t, iout, *WAKE_FINAL)
    before = EN_EDGE - 0.1e-6
    edge = before + crossing_time(t, tran["en"], before, vdd / 2, rising=True)
    wake = settle_time(t[t <= WAKE_FINAL[1]], iout[t <= WAKE_FINAL[1]], edge, final, 0.01 * abs(final))
    rsts = crossing_time(t, tran["rsts"], edge, vdd / 2, rising=False)
    return {"gain_err_tran_pct": 100 * gain, "offset_tran_na": 1e9 * offset,
            "wakeup_tran_us": 1e6 * wake}, rsts


def noise(folder):
    folder = Path(folder)
    core = read_wrdata(folder / "model_noise_core.txt")
    freq = core["frequency"]
    gain = core["onoise"] / (core["inoise"] * np.abs(LOAD_R / (1 + 2j * math.pi * freq * LOAD_R * LOAD_C)))
    lines = []
    for line in BIAS_LINES:
        transfer = read_wrdata(folder / f"model_line_{line}.txt")
        density = read_wrdata(folder / f"model_noise_{line}.txt")
        for record in (transfer, density):
            if record["frequency"].shape != freq.shape or np.any(record["frequency"] != freq):
                raise MeasureError(f"model: noise records of {line} differ in frequency")
        lines.append((transfer["itransfer"], density["onoise"]))
    total = model.input_noise(core["inoise"], lines, gain)
    share = rppd_share(read_totals(folder / "model_noise_bias_devices.txt").get("vbn", {}))
    spot = lambda f: float(np.interp(np.log10(f), np.log10(freq), total))
    return {
        "noise_10k_pa": 1e12 * spot(10e3),
        "noise_100k_pa": 1e12 * spot(100e3),
        "noise_rms_na": 1e9 * model.total_noise(freq, total, *NOISE_BAND),
        "noise_core_rms_na": 1e9 * model.total_noise(freq, core["inoise"], *NOISE_BAND),
        "rppd_share_vbn_pct": share,
    }, np.column_stack([freq, core["inoise"], total])


def figures(folder, temp_c, vdd):
    folder = Path(folder)
    follower, tran, fit = build(folder, temp_c)

    # Operating points of the copy and the lone bias generator
    pinned = check_pins(read_nodes(folder / "model_nodes.txt"))
    check_bias(read_levels(folder / "model_lines.txt", "line"),
               read_levels(folder / "model_bias_nodes.txt", "bias"))

    found = {
        "gain_err_pct": 100 * float(follower.gain_error()),
        "offset_na": 1e9 * follower.offset(),
        "centre_ua": 1e6 * follower.centre_current(),
        "c_gx_pf": 1e12 * follower.c_gx,
        "r_gx_mohm": 1e-6 * follower.r_gx,
        "pin_error_mv": 1e3 * pinned,
    }
    transistor, rsts = transistor_figures(tran, vdd)
    found.update(transistor)

    # Loop gain and poles at each level
    worst_gap = 0.0
    for case, level in CASES.items():
        freq, measured = loop_record(folder, f"model_loop_{case}")
        at = gain_at_db(freq, measured, T_FREQUENCY)
        predicted = 20 * math.log10(abs(follower.loop_gain(level, T_FREQUENCY)[0]))
        unity = model.unity_frequency(freq, measured)
        found[f"t_{case}_db"] = predicted
        found[f"t_{case}_tran_db"] = at
        found[f"fu_{case}_mhz"] = 1e-6 * unity
        found[f"pm_{case}_deg"] = phase_margin_deg(freq, measured.real, measured.imag)
        worst_gap = max(worst_gap, abs(predicted - at))
    found["t_gap_db"] = worst_gap

    # Wake-up: the reset sequence, then the slowest loop at +10 uA
    unity = {loop: model.unity_frequency(*loop_record(folder, f"model_wake_{loop}"))
             for loop in WAKE_LOOPS}
    unity["gx"] = 1e6 * found["fu_plus10_mhz"]
    found["wakeup_us"] = 1e6 * model.settle_after_release(rsts, unity.values())
    found["fu_slowest_mhz"] = 1e-6 * min(unity.values())

    # Distortion
    thd_amplitude = follower.thd(AMPLITUDES, THD_F0)
    thd_frequency = [follower.thd([FULL_SCALE], f)[0] for f in FREQUENCIES]
    found["thd_db"] = thd_amplitude[AMPLITUDES.index(FULL_SCALE)]
    record = read_wrdata(folder / "thd.txt")
    found["thd_tran_db"] = thd_db(record["time"], record["iout"], THD_F0, THD_CYCLES)
    found["thd_delta_db"] = abs(found["thd_db"] - found["thd_tran_db"])
    for amplitude, value in zip(AMPLITUDES, thd_amplitude):
        found[f"thd_{round(amplitude * 1e6)}u_db"] = value
    for frequency, value in zip(FREQUENCIES, thd_frequency):
        found[f"thd_{round(frequency / 1e3)}k_db"] = value

    noise_figures, spectrum = noise(folder)
    found.update(noise_figures)
    found.update(fit)

    # Curves for the datasheet, from the model
    np.savetxt(folder / "model_thd_amplitude.txt", np.column_stack([AMPLITUDES, thd_amplitude]),
               header="amplitude_a thd_db (model)")
    np.savetxt(folder / "model_thd_frequency.txt", np.column_stack([FREQUENCIES, thd_frequency]),
               header="frequency_hz thd_db (model, 50 uA)")
    np.savetxt(folder / "model_noise.txt", spectrum, header="frequency_hz core_a_rthz total_a_rthz")
    return found


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        temp_c = float(os.environ["SIGNOFF_TEMP"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"model: environment of a signoff command is missing or wrong ({error})", file=sys.stderr)
        return 2
    try:
        run_all(folder, header, netlist)
        found = figures(folder, temp_c, vdd)
    except (SimulationError, MeasureError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
