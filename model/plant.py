"""Behavioural loop around the logic."""
import heapq
import math
from bisect import bisect_right

import numpy as np

BANDS = 32
TRIMS = 4

# The filter is solved exactly for a constant pump current, and the ring phase
# is integrated on sub-steps no longer than this, at the step's mean vctrl.
MAX_STEP_S = 50e-12

# Preset drives vctrl through the pump's follower, and the C1 node follows
# through R, so a short preset leaves charge on the filter's zero. The model
# bench measures the time constant; this one serves parameter sets without it.
PRESET_TAU_S = 20e-9

# Below this across R the filter counts as settled and is stepped in one piece
QUIET_V = 1e-9

FLL_DIRECTIONS = ("up", "down")


def fll_current(params, direction, vctrl):
    """The fallback current of one direction at vctrl, from the parameters' own table.

    Returns None when the parameters hold no measured fallback current.
    """
    if direction not in FLL_DIRECTIONS:
        raise ValueError(f"direction must be up or down, got {direction!r}")
    if not getattr(params, "fll", None):
        return None
    if hasattr(params, "fll_current"):
        return float(params.fll_current(direction, vctrl))
    table = params.fll
    try:
        voltages = np.asarray(table["vctrl_v"], dtype=float)
        currents = np.asarray(table[f"{direction}_a"], dtype=float)
    except (KeyError, TypeError, ValueError):
        raise ValueError("fll table needs vctrl_v, up_a and down_a as numbers") from None
    if voltages.ndim != 1 or voltages.shape != currents.shape or voltages.size == 0:
        raise ValueError("fll table needs one current of each direction at each voltage")
    return float(np.interp(vctrl, voltages, currents))


