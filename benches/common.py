import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from meas import MeasError  # noqa: E402

STDCELLS = "$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
KIT_DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos", "rppd", "rhigh", "rsil", "cap_cmim")


class Environment:
    """What signoff hands a command bench, read strictly."""

    def __init__(self, environ=None):
        environ = os.environ if environ is None else environ
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER",
                                     "SIGNOFF_VDD", "SIGNOFF_TEMP") if not environ.get(name)]
        if missing:
            raise MeasError(f"not run by signoff: {', '.join(missing)} unset (use 'signoff sim')")
        self.header = Path(environ["SIGNOFF_HEADER"])
        self.netlist = Path(environ["SIGNOFF_NETLIST"])
        self.folder = Path(environ["SIGNOFF_DIR"])
        self.corner = environ["SIGNOFF_CORNER"]
        self.vdd = float(environ["SIGNOFF_VDD"])
        self.temp = float(environ["SIGNOFF_TEMP"])
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise MeasError(f"{path}: no such file")

    def preamble(self, title, *includes):
        lines = [f"* {title}", f'.include "{self.header}"', f'.include "{self.netlist}"']
        lines += [f'.include "{path}"' for path in includes]
        return "\n".join(lines) + "\n"


def check_temperature(log_text, temp):
    """The header sets the corner's temperature; a deck that lost it runs at 27 C."""
    found = {float(value) for value in re.findall(r"Doing analysis at TEMP = (\S+)", log_text)}
    if not found:
        raise MeasError("the log shows no analysis")
    if any(abs(value - temp) > 0.01 for value in found):
        raise MeasError(f"ran at {sorted(found)} C, not at the corner's {temp} C")


def _logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line[0] == "*":
            continue
        line = re.split(r"\s\$\s|;", line)[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line:
            lines.append(line)
    return lines


def device_count(text, top):
    """Kit devices under one subcircuit, each instance expanded."""
    subckts, current = {}, None
    for line in _logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            current = words[1].lower()
            subckts[current] = []
        elif head == ".ends":
            current = None
        elif current is not None and head[0] in "xm":
            plain = [word for word in words[1:] if "=" not in word and word.lower() != "params:"]
            if plain:
                subckts[current].append(plain[-1].lower())

    def count(name, above):
        if name in above:
            raise MeasError(f"subcircuit {name} holds itself")
        if name not in subckts:
            raise MeasError(f"no .subckt {name}")
        total = 0
        for model in subckts[name]:
            if model in KIT_DEVICES:
                total += 1
            else:
                total += count(model, above | {name})
        return total

    return count(top.lower(), frozenset())


def report(values):
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
