import json
import math
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq

from meas import MeasError

LINES = 8
RAIL_FLAT = 3e-3             # fall between neighbouring codes taken as flat, the ring windows' resolution
CODE_GRID = tuple(k / 4 for k in range(4 * LINES + 1))   # 0, 0.25 .. 8 lines at ZERO
RAIL_ZONE = 0.5      # lines from either rail where no line is on its ramp
RAIL_WANDER = 0.3    # largest fall of the held code allowed there


@dataclass
class CornerParams:
    """One corner's measured loop parameters. Times in s, frequencies in Hz, codes in lines at ZERO."""

    corner: str
    source: str                  # the run that measured them, or "plan"
    f_ref: float
    pfd_delay: float             # REF edge to UP rising
    pfd_reset: float             # UP width less the REF to FB time (the PFD's reset pulse)
    divider_delay: float         # ring rising edge to FB rising edge
    strobe_delay: float          # UP falling to the end of the strobe, when the new code holds
    up_width: list               # converter table: UP pulse width ...
    code: list                   # ... and the settled code it holds
    carry_over: float            # share of the old code that survives a strobe
    cal_code: float              # code held while cal is asserted
    lo_threshold: float          # lo is set below this code
    hi_threshold: float          # hi is set above this code
    ring_code: list = field(default_factory=lambda: list(CODE_GRID))
    ring_frequency: list = field(default_factory=list)   # [row][index into ring_code]
    ring_bands: list = field(default_factory=list)       # band of each row; empty for bands 0, 1, ...
    notes: dict = field(default_factory=dict)

    def __post_init__(self):
        self.validate()

    # CHECKS

    def validate(self):
        for name in ("f_ref", "pfd_delay", "pfd_reset", "divider_delay", "strobe_delay", "carry_over",
                     "cal_code", "lo_threshold", "hi_threshold"):
            value = getattr(self, name)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise MeasError(f"{name} is not a finite number: {value!r}")
        if not 10e6 < self.f_ref < 200e6:
            raise MeasError(f"f_ref {self.f_ref:g} Hz is outside 10 to 200 MHz")
        for name in ("pfd_delay", "pfd_reset", "divider_delay", "strobe_delay"):
            if not 0 <= getattr(self, name) < 5e-9:
                raise MeasError(f"{name} {getattr(self, name):g} s is outside 0 to 5 ns")
        if not 0 <= self.carry_over < 1:
            raise MeasError(f"carry_over {self.carry_over} is outside 0 to 1")
        if not 0 <= self.lo_threshold < self.hi_threshold <= LINES:
            raise MeasError(f"flag thresholds {self.lo_threshold}, {self.hi_threshold} are out of order")
        if not 0 <= self.cal_code <= LINES:
            raise MeasError(f"cal_code {self.cal_code} is outside 0 to {LINES}")

        width = _table(self.up_width, "up_width", 1)
        code = _table(self.code, "code", 1)
        if width.shape != code.shape or len(width) < 4:
            raise MeasError("up_width and code need equal lengths of at least 4")
        if np.any(np.diff(width) <= 0) or width[0] < 0:
            raise MeasError("up_width must rise from 0 or above")
        if np.any(code < -0.5) or np.any(code > LINES + 0.5):
            raise MeasError("code table leaves 0 to 8 lines")
        # A wider pulse must never hold fewer ZERO lines: the loop's sign rests on it. Within half a
        # line of either rail no line is on its ramp, and the held code wanders there with the
        # strobe's charge and the ring's pumping of the held lines (0.1 line at slow on the drawn
        # converter), which is taken as flat.
        steps = np.diff(code)
        at_rail = ((np.maximum(code[:-1], code[1:]) < RAIL_ZONE)
                   | (np.minimum(code[:-1], code[1:]) > LINES - RAIL_ZONE))
        if np.any(steps[~at_rail] < -0.1) or np.any(steps[at_rail] < -RAIL_WANDER) or code[-1] - code[0] < 4:
            raise MeasError("code does not rise with the UP width")

        grid = _table(self.ring_code, "ring_code", 1)
        if len(grid) < 3 or np.any(np.diff(grid) <= 0):
            raise MeasError("ring_code must rise")
        table = _table(self.ring_frequency, "ring_frequency", 2)
        if table.shape[1] != len(grid) or table.shape[0] < 1:
            raise MeasError(f"ring_frequency is {table.shape}, expected bands by {len(grid)} codes")
        if np.any(table <= 0):
            raise MeasError("ring frequency not positive")
        if self.ring_bands:
            if len(self.ring_bands) != table.shape[0] or len(set(self.ring_bands)) != len(self.ring_bands):
                raise MeasError("ring_bands does not name each row of ring_frequency once")
            if any(isinstance(b, bool) or not isinstance(b, int) or not 0 <= b < 32 for b in self.ring_bands):
                raise MeasError(f"ring_bands holds a band outside 0 to 31: {self.ring_bands}")
        # More ZERO lines remove load, so every band must speed up along the code. At the top rail the
        # last line moves by a few mV only, so a step there may stay flat within RAIL_FLAT.
        steps = np.diff(table, axis=1) / table[:, :-1]
        falling = [band for band, row in zip(self.bands, steps) if np.any(row < -RAIL_FLAT)
                   or row.sum() < 0.02]
        if falling:
            raise MeasError(f"ring frequency does not rise with the code in bands {falling}")

    # TABLES

    @property
    def bands(self):
        return list(self.ring_bands) if self.ring_bands else list(range(len(self.ring_frequency)))

    def row(self, band):
        return self._curves()[1][band].y

    def _curves(self):
        # Monotone cubic through each table, so that the edge model and the linearised loop see one
        # curve. Cached against the lists they came from, because the loop asks at every edge.
        key = tuple(id(getattr(self, name)) for name in ("up_width", "code", "ring_code", "ring_frequency", "ring_bands"))
        if getattr(self, "_cache_key", None) != key:
            converter = PchipInterpolator(np.asarray(self.up_width, dtype=float), np.asarray(self.code, dtype=float))
            grid = np.asarray(self.ring_code, dtype=float)
            rows = {band: PchipInterpolator(grid, np.asarray(row, dtype=float))
                    for band, row in zip(self.bands, self.ring_frequency)}
            self._cache = (converter, rows)
            self._cache_key = key
        return self._cache

    def _ring(self, band):
        rows = self._curves()[1]
        if band not in rows:
            raise MeasError(f"band {band} was not measured (bands {self.bands})")
        return rows[band]

    def converter_code(self, width):
        """Settled code for an UP pulse of this width (the table's ends hold beyond it)."""
        width = min(max(width, self.up_width[0]), self.up_width[-1])
        return float(self._curves()[0](width))

    def width_slope(self, band, width):
        """df/dUP in Hz per second, across one step of the converter table centred on width.

        The ring table and the converter table have knots at different codes, and the product of
        their two interpolants' slopes ripples with those knots. The slope of f(band, c(UP)) over
        the sweep's own step is the finest one the measurement resolves.
        """
        widths = np.asarray(self.up_width, dtype=float)
        if not widths[0] <= width <= widths[-1]:
            return 0.0
        half = 0.5 * float(np.median(np.diff(widths)))
        low, high = max(width - half, widths[0]), min(width + half, widths[-1])
        rise = self.frequency(band, self.converter_code(high)) - self.frequency(band, self.converter_code(low))
        return rise / (high - low)

    def width_for_code(self, code):
        """The narrowest UP width that settles at this code."""
        widths = np.asarray(self.up_width)
        codes = np.array([self.converter_code(w) for w in widths])
        above = np.flatnonzero(codes >= code)
        if code < codes[0] or len(above) == 0:
            raise MeasError(f"code {code:.3f} is outside the converter's {codes.min():.3f} to {codes.max():.3f}")
        k = int(above[0])
        if k == 0:
            return float(widths[0])
        return float(brentq(lambda w: self.converter_code(w) - code, widths[k - 1], widths[k], xtol=1e-16))

    def frequency(self, band, code):
        curve = self._ring(band)
        return float(curve(min(max(code, self.ring_code[0]), self.ring_code[-1])))

    def code_for_frequency(self, band, frequency):
        low, high = self.frequency(band, self.ring_code[0]), self.frequency(band, self.ring_code[-1])
        if not low <= frequency <= high:
            raise MeasError(f"{frequency / 1e6:.2f} MHz is outside band {band}, "
                            f"{low / 1e6:.2f} to {high / 1e6:.2f} MHz")
        return float(brentq(lambda c: self.frequency(band, c) - frequency, self.ring_code[0], self.ring_code[-1],
                            xtol=1e-12))

    # FILES

    def to_json(self, path, generator=None):
        data = asdict(self)
        if generator:
            data = {"generated": generator, **data}
        Path(path).write_text(json.dumps(data, indent=1) + "\n")

    @classmethod
    def from_json(cls, path):
        path = Path(path)
        if not path.is_file():
            raise MeasError(f"{path}: no such file")
        try:
            data = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise MeasError(f"{path}: not JSON ({error})") from None
        if not isinstance(data, dict):
            raise MeasError(f"{path}: not a parameter set")
        data.pop("generated", None)
        known = set(cls.__dataclass_fields__)
        unknown = set(data) - known
        missing = {name for name in known if name not in data and name != "notes"}
        if unknown or missing:
            raise MeasError(f"{path}: unknown keys {sorted(unknown)}, missing keys {sorted(missing)}")
        try:
            return cls(**data)
        except MeasError as error:
            raise MeasError(f"{path}: {error}") from None


