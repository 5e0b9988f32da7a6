# ----------------------------------------------------------------------------
# seqtb.py -- sequencer bench and reset test in Icarus
# ----------------------------------------------------------------------------

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL  = ROOT / "rtl" / "keiva_selftest.sv"

# Figure, bench
BENCHES = [
    ("failures",        ROOT / "benches" / "logic" / "seqtb.sv"),
    ("unknown_outputs", ROOT / "benches" / "logic" / "reset_tb.sv"),
]


class BenchError(Exception):
    pass


def read_figure(text, name):
    """The count printed once as 'name = N' in a simulation log."""
    values = re.findall(rf"^[ \t]*{re.escape(name)}[ \t]*=(.*)$", text, re.MULTILINE)
    if not values:
        raise BenchError(f"no '{name} =' line")
    if len(values) > 1:
        raise BenchError(f"{len(values)} '{name} =' lines")
    value = values[0].strip()
    if not re.fullmatch(r"[0-9]+", value):
        raise BenchError(f"garbled figure: {name} = {value!r}")
    return int(value)


def run_logged(command, log):
    result = subprocess.run(command, cwd=ROOT, stdout=subprocess.PIPE,
                            stderr=subprocess.STDOUT, text=True, check=False)
    log.write_text(" ".join(command) + "\n" + result.stdout)
    return result


def simulate(bench, rtl, folder):
    """Compiles and runs one bench; returns what vvp printed."""
    image = folder / f"{bench.stem}.vvp"
    image.unlink(missing_ok=True)

    built = run_logged(["iverilog", "-g2012", "-o", str(image), str(bench), str(rtl)],
                       folder / f"{bench.stem}.compile.log")
    if built.returncode != 0 or not image.exists():
        first = built.stdout.strip().splitlines()[:1]
        raise BenchError(f"iverilog failed on {bench.name} (exit {built.returncode}): "
                         + (first[0] if first else "no message"))

    ran = run_logged(["vvp", "-n", str(image)], folder / f"{bench.stem}.log")
    if ran.returncode != 0:
        raise BenchError(f"vvp failed on {bench.name} (exit {ran.returncode})")
    return ran.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(description="sequencer bench and reset test in Icarus")
    parser.add_argument("--rtl", type=Path, default=RTL, help="sequencer source")
    parser.add_argument("--folder", type=Path, help="run folder (default: $SIGNOFF_DIR, else build/logic)")
    args = parser.parse_args(argv)

    folder = args.folder or Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic")
    folder.mkdir(parents=True, exist_ok=True)
    rtl = args.rtl.resolve()

    # A figure that can't be read is left out, and the exit status says so
    status = 0
    for name, bench in BENCHES:
        try:
            value = read_figure(simulate(bench, rtl, folder), name)
        except (BenchError, OSError) as error:
            print(f"seqtb: {error}", file=sys.stderr)
            status = 1
            continue
        print(f"{name} = {value}")
    return status


if __name__ == "__main__":
    sys.exit(main())
