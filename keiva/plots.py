# ----------------------------------------------------------------------------
# plots.py -- datasheet figures from bench and model runs
# ----------------------------------------------------------------------------

import argparse
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure
from matplotlib.ticker import NullFormatter

from keiva import post, sweep
from keiva.measure import (MeasureError, crossing_time, settle_time, thd_db,
                           window_mean)

ROOT      = Path(__file__).resolve().parent.parent
CONFIG    = "signoff/keiva.toml"
LIMITS    = ROOT / "signoff" / "keiva.limits.toml"
RUNS      = ROOT / "build" / "plots"
TARGET    = ROOT / "doc" / "plots"
SENSORCAP = ROOT / "doc" / "sweeps" / "sensorcap.rst"

SIZE         = (6.4, 4.2)      # in, at DPI
DPI          = 100
CAPTION_SIZE = 6.5
GENERATOR    = "keiva/plots.py"

THD_AMPLITUDES  = ("5u", "10u", "20u", "50u", "100u")
AMPLITUDE_SHARE = 0.1          # I(IN) swing against the amplitude of its case
WAKEUP_CORNERS  = ("tt", "ss_cold", "ff_hot")
WAKEUP_SPAN     = (-0.5e-6, 8e-6)
ZOOM            = 0.04         # of the settled current, each side
CORE            = "extracted mirror core and input loop, rest schematic"
COLOURS         = {"tt": "tab:blue", "ss_cold": "tab:orange", "ff_hot": "tab:red"}

# Runs, each in RUNS/NAME
RUN_PLAN = {
    "model":      dict(bench="model", corners=("tt",), at=None),
    "thd":        dict(bench="thd", corners=("tt",), at="amp=" + ",".join(THD_AMPLITUDES)),
    "compliance": dict(bench="compliance", corners=("ss_cold",), at=None),
    "wakeup":     dict(bench="wakeup", corners=WAKEUP_CORNERS, at=None),
}

SPICE_VALUE = re.compile(r"^([-+]?\d+(?:\.\d*)?(?:e[-+]?\d+)?)([fpnumk]?)$", re.I)
SCALES = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}


class PlotError(Exception):
    pass


# ============================================================================
# Runs and records
# ============================================================================
def command(name):
    plan = RUN_PLAN[name]
    words = ["signoff", "sim", CONFIG, plan["bench"], "--corner", ",".join(plan["corners"])]
    if plan["at"]:
        words += ["--at", plan["at"]]
    return words


def spice_value(text):
    match = SPICE_VALUE.match(text.strip())
    if not match:
        raise PlotError(f"'{text}' is not a SPICE number")
    return float(match.group(1)) * SCALES[match.group(2).lower()]


def run_folder(runs, name, case):
    """Folder of one case of a run, which must exist and hold no failed simulation."""
    folder = Path(runs) / name / "spec" / RUN_PLAN[name]["bench"] / case
    if not folder.is_dir():
        raise PlotError(f"{folder}: no such run (make plots runs it)")
    for log in ("run.log", "command.log"):
        path = folder / log
        if path.is_file():
            failure = sweep.FAILED_RUN.search(path.read_text(errors="replace"))
            if failure:
                raise PlotError(f"{path}: the run failed ({failure.group(0)})")
    return folder