def _table(values, name, dimensions):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasError(f"{name} is not a table of numbers") from None
    if array.ndim != dimensions:
        raise MeasError(f"{name} has {array.ndim} dimensions, expected {dimensions}")
    if not np.all(np.isfinite(array)):
        raise MeasError(f"{name} holds NaN or infinite values")
    return array


# PLAN

PLAN_T_DLY = 0.62e-9
PLAN_T_FED = 0.43e-9
PLAN_T_STAGE = 0.94e-9
PLAN_TAU = 1.47e-9
PLAN_F_BOTTOM = 270e6       # band 0, all ONE, at typical
PLAN_F_TOP = 900e6          # band 31, all ZERO
PLAN_SPAN = 0.12            # all ZERO against all ONE in every band


def plan_code(width):
    """The soft thermometer code of an ideal chain: line i starts to fall i stages after DLY."""
    elapsed = width + PLAN_T_FED - PLAN_T_DLY
    return sum(1 - math.exp(-max(0.0, elapsed - line * PLAN_T_STAGE) / PLAN_TAU) for line in range(LINES))


def plan_params(f_ref=62.5e6):
    """The architecture's planned figures at typical, for harnesses that run before any measurement."""
    widths = [0.15e-9 + k * 0.25e-9 for k in range(44)]
    step = (PLAN_F_TOP / (PLAN_F_BOTTOM * (1 + PLAN_SPAN))) ** (1 / 31)
    table = [[PLAN_F_BOTTOM * step ** band * (1 + PLAN_SPAN) ** (code / LINES) for code in CODE_GRID]
             for band in range(32)]
    return CornerParams(
        corner="tt", source="plan", f_ref=f_ref, pfd_delay=0.415e-9, pfd_reset=0.35e-9,
        divider_delay=0.405e-9, strobe_delay=PLAN_T_FED, up_width=widths,
        code=[plan_code(width) for width in widths], carry_over=0.12, cal_code=4.0,
        lo_threshold=0.5, hi_threshold=7.5, ring_frequency=table,
        notes={"about": "planned figures, not a measurement"})
