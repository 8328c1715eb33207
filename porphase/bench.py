"""Running ngspice from the command benches, at the corner that the sign-off tool hands over."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
# ngspice warns "Dynamic gmin stepping failed" and then goes on to source stepping, so only a measure that printed
# "failed", or an error, voids a run.
ERRORS = re.compile(r"(?im)^(error|.*\berror:|.*timestep too small|.*singular matrix|.*no such vector|\s*\w+\s*=\s*failed\s*$)")


class SimulationError(RuntimeError):
    """An ngspice run that did not finish cleanly."""


class Corner:
    """The corner and files that the sign-off tool gives a command bench through SIGNOFF_* variables."""

    def __init__(self, environment=None):
        environment = os.environ if environment is None else environment
        try:
            self.header = Path(environment["SIGNOFF_HEADER"])
            self.netlist = Path(environment["SIGNOFF_NETLIST"])
            self.folder = Path(environment["SIGNOFF_DIR"])
            self.name = environment["SIGNOFF_CORNER"]
            self.vdd = float(environment["SIGNOFF_VDD"])
            self.temp = float(environment["SIGNOFF_TEMP"])
            self.params = {key[8:].lower(): environment[key] for key in environment
                           if key.startswith("SIGNOFF_") and key[8:].lower() in ("f_lo", "f_if", "f_seq", "r_source", "q_ext", "c_load")}
        except KeyError as missing:
            raise SimulationError(f"the bench needs {missing.args[0]} from the sign-off tool") from None
        if len(self.params) != 6:
            raise SimulationError("the corner lacks one of f_lo f_if f_seq r_source q_ext c_load")
        self.seed = environment.get("SIGNOFF_SEED", "")

    def number(self, name):
        return float(self.params[name])


def cosim_lines(text, folder):
    """Point d_cosim at a link in the run folder, since ngspice lowers the case of a path in sim_args."""
    def link(match):
        target = Path(match[1].replace("$ROOT", str(ROOT)))
        place = folder / target.name
        if place.is_symlink() or place.exists():
            place.unlink()
        place.symlink_to(target)
        return f'sim_args=["./{target.name}"]'
    return re.sub(r'sim_args\s*=\s*\[\s*"([^"]+)"\s*\]', link, text)


def include(path, folder):
    """A project file's text, ready to paste into a deck run from folder."""
    text = Path(path).read_text().replace("$ROOT", str(ROOT))
    return cosim_lines(text, folder)


def whole_circuit(corner, title, body):
    """A deck of the whole circuit from en, with the co-simulated sequencer and the benches' fixture, then body."""
    folder = corner.folder
    return "\n".join([
        title, f".include {corner.header}", include(corner.netlist, folder), f".include {KIT_CELLS}",
        include(ROOT / "cells/porphase.spice", folder), include(ROOT / "cells/sequencer_cosim.spice", folder),
        f".include {ROOT / 'benches/fixture.spice'}", body, ".end", ""])


def main(function, name):
    """Run a command bench's main, turning a failed simulation or measurement into a non-zero exit."""
    from porphase import measure, trim
    try:
        function()
    except (SimulationError, measure.MeasureError, trim.TrimError) as error:
        sys.exit(f"{name}: {error}")


def run(folder, name, body, minutes=30):
    """Write folder/name.sp, run it in batch, and return the log. Any error raises SimulationError."""
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(body if body.rstrip().endswith(".end") else body + "\n.end\n")
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{deck} ran past {minutes} minutes") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    found = [line for line in log.split("\n") if ERRORS.match(line)]
    if done.returncode != 0 or found:
        raise SimulationError(f"{deck}: {found[0] if found else f'exit code {done.returncode}'}")
    return log


def logical_lines(text):
    """Netlist lines with '+' continuations joined onto the line they continue."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.rstrip())
    return lines


def value(log, name):
    """The number that a print, echo or meas line gave for name."""
    found = re.findall(rf"(?im)^{re.escape(name)}\s*=\s*([-+0-9.eE]+)", log)
    if not found:
        raise SimulationError(f"the run printed no {name}")
    return float(found[-1])