def read_columns(path, count):
    """Rows of a numeric table with '#' comments, such as numpy.savetxt writes."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: missing")
    rows = []
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        fields = line.split()
        if len(fields) != count:
            raise PlotError(f"{path}:{number}: {len(fields)} columns where {count} are expected")
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise PlotError(f"{path}:{number}: cannot parse '{line.strip()}'") from None
        if not all(math.isfinite(value) for value in row):
            raise PlotError(f"{path}:{number}: not finite")
        rows.append(row)
    if len(rows) < 2:
        raise PlotError(f"{path}: {len(rows)} rows, a curve needs two or more")
    return np.array(rows)


def limit(name, side, path=LIMITS):
    with open(path, "rb") as handle:
        rows = tomllib.load(handle).get("spec", [])
    for row in rows:
        if row.get("name") == name and side in row:
            return float(row[side])
    raise PlotError(f"{path}: no {side} in the row {name}")


def corner_vdd(corner, path=LIMITS):
    with open(path, "rb") as handle:
        corners = tomllib.load(handle).get("corner", [])
    for entry in corners:
        if entry.get("name") == corner:
            return float(entry["vdd"])
    raise PlotError(f"{path}: no corner {corner}")


# ============================================================================
# Figures of the records
# ============================================================================
def model_thd(path):
    table = read_columns(path, 2)
    amplitude, thd = table[:, 0], table[:, 1]
    if np.any(amplitude <= 0) or np.any(np.diff(amplitude) <= 0):
        raise PlotError(f"{path}: amplitudes must be positive and rise")
    return amplitude, thd


def transistor_thd(folder, amplitude):
    """THD in dB of I(OUT) over the last cycles, after checking that I(IN) swings amplitude."""
    data = post.record(Path(folder) / "thd.txt")
    t = data["time"]
    last = t >= t[-1] - post.THD_CYCLES / post.THD_F0
    swing = 0.5 * float(np.ptp(data["iin"][last]))
    if abs(swing - amplitude) > AMPLITUDE_SHARE * amplitude:
        raise PlotError(f"{folder}: I(IN) swings {swing * 1e6:.3g} uA, "
                        f"not the {amplitude * 1e6:.3g} uA of its case")
    return thd_db(t, data["iout"], post.THD_F0, post.THD_CYCLES)


def wakeup_trace(folder, vdd):
    """Record of the wakeup bench on a time base from EN rising, with its final value and settling."""
    data = post.record(Path(folder) / "wakeup.txt")
    t, iout = data["time"], data["iout"]
    edge = crossing_time(t, data["v(ens)"], t[0], vdd / 2, rising=True) + t[0]
    final = window_mean(t, iout, *post.WAKEUP_FINAL)
    settle = settle_time(t, iout, edge, final, post.SETTLE_TOL * abs(final))
    return dict(time=t - edge, iout=iout, enable=data["v(ens)"], ready=data["v(rdy)"],
                final=final, settle=settle)


def read_sweep_table(path):
    """Header and rows of a generated sweep table, cells cut at the columns of its rules."""
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: missing")
    lines = path.read_text(errors="replace").splitlines()
    rules = [number for number, line in enumerate(lines) if re.fullmatch(r"=+( +=+)+", line)]
    if len(rules) != 3 or rules[1] != rules[0] + 2:
        raise PlotError(f"{path}: no table of three rules")
    starts = [match.start() for match in re.finditer(r"=+", lines[rules[0]])]

    def cells(line):
        ends = starts[1:] + [None]
        return [line[start:end].strip() for start, end in zip(starts, ends)]

    header = cells(lines[rules[0] + 1])
    rows = {}
    for line in lines[rules[1] + 1:rules[2]]:
        row = cells(line)
        if not row[0]:
            raise PlotError(f"{path}: row without a label: '{line}'")
        rows[row[0]] = row[1:]
    return header[1:], rows


def table_number(text, where):
    match = re.fullmatch(r"(?:[<>]=\s*)?([-+]?\d+(?:\.\d*)?(?:e[-+]?\d+)?)(?: \(miss\))?", text)
    if not match:
        raise PlotError(f"{where}: '{text}' is not a figure")
    return float(match.group(1))


def sensorcap_margins(path, labels):
    """Phase margins by corner and sensor capacitance (F), and the bar, from the sensorcap table."""
    target = sweep.TARGETS["sensorcap"]
    header, rows = read_sweep_table(path)
    capacitances = [spice_value(value) for value in target["at"].split("=", 1)[1].split(",")]
    curves = {}
    bar = None
    for label in labels:
        if label not in rows:
            raise PlotError(f"{path}: no row '{label}'")
        row = rows[label]
        if len(row) != len(header):
            raise PlotError(f"{path}: row '{label}' holds {len(row)} cells under {len(header)} columns")
        cells = dict(zip(header, row))
        bar = table_number(cells.pop("Bar", ""), f"{path}: bar of '{label}'")
        curves[label] = {}
        for corner in target["corners"]:
            values = []
            for capacitance in capacitances:
                case = f"{corner}_csen_{capacitance * 1e12:g}p"
                if case not in cells:
                    raise PlotError(f"{path}: no column {case}")
                values.append(table_number(cells[case], f"{path}: {label} at {case}"))
            curves[label][corner] = np.array(values)
    return np.array(capacitances), curves, bar


# ============================================================================
# Drawing
# ============================================================================
def sheet(rows=1, columns=1, **options):
    figure = Figure(figsize=SIZE)
    FigureCanvasAgg(figure)
    return figure, figure.subplots(rows, columns, **options)


def save(figure, path, caption, source):
    figure.text(0.01, 0.012, caption, fontsize=CAPTION_SIZE, color="0.3", va="bottom")
    figure.tight_layout(rect=(0, 0.045 * (caption.count("\n") + 1), 1, 1))
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=DPI, metadata={"Comment": f"Generated by {GENERATOR} from {source}"})
    print(f"wrote {path.relative_to(ROOT) if path.is_relative_to(ROOT) else path} "
          f"({path.stat().st_size // 1024} kB)")


def draw_thd_amplitude(runs, target):
    model_file = run_folder(runs, "model", "tt") / "model_thd_amplitude.txt"
    model_amplitude, model_db = model_thd(model_file)
    points = []
    for text in THD_AMPLITUDES:
        amplitude = spice_value(text)
        points.append((amplitude, transistor_thd(run_folder(runs, "thd", f"tt_amp_{text}"), amplitude)))
    bar = limit("thd_50u", "max")

    figure, axes = sheet()
    axes.semilogx(model_amplitude * 1e6, model_db, ".-", color="tab:blue", label="model")
    axes.semilogx([a * 1e6 for a, _ in points], [d for _, d in points], "o", color="tab:orange",
                  label="transistors")
    for amplitude, value in points:
        axes.annotate(f"{value:.1f}", (amplitude * 1e6, value), textcoords="offset points",
                      xytext=(0, 7), ha="center", fontsize=7)
    axes.plot([post.FULL_SCALE * 1e6], [bar], "v", color="tab:red", label=f"limit at 50 uA, {bar:g} dB")
    ticks = [amplitude * 1e6 for amplitude, _ in points]
    axes.set_xticks(ticks, [f"{tick:g}" for tick in ticks])
    axes.xaxis.set_minor_formatter(NullFormatter())
    axes.margins(y=0.1)
    axes.set_xlabel("input amplitude (uA)")
    axes.set_ylabel(f"THD of I(OUT), last {post.THD_CYCLES} cycles (dB)")
    axes.set_title("THD against amplitude, 100 kHz, tt", fontsize=10)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=8)
    caption = (f"Transistors: {' '.join(command('thd'))} ({CORE}).\n"
               f"Model: {' '.join(command('model'))} (keiva/model.py with parameters from block runs "
               "of the extracted core).")
    save(figure, target / "thd_amplitude.png", caption, "the thd and model runs at tt")
    return {f"thd_{text}_db": value for text, (_, value) in zip(THD_AMPLITUDES, points)}


def draw_compliance(runs, target):
    vdd = corner_vdd("ss_cold")
    data = post.record(run_folder(runs, "compliance", "ss_cold") / "compliance.txt")
    sweeps = post.compliance_sweeps(data, vdd)
    bar = limit("compliance", "min")

    figure, panels = sheet(1, 2, sharex=True)
    found = {}
    for axes, (label, (vout, iout)), title in zip(panels, sweeps.items(), ("+10 uA", "-10 uA")):
        span, reference = post.compliance_span(vout, iout, vdd / 2)
        found[f"span_{label}_v"] = span
        band = post.SETTLE_TOL * abs(reference)
        axes.axhspan((reference - band) * 1e6, (reference + band) * 1e6, color="tab:green", alpha=0.2,
                     label="1 % of mid-supply value")
        axes.plot(vout, iout * 1e6, color="tab:blue", label=f"span {span:.2f} V")
        axes.axvline(vdd / 2, color="0.5", linewidth=0.8, linestyle=":")
        zoom = ZOOM * abs(reference) * 1e6
        axes.set_ylim(reference * 1e6 - zoom, reference * 1e6 + zoom)
        axes.set_xlim(0, vdd)
        axes.set_title(f"{title} input", fontsize=10)
        axes.set_xlabel("V(OUT) (V)")
        axes.grid(True, alpha=0.3)
        axes.legend(fontsize=7, loc="lower center")
    panels[0].set_ylabel("I(OUT) (uA)")
    figure.suptitle(f"Output compliance at ss_cold, VDD = {vdd:g} V, span of at least {bar:g} V required",
                    fontsize=10)
    caption = f"{' '.join(command('compliance'))} ({CORE}), V(OUT) swept at 50 mV/us."
    save(figure, target / "compliance.png", caption, "the compliance run at ss_cold")
    return found


def draw_wakeup(runs, target):
    traces = {corner: wakeup_trace(run_folder(runs, "wakeup", corner), corner_vdd(corner))
              for corner in WAKEUP_CORNERS}
    bar = limit("wakeup", "max")

    figure, (whole, zoom, logic) = sheet(3, 1, sharex=True, height_ratios=(1, 1.4, 0.8))
    finals = []
    for corner, trace in traces.items():
        colour = COLOURS[corner]
        keep = (trace["time"] >= WAKEUP_SPAN[0]) & (trace["time"] <= WAKEUP_SPAN[1])
        time = trace["time"][keep] * 1e6
        iout = trace["iout"][keep] * 1e6
        final = trace["final"] * 1e6
        band = post.SETTLE_TOL * abs(final)
        finals.append(final)
        whole.plot(time, iout, color=colour, linewidth=0.9)
        zoom.axhspan(final - band, final + band, color=colour, alpha=0.15)
        zoom.plot(time, iout, color=colour, linewidth=0.9,
                  label=f"{corner}, within 1 % after {trace['settle'] * 1e6:.2f} us")
        zoom.plot([trace["settle"] * 1e6], [np.interp(trace["settle"], trace["time"], trace["iout"]) * 1e6],
                  "o", color=colour, markersize=4)
        logic.plot(time, trace["enable"][keep], color=colour, linestyle=":")
        logic.plot(time, trace["ready"][keep], color=colour)

    # Zoom on the bands
    middle = float(np.mean(finals))
    zoom.set_ylim(middle * (1 - ZOOM), middle * (1 + ZOOM))
    zoom.axvline(bar, color="tab:red", linestyle="--", linewidth=0.8, label=f"limit {bar:g} us")
    zoom.legend(fontsize=6.5, loc="lower right")

    whole.set_title("Wake-up from EN at 10 uA input", fontsize=10)
    whole.set_ylabel("I(OUT) (uA)", fontsize=8)
    zoom.set_ylabel("I(OUT), 1 % bands", fontsize=8)
    logic.set_ylabel("EN (dotted),\nRDY (V)", fontsize=8)
    logic.set_xlabel("time after EN rises (us)")
    logic.set_xlim(WAKEUP_SPAN[0] * 1e6, WAKEUP_SPAN[1] * 1e6)
    for axes in (whole, zoom, logic):
        axes.grid(True, alpha=0.3)
        axes.tick_params(labelsize=8)
    caption = f"{' '.join(command('wakeup'))} ({CORE})."
    save(figure, target / "wakeup.png", caption, "the wakeup runs at tt, ss_cold and ff_hot")
    found = {f"t_settle_{corner}_us": trace["settle"] * 1e6 for corner, trace in traces.items()}
    for corner, trace in traces.items():
        after = trace["time"] >= 0
        found[f"iout_peaks_{corner}_ua"] = [1e6 * trace["iout"][after].min(), 1e6 * trace["iout"][after].max()]
    return found


def draw_pm_sensorcap(table, target):
    least, input_loop = "least phase margin, deg", "input loop at -50 uA, deg"
    capacitances, curves, bar = sensorcap_margins(table, (least, input_loop))
    spec = sweep.TARGETS["sensorcap"]

    figure, axes = sheet()
    for corner in spec["corners"]:
        colour = COLOURS[corner]
        axes.semilogx(capacitances * 1e12, curves[least][corner], "o-", color=colour,
                      label=f"{corner}, least of every loop and case")
        axes.semilogx(capacitances * 1e12, curves[input_loop][corner], "s--", color=colour, markersize=4,
                      label=f"{corner}, input loop at -50 uA")
    axes.axhline(bar, color="tab:red", linewidth=1.2, label=f"limit {bar:g} deg")
    axes.set_xticks(capacitances * 1e12, [f"{value * 1e12:g}" for value in capacitances])
    axes.xaxis.set_minor_formatter(NullFormatter())
    axes.set_xlabel("sensor capacitance csen (pF)")
    axes.set_ylabel("phase margin (deg)")
    axes.set_title("Phase margin against sensor capacitance", fontsize=10)
    axes.grid(True, which="both", alpha=0.3)
    axes.legend(fontsize=7)
    caption = (f"make sensorcap: signoff sim {sweep.CONFIG} {' '.join(spec['benches'])} --corner "
               f"{','.join(spec['corners'])} --at {spec['at']}\n({CORE}), figures of "
               f"{table.relative_to(ROOT) if table.is_relative_to(ROOT) else table}.")
    save(figure, target / "pm_sensorcap.png", caption, f"{table.name}, written by make sensorcap")
    return {f"{key}_{corner}": list(values) for key, group in (("pm_min", curves[least]),
            ("pm_gx_minus", curves[input_loop])) for corner, values in group.items()}


FIGURES = {
    "thd_amplitude": lambda args: draw_thd_amplitude(args.runs, args.target),
    "compliance":    lambda args: draw_compliance(args.runs, args.target),
    "wakeup":        lambda args: draw_wakeup(args.runs, args.target),
    "pm_sensorcap":  lambda args: draw_pm_sensorcap(args.table, args.target),
}


# ============================================================================
# Command line
# ============================================================================
def run_all(runs):
    failed = []
    for name in RUN_PLAN:
        words = command(name) + ["-j", "1", "--out", str(Path(runs) / name)]
        print(" ".join(words), flush=True)
        if subprocess.run(words, cwd=ROOT, check=False).returncode != 0:
            failed.append(name)
    return failed


def main(argv=None):
    parser = argparse.ArgumentParser(description="datasheet figures from bench and model runs")
    parser.add_argument("--run", action="store_true", help="run the benches first, one at a time")
    parser.add_argument("--only", action="append", choices=sorted(FIGURES), help="draw this figure only")
    parser.add_argument("--runs", type=Path, default=RUNS)
    parser.add_argument("--table", type=Path, default=SENSORCAP)
    parser.add_argument("--target", type=Path, default=TARGET)
    args = parser.parse_args(argv)

    if args.run:
        for name in run_all(args.runs):
            print(f"plots: the {name} run exited non-zero, its figure is drawn only from whole records",
                  file=sys.stderr)

    errors = 0
    for name in args.only or FIGURES:
        try:
            found = FIGURES[name](args)
        except (PlotError, MeasureError, KeyError) as error:
            print(f"plots: {name}: {error}", file=sys.stderr)
            errors += 1
            continue
        for key, value in found.items():
            shown = ", ".join(f"{v:.4g}" for v in value) if isinstance(value, list) else f"{value:.4g}"
            print(f"  {key} = {shown}")
    return 1 if errors else 0


if __name__ == "__main__":
    sys.exit(main())
