# ----------------------------------------------------------------------------
# sweep.py -- crossings, mismatch and long runs as datasheet tables
# ----------------------------------------------------------------------------

import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CONFIG = "sweeps/keiva_sweeps.toml"
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")
FAILED_RUN = re.compile(r"simulation\(s\) aborted|Timestep too small|^Error:", re.MULTILINE)

# ============================================================================
# Targets
# ============================================================================
CROSSINGS = ["ss_cold_hv", "ss_hot_lv", "tt_hot_lv", "ff_hot_lv", "sf_cold_lv", "sf_hot_lv",
             "fs_cold_lv", "fs_hot_lv", "ss_cold_pbcs", "ff_hot_pwcs"]

TARGETS = {
    "crossings": dict(
        benches=["function", "stability", "startup"], corners=CROSSINGS, at=None, samples=None,
        title="Crossings of process, supply, temperature and passives",
        figures=[("function", "copy_err_pct", "copy error, % of 50 uA", "max", 2),
                 ("function", "inject_plus_ua", "injector +, uA", "range", (40, 60)),
                 ("function", "inject_minus_ua", "injector -, uA", "range", (-60, -40)),
                 ("stability", "pm_min_deg", "least phase margin, deg", "min", 45),
                 ("stability", "t0_db", "input loop gain at 100 kHz, dB", "min", 34),
                 ("startup", "t_bias_us", "bias start, us", "max", 2),
                 ("startup", "centre_ramp_ua", "centre after ramp, uA", "range", (2.5, 10)),
                 ("startup", "copy_err_ramp_pct", "copy after ramp, %", "max", 2)]),
    "sensorcap": dict(
        benches=["stability", "thd", "step"], corners=["tt", "ss_cold"],
        at="csen=2p,5p,10p,22p,47p,100p,220p,470p,1000p", samples=None,
        title="Phase margin, THD and step response against sensor capacitance",
        figures=[("stability", "pm_min_deg", "least phase margin, deg", "min", 45),
                 ("stability", "pm_gx_minus_deg", "input loop at -50 uA, deg", "min", 45),
                 ("stability", "t0_db", "input loop gain at 100 kHz, dB", "min", 34),
                 ("thd", "thd_db", "THD at 50 uA, 100 kHz, dB", "max", -40),
                 ("step", "overshoot_pct", "step overshoot, %", "none", None),
                 ("step", "t_settle_us", "step settling to 1 % of 50 uA, us", "max", 10)]),
    "mismatch": dict(
        benches=["function", "gain"], corners=["tt"], at=None, samples=30,
        title="Mismatch, 30 fixed-seed samples at tt",
        figures=[("function", "copy_err_pct", "copy error, % of 50 uA", "max", 2),
                 ("function", "inject_plus_ua", "injector +, uA", "range", (40, 60)),
                 ("gain", "gain_err_pct", "gain error, %", "range", (-2, 2)),
                 ("gain", "offset_ua", "offset at zero input, uA", "range", (-1, 1))]),
    "ramps": dict(
        benches=["ramp"], corners=["tt", "ss_cold", "ff_hot", "ff_cold_hv", "ss_hot_lv"],
        at="tramp=1u,10u,100u,1m", samples=None, by_case=True,
        title="Power-on by a supply ramp with EN high",
        figures=[("ramp", "iq_ua", "I(VDD), uA", "none", None),
                 ("ramp", "centre_ua", "I(MP1), uA", "range", (2.5, 10)),
                 ("ramp", "copy_err_pct", "copy, %", "max", 2),
                 ("ramp", "release_short_mv", "short, mV", "none", None),
                 ("ramp", "ready_us", "RDY, us", "none", None),
                 ("ramp", "releases", "releases", "none", None)]),
    "powerdown": dict(
        benches=["powerdown"], corners=["ff_hot"], at=None, samples=None,
        title="Power-down current over 1 ms at ff_hot",
        figures=[("powerdown", name, label, "none", None) for name, label in (
            ("ipd_10us_na", "10 us after EN falls, nA"), ("ipd_100us_na", "100 us after, nA"),
            ("ipd_1ms_na", "1 ms after, nA"), ("ipd_wake_na", "keiva_wake, nA"),
            ("ipd_bias_na", "keiva_bias, nA"), ("ipd_inl_na", "keiva_inloop, nA"),
            ("ipd_pcor_na", "keiva_pcore, nA"), ("ipd_pcas_na", "keiva_pcas, nA"),
            ("ipd_ncas_na", "keiva_ncas, nA"), ("ipd_inj_na", "keiva_inject, nA"),
            ("iout_pd_na", "from the load into OUT, nA"))]),
    "centre": dict(
        benches=["centre"], corners=["tt", "ff_hot"], at=None, samples=None,
        title="Class-AB centre after a 60 mV supply drop",
        figures=[("centre", name, label, "none", None) for name, label in (
            ("centre_before_ua", "I(MP1) before, uA"), ("centre_after_ua", "I(MP1) after, uA"),
            ("centre_step_pct", "step, %"), ("centre_500us_ua", "I(MP1) 0.5 ms later, uA"),
            ("centre_2ms_ua", "I(MP1) 2 ms later, uA"), ("recovered_2ms_pct", "recovered in 2 ms, %"))]),
}


