# ============================================================================
# tilebench.py    one clocked tile on the injection bench, one mismatch draw
# ============================================================================

import os
import time

import numpy

from tomet.ngspice import Session
from tomet.search import MeasurementError, code_pins, read_bit

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

TRIM_POINT = (27.0, 1.2)

# ---- clock (s) ----
PERIOD       = 10e-9
CLOCK_RISE   = 0.15e-9        # first rising edge, after the operating point
EDGE         = 50e-12
HALT_LEAD    = 0.1e-9         # a run halts this long before a rising edge
RETURN_DELAY = 1e-9           # the input returns this long into pre-charge
RETURN_EDGE  = 1e-9           # slowly, while the nodes are held, so that the return costs few steps

# ---- simulation ----
WARM_UP      = 7              # cycles from the operating point before a decision
STEP_LIMIT   = 200e-12        # the code-63 offset moves by 0.01 mV against 100 ps
OPTIONS      = "method=gear reltol=1e-4 noopiter"

# ---- injection and reads ----
STEP_EDGE    = 40e-12
EARLY_BIT    = 1.2e-9         # most decisions at tt and ff_hot have committed by then
SETTLE_BIT   = 2.2e-9
SETTLE_SLOW  = 4.5e-9
TIE_STEP     = 1e-6
COMMON_MODE  = 0.6
RATIO_STEP   = 0.2
RATIO_RANGE  = (0.005, 0.5)
READ_SPAN    = 1.5e-9
SWING        = 25e-3          # node input of the cycles before a decision, either side of the flip point

PINS = ("t6", "t5", "t4", "t3", "t2", "t1", "t0")

DECK = """* offset bench, clocked tile with injection capacitors
.include {header}
.include {netlist}
.include {root}/cells/tomet_tile.spice
.param vdd={vdd}

* ---- clock through a kit buffer ----
VCLK   clkin  0      PULSE(0 {vdd} {clock_rise} {edge} {edge} {high} {period})

* ---- differential injection ----
VINA   ina    0      PWL(0 {common} 1 {common})
VINB   inb    0      PWL(0 {common} 1 {common})

.include {root}/benches/tile_bench.inc

.save v(a) v(b) v(bit) v(xtile.pch) v(xtile.eva) v(xtile.xout.resetb)
.option {options}
.end
"""


def rise(cycle):
    """Rising CLK edge that starts evaluate in a cycle, counted from the operating point."""
    return CLOCK_RISE + cycle * PERIOD


def first_crossing(times, volts, level, rising, after=0.0):
    """First time after a given time at which a waveform crosses a level."""
    side = volts > level if rising else volts < level
    hits = numpy.nonzero((times > after) & side)[0]
    if len(hits) == 0:
        return None
    return float(times[hits[0]])


class Waveform:
    """Piece-wise linear source that is written again each time the run halts.

    Only the points from the halt on are written, with the level there as
    the first, so the command stays short however long the run. Each new
    corner is also a breakpoint, which a halted transient would not add.
    """

    def __init__(self, level):
        self.points = [(0.0, float(level))]

    def copy(self):
        waveform = Waveform(0.0)
        waveform.points = list(self.points)
        return waveform

    def level_at(self, time):
        times, levels = zip(*self.points)
        return float(numpy.interp(time, times, levels))

    def move(self, at, level, edge=EDGE):
        """Ramps from the present level to a new one over an edge starting at a time."""
        if at <= self.points[-1][0]:
            raise MeasurementError(f"source edge at {at:g} s precedes its last point at {self.points[-1][0]:g} s")
        self.points += [(at, self.points[-1][1]), (at + edge, float(level))]

    def apply(self, session, name, now):
        later = [(time, level) for time, level in self.points if time > now]
        points = [(now, self.level_at(now))] + later
        points.append((points[-1][0] + PERIOD, points[-1][1]))
        flat = " ".join(f"{time!r} {level!r}" for time, level in points)
        session.command(f"alter @{name}[pwl] = [ {flat} ]")
        if now > 0.0:
            for time, _ in later:
                session.breakpoint(time)


