# ------------------------------------------------------------------------------
# timing.py  sample timing, read from timing.spice
# ------------------------------------------------------------------------------
import re
from pathlib import Path

SOURCE = Path(__file__).resolve().parent / "timing.spice"
EXPONENTS = {"f": -15, "p": -12, "n": -9, "u": -6, "m": -3, "": 0}
PARAM = re.compile(r"^\.param\s+(\w+)\s*=\s*([-+]?\d+(?:\.\d*)?)([fpnum]?)\s*(?:\$.*)?$", re.I)


class TimingError(ValueError):
    """A timing file that cannot be read."""


def read(path=SOURCE):
    """Every '.param NAME = VALUE' of the file, in SI units."""
    values = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip() or line.startswith("*"):
            continue
        match = PARAM.match(line.strip())
        if not match:
            raise TimingError(f"{path}:{number}: not a '.param NAME = VALUE' line: '{line.strip()}'")
        values[match[1].lower()] = float(f"{match[2]}e{EXPONENTS[match[3].lower()]}")
    return values


_VALUES = read()
CYCLE = _VALUES["cycle"]
CYCLES = round(_VALUES["cycles"])
PERIOD = _VALUES["period"]
WIDTH = _VALUES["width"]
FIRE = _VALUES["tfire"]
READ = _VALUES["tread"]
EDGE = _VALUES["edge"]