class SweepError(Exception):
    pass


# ============================================================================
# Figures of one run
# ============================================================================
def run_figures(folder):
    """Every 'name = number' line that a run's deck or post printed."""
    folder = Path(folder)
    logs = [folder / "run.log", folder / "post.log"]
    if not logs[0].is_file():
        raise SweepError(f"{folder}: no run.log")
    failure = FAILED_RUN.search(logs[0].read_text(errors="replace"))
    if failure:
        raise SweepError(f"{folder}: the run failed ({failure.group(0)})")
    figures = {}
    for log in logs:
        if not log.is_file():
            continue
        for line in log.read_text(errors="replace").splitlines():
            match = FIGURE_LINE.match(line)
            if not match:
                continue
            try:
                value = float(match.group(2))
            except ValueError:
                continue
            if math.isfinite(value):
                figures[match.group(1)] = value
    return figures


def case_folders(out, bench):
    folder = Path(out) / "spec" / bench
    if not folder.is_dir():
        raise SweepError(f"{folder}: the bench did not run")
    return sorted(path for path in folder.iterdir() if path.is_dir())


def worst(values, kind):
    """The value that lies nearest its bar's wrong side."""
    if not values:
        raise SweepError("worst: no values")
    if kind == "max":
        return max(values)
    if kind == "min":
        return min(values)
    raise SweepError(f"worst: no worst for a bar of kind {kind}")


def meets(value, kind, bar):
    if kind == "max":
        return value <= bar
    if kind == "min":
        return value >= bar
    if kind == "range":
        return bar[0] <= value <= bar[1]
    return True


# ============================================================================
# Tables
# ============================================================================
def table(target, out):
    spec = TARGETS[target]
    rows = {}
    for bench in spec["benches"]:
        for folder in case_folders(out, bench):
            if bool(spec["samples"]) != ("_sample_" in folder.name):
                continue
            if not spec["at"] and re.sub(r"_sample_\d+$", "", folder.name) not in spec["corners"]:
                continue    # a row's own condition (temp, vdd, csen) run beside the target's corners
            try:
                rows.setdefault(folder.name, {})[bench] = run_figures(folder)
            except SweepError as error:
                print(f"sweep: {error}", file=sys.stderr)
                rows.setdefault(folder.name, {})[bench] = {}
    lines = []
    if spec["samples"]:
        header = ["Figure", "Samples", "Mean", "Sigma", "Worst", "Misses", "Bar"]
        lines.append(header)
        for bench, name, label, kind, bar in spec["figures"]:
            values = [case[bench][name] for case in rows.values() if bench in case and name in case[bench]]
            if len(values) < spec["samples"]:
                raise SweepError(f"{target}: {len(values)} of {spec['samples']} samples gave {bench}.{name}")
            low_or_high = [worst(values, "max"), worst(values, "min")] if kind == "range" else [worst(values, kind)]
            shown = " / ".join(f"{v:.4g}" + ("" if meets(v, kind, bar) else " (miss)") for v in low_or_high)
            misses = sum(not meets(value, kind, bar) for value in values)
            lines.append([label, str(len(values)), f"{np.mean(values):.4g}", f"{np.std(values, ddof=1):.3g}",
                          shown, str(misses), bar_text(kind, bar)])
        return spec["title"], lines
    cases = sorted(rows)
    if spec.get("by_case"):
        return spec["title"], case_rows(spec, rows)
    lines.append(["Figure", "Bar"] + cases)
    for bench, name, label, kind, bar in spec["figures"]:
        cells = []
        for case in cases:
            value = rows[case].get(bench, {}).get(name)
            if value is None:
                cells.append("no value")
            else:
                cells.append(f"{value:.4g}" + ("" if meets(value, kind, bar) else " (miss)"))
        lines.append([label, bar_text(kind, bar)] + cells)
    return spec["title"], lines