class InjectionBench:
    """The whole tile, clocked at 100 MHz as a product runs, held in one ngspice process.

    A run starts from the operating point at the present conditions and
    code and is clocked for warm_up cycles before its decision cycle. Every
    decision of a run is that cycle of the same halted run, taken in a
    forked copy of the process, so each is the decision after warm_up cycles
    of the clocked tile. Temperature, code and device parameters are read
    only when a run starts, so a change of any starts a new run. The
    mismatch draw is the same for every run of the process.
    """

    def __init__(self, folder, header, netlist, subvdd=True, warm_up=WARM_UP):
        self.subvdd = subvdd
        self.warm_up = warm_up
        self.temp, self.vdd = TRIM_POINT
        self.code = 0
        self.guide = 0.0
        self.decisions = 0
        self.cycles = 0
        self.slow_decisions = 0
        self.runs = 0
        self.cpu = 0.0
        self.known = {}
        self.timings = {}
        self.devices = {}
        self.live = False
        self.state = 0

        deck = DECK.format(header=header, netlist=netlist, root=ROOT, vdd=self.vdd,
                           clock_rise=CLOCK_RISE, edge=EDGE, high=PERIOD / 2 - EDGE,
                           period=PERIOD, common=COMMON_MODE, options=OPTIONS)
        path = os.path.join(folder, "offset_bench.sp")
        with open(path, "w") as handle:
            handle.write(deck)
        self.session = Session(path)
        self.set_conditions(*TRIM_POINT)

    def close(self):
        self.session.close()

    # ------------------------------------------------------------------------
    # Conditions, code and runs
    # ------------------------------------------------------------------------

    def set_conditions(self, temp, vdd):
        self.temp, self.vdd = temp, vdd
        self.restart()

    def alter_device(self, instance, parameter, value):
        """Sets a device parameter for the runs that start from now on."""
        self.devices[(instance, parameter)] = value
        self.restart()

    def set_code(self, code, guide=0.0):
        """Sets the trim code, and the flip point expected there for the cycles before a decision.

        A code is read only in a run of its own. Changed in a running tile,
        the legs' gate reference takes ten or more cycles to recover at
        -40 C, so a run from the operating point at the code is both faster
        and exact.
        """
        code_pins(code)
        if code != self.code:
            self.restart()
        self.code = code
        self.guide = guide

    def restart(self):
        """The next decision starts a new run, for new conditions, code or device parameters."""
        self.live = False

    def _start(self):
        """Starts a run at the present code and halts it before its decision cycle.

        A reset clears the halted run, whose time a new stop may not precede,
        and with it every alter, so the conditions and device parameters are
        set again. The mismatch draw survives it. The first cycle decides
        with no input and gives the gap and the coupling ratio for the
        cycles after it.
        """
        run = self.session.command
        if self.runs:
            run("reset")
        run(f"alter vdd dc = {self.vdd}")
        run(f"alter vddb dc = {self.vdd}")
        run(f"alter vsub dc = {self.vdd if self.subvdd else 0}")
        run(f"alter @vclk[pulse] = [ 0 {self.vdd} {CLOCK_RISE} {EDGE} {EDGE} {PERIOD / 2 - EDGE} {PERIOD} ]")
        run(f"option temp={self.temp}")
        for (instance, parameter), value in self.devices.items():
            run(f"alter @{instance}[{parameter}] = {value!r}")
        for pin, level in zip(PINS, code_pins(self.code)):
            run(f"alter v{pin} dc = {level * self.vdd}")
        self.sources = {"vina": Waveform(COMMON_MODE), "vinb": Waveform(COMMON_MODE)}
        for name, waveform in self.sources.items():
            waveform.apply(self.session, name, 0.0)

        analysis = f"tran 20p {rise(self.warm_up + 1)!r} 0 {STEP_LIMIT!r}"
        self.runs += 1
        self.live = True
        self.state += 1
        self.cycle = min(self.warm_up, 1)
        self._advance(self.cycle, rise(self.cycle) - HALT_LEAD, analysis)
        self._find_gap()
        self._run_on(self.warm_up)

    def _run_on(self, cycle):
        """Clocks the tile on to its decision cycle, alternating the input of the cycles before it.

        The input swings either side of the expected flip point, so the
        decisions alternate as a trimmed part's random bits would, and the
        cycle just before a decision always decides the same way. The run
        halts before every cycle, as ngspice cuts off a long source vector.
        """
        while self.cycle < cycle:
            sign = 1 if (cycle - self.cycle) % 2 else -1
            self._inject(self.sources, self.cycle, (self.guide + sign * SWING) / self.ratio)
            now = float(self.session.vector("time")[-1])
            for name, waveform in self.sources.items():
                waveform.apply(self.session, name, now)
            self._advance(1, rise(self.cycle + 1) - HALT_LEAD)
            self.cycle += 1

    def _inject(self, sources, cycle, source_step):
        """A source step inside the gap of a cycle, returned early in the next pre-charge."""
        start = rise(cycle) + self.step_at - STEP_EDGE / 2
        back = rise(cycle) + PERIOD / 2 + RETURN_DELAY
        for name, sign in (("vina", 1), ("vinb", -1)):
            sources[name].move(start, COMMON_MODE + sign * source_step / 2, STEP_EDGE)
            sources[name].move(back, COMMON_MODE, RETURN_EDGE)

    def _advance(self, cycles, until, analysis=None):
        began = time.process_time()
        self.session.run_until(until, analysis)
        self.cpu += time.process_time() - began
        self.cycles += cycles

    def _ready(self):
        if not self.live:
            self._start()

    # ------------------------------------------------------------------------
    # Gap and coupling ratio
    # ------------------------------------------------------------------------

    def _find_gap(self):
        """Places the injection step in the middle of the non-overlap gap.

        The gap is read in the cycle that the run has just made, or in a
        forked first cycle when the run decides in its first. The gap and
        the coupling ratio belong to the part, the conditions and the cycle,
        so a later run at the same ones reuses them.
        """
        key = (self.temp, self.vdd, self.cycle)
        if key in self.timings:
            self.step_at, self.gap, self.ratio = self.timings[key]
            return
        if self.cycle > 0:
            times = self.session.vector("time")
            start = rise(self.cycle - 1)
            pch = self.session.vector("v(xtile.pch)")
            eva = self.session.vector("v(xtile.eva)")
        else:
            (times, pch, eva), cpu = self.session.fork(self._first_cycle)
            self.cpu += cpu
            start = rise(0)
        pch_fall = first_crossing(times, pch, self.vdd / 2, rising=False, after=start)
        eva_rise = first_crossing(times, eva, self.vdd / 2, rising=True, after=start)
        if pch_fall is None or eva_rise is None:
            raise MeasurementError("PCH never falls or EVA never rises after the clock edge")
        pch_fall, eva_rise = pch_fall - start, eva_rise - start
        if eva_rise - pch_fall < 2 * STEP_EDGE:
            raise MeasurementError(
                f"non-overlap gap of {(eva_rise - pch_fall) * 1e12:.0f} ps leaves no room for the step")
        self.step_at = 0.5 * (pch_fall + eva_rise)
        self.gap = (pch_fall, eva_rise)
        self.ratio = self._coupling_ratio()
        self.timings[key] = (self.step_at, self.gap, self.ratio)

    def _first_cycle(self, session):
        session.run_until(rise(0) + 1e-9)
        return tuple(session.vector(name) for name in ("time", "v(xtile.pch)", "v(xtile.eva)"))

    def _coupling_ratio(self):
        """Node step over source step, read before the release."""
        def read(session):
            self._step(session, RATIO_STEP)
            start = rise(self.cycle)
            session.run_until(start + self.gap[1])
            before = start + self.step_at - STEP_EDGE
            after = start + self.gap[1] - 30e-12
            value = session.value_at
            return ((value("v(a)", after) - value("v(b)", after))
                    - (value("v(a)", before) - value("v(b)", before))) / RATIO_STEP

        ratio = self._fork(read)
        if not RATIO_RANGE[0] < ratio < RATIO_RANGE[1]:
            raise MeasurementError(f"coupling ratio {ratio:.4f} is not that of the bench capacitors")
        return ratio

    # ------------------------------------------------------------------------
    # Decisions
    # ------------------------------------------------------------------------

    def _fork(self, work):
        value, cpu = self.session.fork(work)
        self.cpu += cpu
        return value

    def _step(self, session, source_step):
        """Steps the source inside the gap of the decision cycle, in a forked copy."""
        sources = {name: self.sources[name].copy() for name in ("vina", "vinb")}
        self._inject(sources, self.cycle, source_step)
        now = float(session.vector("time")[-1])
        for name, waveform in sources.items():
            waveform.apply(session, name, now)

    def decide(self, node_volts):
        """BIT of the decision cycle with node_volts (V(A) - V(B)) injected.

        Near the flip point the latch can still be resolving when BIT is first
        read, so a mid-rail BIT is read again later, still inside evaluate.
        Only a BIT that is mid-rail after that is a failure. A decision
        already taken in the same state and with the same input is not run
        again.
        """
        self._ready()
        key = (self.state, float(node_volts))
        if key not in self.known:
            self.known[key] = self._decide(node_volts)
        return self.known[key]

    def _decide(self, node_volts):
        bit, slow = self._read_after(node_volts)
        if bit is None:
            # An input at the flip point to far within the bisection's
            # resolution can hold the latch open through evaluate, so the
            # tie is decided 1 uV away.
            bit, _ = self._read_after(node_volts + TIE_STEP)
            if bit is None:
                raise MeasurementError(f"BIT is still mid-rail at the long read at code {self.code:+d}, "
                                       f"{node_volts * 1e3:+.4f} mV and 1 uV past it")
        self.slow_decisions += slow
        return bit

    def _read_after(self, node_volts):
        """BIT and whether it needed the long read, or None when still deciding then."""
        def read(session):
            self._step(session, node_volts / self.ratio)
            for settle in (EARLY_BIT, SETTLE_BIT, SETTLE_SLOW):
                at = rise(self.cycle) + self.gap[1] + settle
                session.run_until(at)
                try:
                    return self._bit(session, at), settle == SETTLE_SLOW
                except MeasurementError:
                    continue
            return None, True

        self.decisions += 1
        return self._fork(read)

    def _bit(self, session, at):
        """BIT at a time in the decision cycle.

        BIT is cleared at EVA, so a low BIT is a 0 only where the sense
        stage has committed it (resetb low). A latch still deciding reads as
        mid-rail, never as a 0.
        """
        bit = read_bit(session.value_at("v(bit)", at), self.vdd)
        if bit == 0 and session.value_at("v(xtile.xout.resetb)", at) > 0.1 * self.vdd:
            raise MeasurementError("BIT is low but resetb has not fallen, so the latch is still deciding")
        return bit

    def differential(self, node_volts):
        """Times from the decision cycle's clock edge and V(A) - V(B) of one release."""
        self._ready()

        def read(session):
            self._step(session, node_volts / self.ratio)
            start = rise(self.cycle)
            session.run_until(start + self.gap[1] + READ_SPAN)
            times = session.vector("time")
            keep = times >= start
            split = session.vector("v(a)") - session.vector("v(b)")
            return times[keep] - start, split[keep]

        self.decisions += 1
        return self._fork(read)

    def decide_at_code(self, code):
        self.set_code(code)
        return self.decide(0.0)
