#!/usr/bin/env python3

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "sequencer.sv"
LOGIC = ROOT / "tests" / "logic"

# TESTBENCHES
# Top module, its own sources after the RTL, and the counts it must print.
RUNS = (
    ("sequencer_tb", ("sequencer_model.sv", "sequencer_tb.sv"), ("enables", "aborts", "checks", "failures")),
    ("sequencer_power_up", ("sequencer_power_up.sv",),
     ("power_up_flops", "power_up_states", "power_up_flops_short", "power_up_states_short", "power_up_checks",
      "power_up_failures")),
    ("sequencer_reset", ("sequencer_reset.sv",), ("reset_samples", "x_outputs")),
)

PRINTED = ("failures", "checks", "x_outputs", "reset_samples", "testbench_failures", "testbench_checks",
           "enables", "aborts", "power_up_failures", "power_up_checks", "power_up_flops", "power_up_states",
           "power_up_states_short")

FIGURE = re.compile(r"^(?P<name>\w+) = (?P<value>\S+)$")


class BenchError(Exception):
    pass


def parse_figures(text, names):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if not match or match["name"] not in names:
            continue
        name, value = match["name"], match["value"]
        if name in found:
            raise BenchError(f"{name} is printed twice")
        if not value.isdigit():
            raise BenchError(f"{name} = {value} is not a count")
        found[name] = int(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"no {' or '.join(missing)} in the output")
    return found


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not on the PATH")
    return path


def simulate(top, sources, work):
    binary = work / f"{top}.vvp"
    command = [tool("iverilog"), "-g2012", "-Wall", "-s", top, "-o", str(binary), *map(str, sources)]
    compiled = subprocess.run(command, capture_output=True, text=True)
    messages = compiled.stdout + compiled.stderr
    sys.stderr.write(messages)

    # An implicit net or a truncated port is a warning in Icarus, and either can leave a check blind.
    if compiled.returncode != 0 or not binary.exists():
        raise BenchError(f"iverilog failed on {top}")
    if "warning" in messages.lower():
        raise BenchError(f"iverilog warned on {top}")

    run = subprocess.run([tool("vvp"), "-n", str(binary)], capture_output=True, text=True, cwd=work)
    (work / f"{top}.log").write_text(run.stdout + run.stderr)
    for line in run.stdout.splitlines():
        if not FIGURE.match(line.strip()):
            print(line, file=sys.stderr)
    sys.stderr.write(run.stderr)
    if run.returncode != 0:
        raise BenchError(f"vvp stopped {top} with exit code {run.returncode}")
    return run.stdout


def combine(figures):
    """Totals over the testbench and the power-up sweep, after checking that the sweep tried every state."""
    for suffix in ("", "_short"):
        flops, states = figures[f"power_up_flops{suffix}"], figures[f"power_up_states{suffix}"]
        if states != 2 ** flops:
            raise BenchError(f"the power-up sweep tried {states} of the 2^{flops} states of its design")
    if figures["checks"] == 0 or figures["power_up_checks"] == 0 or figures["reset_samples"] == 0:
        raise BenchError("a testbench made no check")
    return {
        **figures,
        "testbench_checks": figures["checks"],
        "testbench_failures": figures["failures"],
        "checks": figures["checks"] + figures["power_up_checks"],
        "failures": figures["failures"] + figures["power_up_failures"],
    }


def measure(rtl, work):
    figures = {}
    for top, sources, names in RUNS:
        text = simulate(top, [rtl, *(LOGIC / source for source in sources)], work)
        figures.update(parse_figures(text, names))
    return combine(figures)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Icarus runs of the sequencer testbench and reset test.")
    parser.add_argument("--rtl", type=Path, default=RTL)
    parser.add_argument("--work", type=Path, help="run folder (default: $SIGNOFF_DIR, else a temporary one)")
    args = parser.parse_args(argv)

    work = args.work or (Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else None)
    try:
        if work is None:
            with tempfile.TemporaryDirectory(prefix="logic_") as folder:
                figures = measure(args.rtl, Path(folder))
        else:
            work.mkdir(parents=True, exist_ok=True)
            figures = measure(args.rtl, work)
    except (BenchError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for name in PRINTED:
        print(f"{name} = {figures[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