def case_order(spec, names):
    """Cases in the order of the target's corners, then of its parameter values."""
    param, values = spec["at"].split("=")
    order = [f"{corner}_{param}_{value}" for corner in spec["corners"] for value in values.split(",")]
    known = [name for name in order if name in names]
    return known + sorted(set(names) - set(known))


def case_rows(spec, rows):
    """One line a case, one column a figure, misses marked as in the other tables."""
    header = ["Case"]
    for bench, name, label, kind, bar in spec["figures"]:
        header.append(label if kind == "none" else f"{label} ({bar_text(kind, bar)})")
    lines = [header]
    for case in case_order(spec, rows):
        cells = [case]
        for bench, name, label, kind, bar in spec["figures"]:
            value = rows[case].get(bench, {}).get(name)
            if value is None:
                cells.append("no value")
            else:
                cells.append(f"{value:.4g}" + ("" if meets(value, kind, bar) else " (miss)"))
        lines.append(cells)
    return lines


def bar_text(kind, bar):
    return {"max": lambda: f"<= {bar}", "min": lambda: f">= {bar}",
            "range": lambda: f"{bar[0]} to {bar[1]}", "none": lambda: ""}[kind]()


def rst(title, lines, command):
    widths = [max(len(row[k]) for row in lines) for k in range(len(lines[0]))]
    rule = "  ".join("=" * width for width in widths)
    text = [f".. Generated by keiva/sweep.py ({command}); do not edit.", "",
            title, "=" * len(title), "",
            f"The table below was written by ``{command}``, from transistor-level runs of the",
            "schematic with the drawn core and input loop extracted, on this machine. A case marked 'no value'",
            "gave no figure, and '(miss)' marks a figure outside the bar shown.", "", rule]
    for index, row in enumerate(lines):
        text.append("  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip())
        if index == 0:
            text.append(rule)
    text.append(rule)
    return "\n".join(text) + "\n"


# ============================================================================
# Command line
# ============================================================================
def main(argv=None):
    parser = argparse.ArgumentParser(description="crossings, mismatch and long runs")
    parser.add_argument("target", choices=sorted(TARGETS))
    parser.add_argument("-j", "--jobs", default="4")
    parser.add_argument("--table-only", action="store_true", help="write the table from an earlier run")
    args = parser.parse_args(argv)
    spec = TARGETS[args.target]
    out = ROOT / "build" / "sweeps" / args.target
    command = ["signoff", "sim", CONFIG, *spec["benches"], "--corner", ",".join(spec["corners"]),
               "-j", args.jobs, "--out", str(out)]
    if spec["at"]:
        command += ["--at", spec["at"]]
    command += ["--samples", str(spec["samples"] or 0)]
    if not args.table_only:
        print(" ".join(command), flush=True)
        subprocess.run(command, cwd=ROOT, check=False)
    try:
        title, lines = table(args.target, out)
    except SweepError as error:
        print(f"sweep: {error}", file=sys.stderr)
        return 1
    target = ROOT / "doc" / "sweeps" / f"{args.target}.rst"
    target.parent.mkdir(exist_ok=True)
    target.write_text(rst(title, lines, f"make {args.target}"))
    print(f"wrote {target.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
