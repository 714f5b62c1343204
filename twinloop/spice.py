"""Running ngspice from the command benches."""

import os
import re
import resource
import subprocess
import sys
from pathlib import Path

from twinloop.measure import MeasureError
from twinloop.waves import WaveError

ROOT = Path(__file__).resolve().parent.parent

# Hierarchy above the leaf cells, and the models that are not leaf cells
UPPER = ["cells/coil.spice", "cells/pad.spice", "cells/core.spice", "cells/demod.spice"]

_ERROR = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|"
                    r"Timestep too small|timestep too small|no such command|Unable to open|"
                    r"^Undefined parameter|^Too (few|many) parameters", re.M)


class SimError(RuntimeError):
    """An ngspice run that failed or left its results worthless."""


class Bench:
    """Header, netlists and folder of one corner of a command bench, from the environment that signoff sets."""

    def __init__(self, environ=None):
        environ = os.environ if environ is None else environ
        try:
            self.header = Path(environ["SIGNOFF_HEADER"]).read_text()
            self.netlist = Path(environ["SIGNOFF_NETLIST"])
            self.folder = Path(environ["SIGNOFF_DIR"])
            self.corner = environ["SIGNOFF_CORNER"]
            self.temp = float(environ["SIGNOFF_TEMP"])
            self.vdd = float(environ["SIGNOFF_VDD"])
        except (KeyError, OSError, ValueError) as error:
            raise SimError(f"bench environment incomplete: {error}") from None
        self.seed = environ.get("SIGNOFF_SEED", "")
        self.count = 0

    def summary(self):
        """Print how many simulations ran and the CPU time they took, for the README's budget table."""
        used = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"simulations run: {self.count}")
        print(f"cpu_min = {(used.ru_utime + used.ru_stime) / 60:.2f}", flush=True)

    def upper(self):
        """Hand-written levels to include, less any that the netlist already holds (the drawn core)."""
        try:
            defined = set(re.findall(r"(?mi)^\.subckt\s+(\S+)", self.netlist.read_text()))
        except OSError as error:
            raise SimError(f"netlist unreadable: {error}") from None
        paths = []
        for path in UPPER:
            names = set(re.findall(r"(?mi)^\.subckt\s+(\S+)", (ROOT / path).read_text()))
            if not names & defined:
                paths.append(path)
        return paths

    def node(self, path):
        """Probe name of a node inside the core; the extracted core is flat, with x1/n written x1_n."""
        head, _, inner = path.partition("xcore.")
        if head or not inner:
            raise SimError(f"probe {path} is not inside xcore")
        if "cells/core.spice" in self.upper():
            return path
        return "xcore." + inner.replace(".", "_")

    def header_at(self, temp=None, vdd=None):
        """The corner's header with another temperature or supply."""
        text = self.header
        if temp is not None:
            text, found = re.subn(r"(?m)^\.temp .*$", f".temp {temp:g}", text)
            if found != 1:
                raise SimError("header has no single .temp line")
        if vdd is not None:
            text, found = re.subn(r"(?m)^\.param vdd=.*$", f".param vdd={vdd:g}", text)
            if found != 1:
                raise SimError("header has no single .param vdd line")
        return text

    def run(self, name, body, temp=None, vdd=None, upper=True):
        """Run one deck made of the header, the netlists and body; returns the log text."""
        includes = [f'.include "{self.netlist}"']
        if upper:
            includes += [f'.include "{ROOT / path}"' for path in self.upper()]
        deck = self.folder / f"{name}.sp"
        deck.write_text(f"* {name}\n{self.header_at(temp, vdd)}" + "\n".join(includes) + f"\n{body}\n.end\n")
        log = self.folder / f"{name}.log"
        self.count += 1
        print(f"running {name}", flush=True)
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        done = subprocess.run(["ngspice", "-b", str(deck)], cwd=self.folder, capture_output=True, text=True)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        spent = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
        print(f"{name}: {spent / 60:.2f} CPU-minutes", flush=True)
        text = done.stdout + done.stderr
        log.write_text(text)
        found = _ERROR.search(text)
        if done.returncode != 0 or found:
            reason = found.group(0) if found else f"exit code {done.returncode}"
            raise SimError(f"ngspice failed in {name}: {reason}; see {log}")
        return text


def value(word):
    """A SPICE number with its scale suffix, such as 3.8e-14, 12f or 1.5p."""
    found = re.fullmatch(r"(?i)([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpfa])?[a-z]*", word)
    if not found:
        raise SimError(f"not a number: {word}")
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
             "f": 1e-15, "a": 1e-18}
    suffix = (found.group(2) or "").lower()
    return float(found.group(1)) * scale.get(suffix, 1.0)


def measured(text, name):
    """Value of a 'name = number' line that a deck printed."""
    found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)\s*$", text)
    if not found:
        raise SimError(f"no value printed for {name}")
    return float(found[-1])


def run_bench(main, name, also=()):
    """Exit with a bench's status; a failed simulation, measurement or waveform read exits 1 with its reason."""
    try:
        status = main()
    except (SimError, MeasureError, WaveError, *also) as error:
        print(f"{name} failed: {error}", file=sys.stderr)
        status = 1
    sys.exit(status)
