"""Loop parameters measured at one corner."""
import json
import math
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np

F_REF = 100e6
TRIM_STEP = 0.125
FLL_DIRECTIONS = ("up", "down")


@dataclass
class Ring:
    """Ring frequency over band code and control voltage, from measured points."""

    points: list  # [code, vctrl_v, frequency_hz]

    def __post_init__(self):
        table = np.asarray(self.points, dtype=float)
        if table.ndim != 2 or table.shape[1] != 3 or table.shape[0] == 0:
            raise ValueError("ring points must be rows of code, vctrl_v, frequency_hz")
        if not np.all(np.isfinite(table)) or np.any(table[:, 2] <= 0):
            raise ValueError("ring points hold a missing or non-positive value")
        self._curves = {}
        for code in np.unique(table[:, 0]).astype(int):
            rows = table[table[:, 0] == code]
            rows = rows[np.argsort(rows[:, 1])]
            if np.any(np.diff(rows[:, 1]) <= 0):
                raise ValueError(f"code {code} has two points at one control voltage")
            self._curves[int(code)] = (rows[:, 1], rows[:, 2])

    @property
    def codes(self):
        return sorted(self._curves)

    def curve(self, code):
        if code not in self._curves:
            raise KeyError(f"no measured points for band {code}")
        return self._curves[code]

    def frequency(self, code, vctrl):
        """Frequency at vctrl, linear between points and held at the ends."""
        voltages, frequencies = self.curve(code)
        return float(np.interp(vctrl, voltages, frequencies))

    def kvco(self, code, vctrl):
        """Slope df/dvctrl in Hz/V of the segment that holds vctrl."""
        voltages, frequencies = self.curve(code)
        if voltages.size < 2:
            raise ValueError(f"band {code} has one point, so no gain")
        index = int(np.clip(np.searchsorted(voltages, vctrl) - 1, 0, voltages.size - 2))
        return float((frequencies[index + 1] - frequencies[index])
                     / (voltages[index + 1] - voltages[index]))

    @classmethod
    def from_csv(cls, path):
        """Read rows code,vctrl_v,frequency_hz; lines starting with # are comments."""
        rows = []
        for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
            line = line.strip()
            if not line or line.startswith("#") or line.startswith("code"):
                continue
            try:
                code, vctrl, frequency = (float(word) for word in line.split(","))
            except ValueError:
                raise ValueError(f"{path}:{number}: cannot parse {line!r}") from None
            rows.append([code, vctrl, frequency])
        return cls(rows)


