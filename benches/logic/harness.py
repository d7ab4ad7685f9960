"""The logic closed around the behavioural loop."""
import heapq
import random

from cocotb.clock import Clock
from cocotb.triggers import FallingEdge, RisingEdge, Timer
from cocotb.utils import get_sim_time

import cocotb
from model.plant import LoopPlant

PS = 1e-12
CHUNK_PS = 1000
REF_PERIOD_PS = 10000
PCLK_PERIOD_NS = 20
REGISTER_WAKE_NS = 100

CTRL, BAND, LOCK, STATUS, CODE = range(5)
FLL_COUNT_STATE = 2
FLL_WINDOW = 256
GRAY_NEXT = {0: 1, 1: 3, 3: 2, 2: 0}
WATCHED = ("band", "five", "hold", "preset", "bypass", "enable", "trim", "fll_up", "fll_down",
           "ref_lost", "locked", "cal_fail")
PLANT_INPUTS = ("band", "hold", "preset", "enable", "trim", "fll_up", "fll_down")


class LoopHarness:
    """Drives ref_clk, pclk, fb_clk, up and down, and follows the logic's pins."""

    def __init__(self, dut, params, ratio=10, ring_scale=1.0, fll_current_a=None):
        self.dut = dut
        self.params = params
        self.plant = LoopPlant(params, ratio=ratio, ring_scale=ring_scale, fll_current_a=fll_current_a)
        self.origin_ps = 0
        self.ref_period_ps = REF_PERIOD_PS
        self.ref_running = True
        self.next_ref_ps = None
        self.ref_edges_ps = []
        self.pins = {}
        self.log = {name: [] for name in WATCHED}
        self.offsets = []
        self.vctrl = []
        self.reset_release_ps = None
        self.sample_lead_ps = 0
        self.wander = None
        self._lead_edge_ps = None
        self._pclk = None
        self._drive = []
        self._order = 0
        self._applied = {}

    # Time

    def now_ps(self):
        return int(get_sim_time("ps"))

    def plant_s(self, time_ps):
        return (time_ps - self.origin_ps) * PS

    def sim_ps(self, time_s):
        return self.origin_ps + round(time_s / PS)

    # Start-up

    async def start(self, reset_ns=40, reference=True):
        """Reset and start the clocks; with reference False the reference waits for start_reference."""
        dut = self.dut
        for name, value in (("rst_n", 0), ("ref_clk", 0), ("fb_clk", 0), ("up", 0), ("down", 0),
                            ("psel", 0), ("penable", 0), ("pwrite", 0), ("paddr", 0), ("pwdata", 0)):
            getattr(dut, name).value = value
        self._pclk = Clock(dut.pclk, PCLK_PERIOD_NS, unit="ns")
        self._pclk.start()
        await Timer(1, "ns")
        self.origin_ps = self.now_ps()
        self.ref_running = reference
        self.next_ref_ps = self.origin_ps + self.ref_period_ps // 2
        for name in WATCHED:
            self.pins[name] = int(getattr(dut, name).value)
            self.log[name].append((self.origin_ps, self.pins[name]))
            cocotb.start_soon(self._watch(name, getattr(dut, name)))
        cocotb.start_soon(self._run())
        await Timer(reset_ns * 1000 + 300, "ps")
        dut.rst_n.value = 1
        self.reset_release_ps = self.now_ps()

        # Let the register block's reset synchroniser release
        await Timer(REGISTER_WAKE_NS, "ns")

    # Reference control

    def stop_reference(self):
        """Stop after the edge in flight; return the time of the last edge."""
        self.ref_running = False
        return self.ref_edges_ps[-1]

    def start_reference(self, at_ps=None):
        """Resume at a time, or one period after the plant's time, which runs up to a chunk ahead."""
        earliest = self.sim_ps(self.plant.time)
        if at_ps is not None and at_ps <= earliest:
            raise ValueError(f"the reference cannot resume at {at_ps} ps, the plant is at {earliest} ps")
        self.ref_running = True
        self.next_ref_ps = earliest + self.ref_period_ps if at_ps is None else int(at_ps)

    def step_reference(self, period_ps, delay_ps=0):
        """Take a new period from the edge after the last one, delayed by delay_ps.

        Call it just after a reference edge, before the next one is scheduled.
        """
        self.ref_period_ps = int(period_ps)
        self.next_ref_ps = self.ref_edges_ps[-1] + self.ref_period_ps + int(delay_ps)

    async def shift_pclk(self, delay_ns):
        """Move the register clock's edges delay_ns later, stretching one low phase."""
        await FallingEdge(self.dut.pclk)
        self._pclk.stop()
        await Timer(round(delay_ns * 1000) + PCLK_PERIOD_NS * 1000 // 2, "ps")
        self._pclk = Clock(self.dut.pclk, PCLK_PERIOD_NS, unit="ns")
        self._pclk.start()

    def set_reference_period(self, period_ps):
        self.ref_period_ps = int(period_ps)

    def wander_reference(self, amplitude_ps, span_edges, seed):
        """Move the reference's phase along straight lines between random points.

        Every span_edges edges the phase heads for a new point drawn from
        -amplitude_ps to amplitude_ps, so that a count over a window of the
        reference reads up to one edge either side of the ring's own count.
        """
        self.wander = PhaseWander(amplitude_ps, span_edges, seed)

    def record_ring_phase(self):
        """Keep the plant's ring phase at every reference edge from now on."""
        self.plant.edge_phases = []
        return self.plant.edge_phases

    def set_ring_scale(self, scale):
        """Move every ring frequency, as a supply or temperature step would."""
        self.plant.ring_scale = float(scale)

    # Pins

    def follow(self, name, signal):
        """Log an internal signal of the logic as a pin, from now on."""
        self.pins[name] = int(signal.value)
        self.log[name] = [(self.now_ps(), self.pins[name])]
        cocotb.start_soon(self._watch(name, signal))

    async def _watch(self, name, signal):
        while True:
            await signal.value_change
            value = int(signal.value)
            self.pins[name] = value
            self.log[name].append((self.now_ps(), value))

    def _push_controls(self):
        changed = {name: self.pins[name] for name in PLANT_INPUTS
                   if self._applied.get(name) != self.pins[name]}
        ratio = 10 if self.pins["five"] else 8
        if self._applied.get("ratio") != ratio:
            changed["ratio"] = ratio
        if changed:
            self.plant.set_controls(**changed)
            self._applied.update(changed)

    def _queue(self, time_ps, name, level):
        heapq.heappush(self._drive, (time_ps, self._order, name, level))
        self._order += 1

    async def _run(self):
        dut = self.dut
        signals = {"ref": dut.ref_clk, "fb": dut.fb_clk, "up": dut.up, "down": dut.down}
        now = self.now_ps()
        self.plant.advance(self.plant_s(now))
        offset = None
        while True:
            end = now + CHUNK_PS
            self._push_controls()

            # Show the monitor's sampling flop each new reference count early
            # This stands for gate delay between the reference domain and the
            # sampling flop, in the bench only.
            upcoming = self.next_ref_ps
            if (self.sample_lead_ps and self.ref_running and upcoming != self._lead_edge_ps
                    and upcoming - self.sample_lead_ps <= end):
                self._queue(max(upcoming - self.sample_lead_ps, now), "gray", None)
                self._lead_edge_ps = upcoming

            # Schedule the reference edges of this chunk
            rises = []
            while self.ref_running and self.next_ref_ps <= end:
                edge = self.next_ref_ps
                rises.append(self.plant_s(edge))
                self.ref_edges_ps.append(edge)
                self._queue(edge, "ref", 1)
                self._queue(edge + self.ref_period_ps // 2, "ref", 0)
                self.next_ref_ps += self.ref_period_ps
                if self.wander is not None:
                    self.next_ref_ps += self.wander.next_move()
                self.vctrl.append((edge, self.plant.vctrl))

            # Step the plant and drive what it returns
            for time_s, name, level in self.plant.advance(self.plant_s(end), rises):
                self._queue(max(self.sim_ps(time_s), now), name, level)
            while self._drive and self._drive[0][0] <= end:
                time_ps, _, name, level = heapq.heappop(self._drive)
                if time_ps > now:
                    await Timer(time_ps - now, "ps")
                    now = time_ps
                if name == "gray":
                    count = dut.monitor.ref_gray
                    count.value = GRAY_NEXT[int(count.value)]
                else:
                    signals[name].value = level
            if end > now:
                await Timer(end - now, "ps")
            now = end

            if self.plant.last_offset_s is not None and self.plant.last_offset_s is not offset:
                offset = self.plant.last_offset_s
                self.offsets.append((now, offset))

    # Waiting on pins

    async def wait_pin(self, name, level, limit_ns):
        """Wait until a pin reads level; return the time in ps, or None after limit_ns."""
        deadline = self.now_ps() + limit_ns * 1000
        while self.pins[name] != level:
            if self.now_ps() >= deadline:
                return None
            await Timer(10, "ns")
        for time_ps, value in reversed(self.log[name]):
            if value == level:
                return time_ps
        return self.now_ps()

    def changes(self, name, after_ps=0):
        return [(time_ps, value) for time_ps, value in self.log[name] if time_ps > after_ps]

    # Register access

    async def write(self, address, data):
        dut = self.dut
        await RisingEdge(dut.pclk)
        dut.psel.value = 1
        dut.pwrite.value = 1
        dut.penable.value = 0
        dut.paddr.value = address
        dut.pwdata.value = data
        await RisingEdge(dut.pclk)
        dut.penable.value = 1
        await RisingEdge(dut.pclk)
        dut.psel.value = 0
        dut.penable.value = 0
        dut.pwrite.value = 0

    async def read(self, address):
        dut = self.dut
        await RisingEdge(dut.pclk)
        dut.psel.value = 1
        dut.pwrite.value = 0
        dut.penable.value = 0
        dut.paddr.value = address
        await RisingEdge(dut.pclk)
        dut.penable.value = 1
        await RisingEdge(dut.pclk)
        value = int(dut.prdata.value)
        dut.psel.value = 0
        dut.penable.value = 0
        return value


class PhaseWander:
    """Offsets of successive reference edges along a seeded random path."""

    def __init__(self, amplitude_ps, span_edges, seed):
        if amplitude_ps < 0 or span_edges < 1:
            raise ValueError("the wander needs an amplitude of zero or more and a span of an edge or more")
        self.amplitude_ps = amplitude_ps
        self.span = int(span_edges)
        self.random = random.Random(seed)
        self.start_ps = 0.0
        self.goal_ps = self._draw()
        self.index = 0
        self.offset_ps = 0

    def _draw(self):
        return self.random.uniform(-self.amplitude_ps, self.amplitude_ps)

    def next_move(self):
        """How much later than one period the next edge comes, in whole ps."""
        self.index += 1
        if self.index > self.span:
            self.start_ps, self.goal_ps, self.index = self.goal_ps, self._draw(), 1
        offset = round(self.start_ps + self.index / self.span * (self.goal_ps - self.start_ps))
        move = offset - self.offset_ps
        self.offset_ps = offset
        return move


class WindowLog:
    """Every window of the fallback as it closes: its end, count error and band."""

    def __init__(self, dut):
        self.dut = dut
        self.windows = []
        cocotb.start_soon(self._run())

    async def _run(self):
        fallback = self.dut.fallback
        closing = None
        while True:
            await RisingEdge(self.dut.ref_clk)
            if closing is not None:
                closing["end_ps"] = int(get_sim_time("ps"))
                self.windows.append(closing)
                closing = None
            await Timer(1, "ps")
            if (int(fallback.state.value) == FLL_COUNT_STATE
                    and int(fallback.cycles.value) == FLL_WINDOW - 1):
                closing = {"error": fallback.count_error.value.to_signed(),
                           "band": int(self.dut.band.value)}

    def after(self, time_ps):
        return [window for window in self.windows if window["end_ps"] > time_ps]