class LoopPlant:
    """PFD, pump, filter, ring and divider in the time domain."""

    def __init__(self, params, ratio=10, ring_scale=1.0, fll_current_a=None):
        if not (isinstance(ring_scale, (int, float)) and math.isfinite(ring_scale) and ring_scale > 0):
            raise ValueError(f"ring_scale must be a positive number, got {ring_scale!r}")
        if fll_current_a is not None and not (
                isinstance(fll_current_a, (int, float)) and math.isfinite(fll_current_a)
                and fll_current_a > 0):
            raise ValueError(f"fll_current_a must be a positive number, got {fll_current_a!r}")
        low, high = (float(value) for value in params.window_v)
        if not 0 <= low < high <= params.vdd:
            raise ValueError(f"window {params.window_v} does not lie inside 0 to vdd")

        self.params = params
        self.ring_scale = float(ring_scale)
        self.fll_current_a = None if fll_current_a is None else float(fll_current_a)
        self.R = params.r_ohm
        self.C1 = params.c1_f
        self.C2 = params.c2_f
        self.tau = self.R * self.C1 * self.C2 / (self.C1 + self.C2)
        self.window = (low, high)
        self.vmid = 0.5 * params.vdd
        self.t_ref = 1.0 / params.f_ref
        self.preset_tau = params.preset_tau_s if params.preset_tau_s is not None else PRESET_TAU_S

        # Copy every band's curve
        self._curves = {}
        for code in params.ring.codes:
            volts, frequencies = params.ring.curve(code)
            self._curves[code] = ([float(v) for v in volts], [float(f) for f in frequencies])

        # Set the state at time 0
        self.time = 0.0
        self.vctrl = self.vmid
        self.vc1 = self.vmid
        self.phase = 0.0
        self.last_offset_s = None
        self.band = None
        self.trim = 0
        self.ratio = None
        self.hold = True
        self.preset = True
        self.enable = False
        self.up = False
        self.down = False
        self.fll_up = False
        self.fll_down = False
        self.edge_phases = None
        self._up_time = None
        self._down_time = None
        self._clearing = False
        self._pending = []
        self._order = 0
        self._next_count = 0
        self.set_controls(band=0, ratio=ratio)

    # Controls

    def set_controls(self, band=None, hold=None, preset=None, enable=None, trim=None, ratio=None,
                     fll_up=None, fll_down=None):
        if band is not None:
            band = _integer("band", band, 0, BANDS - 1)
            if band not in self._curves:
                raise ValueError(f"band {band} has no measured ring points")
            self.band = band
            self._curve = self._curves[band]
        if trim is not None:
            self.trim = _integer("trim", trim, 0, TRIMS - 1)
        if ratio is not None:
            ratio = _integer("ratio", ratio, 2, 1 << 16)
            if self.ratio is None:
                self._next_count = ratio
            else:
                last = self._next_count - self.ratio
                self._next_count = max(last + ratio, math.floor(self.phase) + 1)
            self.ratio = ratio
        if hold is not None:
            self.hold = _level("hold", hold)
        if preset is not None:
            self.preset = _level("preset", preset)
        for name, value in (("fll_up", fll_up), ("fll_down", fll_down)):
            if value is not None:
                level = _level(name, value)
                if level and self.fll_current_a is None and not getattr(self.params, "fll", None):
                    raise ValueError(f"{name} raised, but the parameters hold no fallback "
                                     "current and none was given")
                setattr(self, name, level)
        if enable is not None:
            enable = _level("enable", enable)
            if enable and not self.enable:
                self.phase = 0.0
                self._next_count = self.ratio
            self.enable = enable

    # Observed state

    @property
    def Icp(self):
        return self.params.icp_a[self.trim]

    @property
    def frequency_hz(self):
        return self._frequency(self.vctrl) if self.enable else 0.0

    def fll_drive(self, vctrl):
        """Net fallback current into vctrl, positive while fll_up is high."""
        total = 0.0
        for direction, on, sign in (("up", self.fll_up, 1.0), ("down", self.fll_down, -1.0)):
            if on:
                current = self.fll_current_a
                if current is None:
                    current = fll_current(self.params, direction, vctrl)
                total += sign * current
        return total

    @property
    def Kvco(self):
        return self.ring_scale * self.params.ring.kvco(self.band, self.vctrl)

    # Time step

    def advance(self, until_s, ref_edges_s=()):
        until = float(until_s)
        if not until >= self.time:
            raise ValueError(f"cannot advance to {until_s!r} from {self.time!r}")
        edges = [float(edge) for edge in ref_edges_s]
        for before, edge in zip([self.time] + edges, edges):
            if not before < edge <= until:
                raise ValueError(f"reference edge {edge!r} is not sorted inside ({self.time!r}, {until!r}]")

        events = []
        index = 0
        while True:
            t_edge = edges[index] if index < len(edges) else math.inf
            t_internal = self._pending[0][0] if self._pending else math.inf
            t_next = min(t_edge, t_internal, until)

            # Run the filter and ring, stopping at a divider edge
            if self._integrate(t_next):
                self._schedule(self.time + self.params.divider_delay_s, "fb_rise")
                continue

            if t_internal <= t_next:
                _, _, kind = heapq.heappop(self._pending)
                self._handle(kind, events)
            elif t_edge <= t_next:
                self._reference_edge(events)
                index += 1
            else:
                break
        return events

    def _integrate(self, t_end):
        """Step to t_end, or to an earlier divider edge, and say which."""
        while self.time < t_end:
            span = t_end - self.time
            if self.preset or self.hold:
                Icp = 0.0
            else:
                Icp = self.Icp * (int(self.up) - int(self.down))

            # Add the fallback's current, which the hold does not steer away
            if not self.preset and (self.fll_up or self.fll_down):
                Icp += self.fll_drive(self.vctrl)
            quiet = not self.preset and Icp == 0.0 and abs(self.vctrl - self.vc1) < QUIET_V
            h = span if quiet else min(span, MAX_STEP_S)

            vctrl, vc1, v_mean = self._filter_step(h, Icp)
            if self.enable:
                dphase = self._frequency(v_mean) * h
                if self.phase + dphase >= self._next_count:
                    h *= (self._next_count - self.phase) / dphase
                    self.vctrl, self.vc1, _ = self._filter_step(h, Icp)
                    self.time = t_end if h >= span else self.time + h
                    self.phase = float(self._next_count)
                    self._next_count += self.ratio
                    return True
                self.phase += dphase
            self.vctrl, self.vc1 = vctrl, vc1
            self.time = t_end if h >= span else self.time + h
        return False

    def _filter_step(self, h, Icp):
        """vctrl and the C1 node after h, and the mean vctrl over it."""
        if h <= 0:
            return self.vctrl, self.vc1, self.vctrl
        v0, vc1_0 = self.vctrl, self.vc1
        if self.preset:
            decay = math.exp(-h / self.preset_tau)
            vctrl = self.vmid + (v0 - self.vmid) * decay
            vc1 = self.vmid + (vc1_0 - self.vmid) * math.exp(-h / (self.R * self.C1))
            v_mean = self.vmid + (v0 - self.vmid) * self.preset_tau * (1 - decay) / h
        elif self._pinned(Icp):
            # Hold vctrl at the window's edge while C1 charges to it through R
            edge = self.window[0] if Icp < 0 else self.window[1]
            vc1 = edge + (vc1_0 - edge) * math.exp(-h / (self.R * self.C1))
            return edge, vc1, edge
        else:
            # Split into the total charge and the drop across R. The charge
            # Q = C1*vc1 + C2*vctrl rises by Icp*h, and the drop d = vctrl - vc1
            # relaxes toward Icp*R*C1/(C1 + C2) with tau = R*C1*C2/(C1 + C2).
            C1, C2, tau = self.C1, self.C2, self.tau
            Ct = C1 + C2
            Q0 = C1 * vc1_0 + C2 * v0
            d0 = v0 - vc1_0
            d_inf = Icp * self.R * C1 / Ct
            decay = math.exp(-h / tau)
            Q = Q0 + Icp * h
            d = d_inf + (d0 - d_inf) * decay
            vctrl = (Q + C1 * d) / Ct
            vc1 = (Q - C2 * d) / Ct
            v_mean = (Q0 + 0.5 * Icp * h + C1 * (d_inf + (d0 - d_inf) * tau * (1 - decay) / h)) / Ct

        # Clamp to the pump's compliance window
        low, high = self.window
        vctrl = min(max(vctrl, low), high)
        v_mean = min(max(v_mean, low), high)
        return vctrl, vc1, v_mean

    def _pinned(self, Icp):
        """Whether the pump holds vctrl against an edge of its window."""
        low, high = self.window
        into_node = Icp - (self.vctrl - self.vc1) / self.R
        return (self.vctrl >= high and into_node > 0) or (self.vctrl <= low and into_node < 0)

    def _frequency(self, vctrl):
        volts, frequencies = self._curve
        if vctrl <= volts[0]:
            return self.ring_scale * frequencies[0]
        if vctrl >= volts[-1]:
            return self.ring_scale * frequencies[-1]
        k = bisect_right(volts, vctrl) - 1
        slope = (frequencies[k + 1] - frequencies[k]) / (volts[k + 1] - volts[k])
        return self.ring_scale * (frequencies[k] + slope * (vctrl - volts[k]))

    # PFD and divider events

    def _schedule(self, time, kind):
        heapq.heappush(self._pending, (time, self._order, kind))
        self._order += 1

    def _handle(self, kind, events):
        if kind == "fb_rise":
            events.append((self.time, "fb", 1))
            self._schedule(self.time + 0.5 * self.t_ref, "fb_fall")
            if not self.down:
                self.down = True
                self._down_time = self.time
                events.append((self.time, "down", 1))
                self._check_reset()
        elif kind == "fb_fall":
            events.append((self.time, "fb", 0))
        elif kind == "pfd_clear":
            self._clearing = False
            for name in ("up", "down"):
                if getattr(self, name):
                    setattr(self, name, False)
                    events.append((self.time, name, 0))

    def _reference_edge(self, events):
        if self.edge_phases is not None:
            self.edge_phases.append((self.time, self.phase))
        if not self.up:
            self.up = True
            self._up_time = self.time
            events.append((self.time, "up", 1))
            self._check_reset()

    def _check_reset(self):
        if self.up and self.down and not self._clearing:
            self._clearing = True
            self.last_offset_s = self._down_time - self._up_time
            self._schedule(self.time + self.params.pfd_reset_s, "pfd_clear")


def _integer(name, value, low, high):
    try:
        number = int(value)
    except (TypeError, ValueError):
        raise ValueError(f"{name} must be an integer, got {value!r}") from None
    if number != value or not low <= number <= high:
        raise ValueError(f"{name} must be an integer from {low} to {high}, got {value!r}")
    return number


def _level(name, value):
    return bool(_integer(name, value, 0, 1))