@dataclass
class CornerParameters:
    """Every figure of the loop at one corner, each from a block simulation."""

    corner: str
    vdd: float
    temp: float
    window_v: tuple            # pump compliance window, (low, high)
    ring: Ring
    icp_a: list                # pump current at trim codes 0 to 3, mean of up and down
    r_ohm: float               # loop_filter series resistor
    c1_f: float                # loop_filter integrating capacitor
    c2_f: float                # ripple capacitor with the pump's and ring's input capacitance
    pfd_reset_s: float         # width of the PFD's reset pulse
    divider_delay_s: float     # ring edge to fb edge
    trim_table: list           # trim code for each of the 32 bands
    f_ref: float = F_REF
    sources: dict = field(default_factory=dict)   # name of each run behind a figure
    noise: dict = field(default_factory=dict)     # noise sources, see model.noise
    pump: dict = field(default_factory=dict)      # vctrl_v, and up_a and down_a at each trim code
    preset_tau_s: float = None                    # vctrl's approach to vmid under preset
    fll: dict = field(default_factory=dict)       # fallback pump: vctrl_v, and up_a and down_a there

    def __post_init__(self):
        if isinstance(self.ring, (list, tuple)):
            self.ring = Ring(self.ring)
        self.window_v = tuple(self.window_v)
        if len(self.icp_a) != 4 or len(self.trim_table) != 32:
            raise ValueError("need four pump currents and 32 trim table entries")
        if not all(isinstance(value, (int, float)) and math.isfinite(value) and value > 0
                   for value in self.icp_a):
            raise ValueError(f"pump currents must be positive numbers, got {self.icp_a!r}")
        if any(code not in (0, 1, 2, 3) for code in self.trim_table):
            raise ValueError("trim table entries must be codes 0 to 3")
        if (len(self.window_v) != 2
                or not all(isinstance(v, (int, float)) and math.isfinite(v) for v in self.window_v)
                or not 0 < self.window_v[0] < self.window_v[1] < self.vdd):
            raise ValueError(f"window must be two voltages inside the supply, got {self.window_v!r}")
        for name in ("vdd", "r_ohm", "c1_f", "c2_f", "pfd_reset_s", "divider_delay_s"):
            value = getattr(self, name)
            if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
                raise ValueError(f"{name} must be a positive number, got {value!r}")
        if self.preset_tau_s is not None and not (
                isinstance(self.preset_tau_s, (int, float)) and math.isfinite(self.preset_tau_s)
                and self.preset_tau_s > 0):
            raise ValueError(f"preset_tau_s must be a positive number, got {self.preset_tau_s!r}")
        if self.pump:
            self._pump_table()
        if self.fll:
            self._fll_table()

    def icp(self, band):
        """Pump current at mid-rail at the trim code that the logic's table gives this band."""
        return self.icp_a[self.trim_table[band]]

    def _pump_table(self):
        try:
            voltages = np.asarray(self.pump["vctrl_v"], dtype=float)
            up = np.asarray(self.pump["up_a"], dtype=float)
            down = np.asarray(self.pump["down_a"], dtype=float)
        except (KeyError, TypeError, ValueError):
            raise ValueError("pump table needs vctrl_v, up_a and down_a as numbers") from None
        if voltages.ndim != 1 or voltages.size < 2 or np.any(np.diff(voltages) <= 0):
            raise ValueError("pump table voltages must rise, two or more of them")
        for name, table in (("up_a", up), ("down_a", down)):
            if table.shape != (voltages.size, len(self.icp_a)) or not np.all(np.isfinite(table)) \
                    or np.any(table <= 0):
                raise ValueError(f"pump {name} must hold a positive current for each voltage "
                                 f"and trim code")
        return voltages, up, down

    def pump_currents(self, band, vctrl):
        """Up and down pump currents of the band's trim code at vctrl, linear between points."""
        if not self.pump:
            raise ValueError(f"{self.corner}: no pump currents measured over vctrl")
        voltages, up, down = self._pump_table()
        if not voltages[0] - 1e-9 <= vctrl <= voltages[-1] + 1e-9:
            raise ValueError(f"{self.corner}: pump measured from {voltages[0]:g} to "
                             f"{voltages[-1]:g} V, not at {vctrl:g} V")
        code = self.trim_table[band]
        return (float(np.interp(vctrl, voltages, up[:, code])),
                float(np.interp(vctrl, voltages, down[:, code])))

    def _fll_table(self):
        try:
            voltages = np.asarray(self.fll["vctrl_v"], dtype=float)
            currents = {direction: np.asarray(self.fll[f"{direction}_a"], dtype=float)
                        for direction in FLL_DIRECTIONS}
        except (KeyError, TypeError, ValueError):
            raise ValueError("fallback table needs vctrl_v, up_a and down_a as numbers") from None
        unknown = set(self.fll) - {"vctrl_v", "up_a", "down_a"}
        if unknown:
            raise ValueError(f"fallback table has unknown keys {sorted(unknown)}")
        if voltages.ndim != 1 or voltages.size < 2 or not np.all(np.isfinite(voltages)) \
                or np.any(np.diff(voltages) <= 0):
            raise ValueError("fallback table voltages must rise, two or more of them")
        for direction, table in currents.items():
            if table.shape != voltages.shape or not np.all(np.isfinite(table)) or np.any(table <= 0):
                raise ValueError(f"fallback {direction}_a must hold a positive current for each voltage")
        return voltages, currents

    def fll_current(self, direction, vctrl):
        """Fallback pump current of a direction at vctrl, linear between points and held at the ends."""
        if direction not in FLL_DIRECTIONS:
            raise ValueError(f"fallback direction must be up or down, not {direction!r}")
        if not self.fll:
            raise ValueError(f"{self.corner}: no fallback pump currents measured")
        if not (isinstance(vctrl, (int, float)) and math.isfinite(vctrl)):
            raise ValueError(f"vctrl must be a number, got {vctrl!r}")
        voltages, currents = self._fll_table()
        return float(np.interp(vctrl, voltages, currents[direction]))

    def to_json(self, path):
        data = asdict(self)
        data["ring"] = self.ring.points
        Path(path).write_text(json.dumps(data, indent=1))

    @classmethod
    def from_json(cls, path):
        data = json.loads(Path(path).read_text())
        data["ring"] = Ring(data["ring"])
        return cls(**data)


def read_trim_table(path):
    """Trim code of each band from the logic's table, lines such as 5'd7: trim = 2'd1;"""
    import re
    table = {}
    for line in Path(path).read_text().splitlines():
        match = re.search(r"5'd(\d+)\s*:\s*\w+\s*=\s*2'd([0-3])", line)
        if match:
            table[int(match.group(1))] = int(match.group(2))
    if sorted(table) != list(range(32)):
        raise ValueError(f"{path}: trim table must give every band 0 to 31 once")
    return [table[band] for band in range(32)]
