# ============================================================================
# tilebench.py    one tile on the injection bench, one mismatch draw
# ============================================================================

import os
import time

import numpy

from tomet.ngspice import Session, SimulationError
from tomet.search import MeasurementError, code_pins, read_bit

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

TRIM_POINT = (27.0, 1.2)

# ---- bench timing (s) ----
CLOCK_RISE   = 0.15e-9
EDGE         = 50e-12
STEP_EDGE    = 40e-12
SETTLE       = 2.2e-9
SETTLE_SLOW  = 4.5e-9
TIE_STEP     = 1e-6
COMMON_MODE  = 0.6
RATIO_STEP   = 0.2

PINS = ("t6", "t5", "t4", "t3", "t2", "t1", "t0")

DECK = """* offset bench, tile with injection capacitors
.include {header}
.include {netlist}
.include {root}/cells/tomet_tile.spice
.param vdd={vdd}

* ---- clock through a kit buffer ----
VCLK   clkin  0      PWL(0 0 {clock_rise} 0 {clock_top} {vdd})

* ---- differential injection ----
VINA   ina    0      PWL(0 {common} 0.5n {common} 0.54n {common})
VINB   inb    0      PWL(0 {common} 0.5n {common} 0.54n {common})

.include {root}/benches/tile_bench.inc

.save v(a) v(b) v(bit) v(xtile.pch) v(xtile.eva) v(xtile.xout.resetb)
.option method=gear reltol=1e-4 noopiter
.end
"""


class InjectionBench:
    """The whole tile with its bench, held in one ngspice process.

    Temperature, supply, trim code and input change by alter and option, never
    by reset, so the trim point and the corner see one mismatch draw.
    """

    def __init__(self, folder, header, netlist, subvdd=True):
        self.subvdd = subvdd
        self.temp, self.vdd = TRIM_POINT
        self.code = 0
        self.transients = 0
        self.slow_decisions = 0
        self.cpu = 0.0
        self.timings = {}

        deck = DECK.format(header=header, netlist=netlist, root=ROOT, vdd=self.vdd,
                           clock_rise=CLOCK_RISE, clock_top=CLOCK_RISE + EDGE,
                           common=COMMON_MODE)
        path = os.path.join(folder, "offset_bench.sp")
        with open(path, "w") as handle:
            handle.write(deck)
        self.session = Session(path)
        self.set_conditions(*TRIM_POINT)

    def close(self):
        self.session.close()

    # ------------------------------------------------------------------------
    # Conditions
    # ------------------------------------------------------------------------

    def set_conditions(self, temp, vdd):
        self.temp, self.vdd = temp, vdd
        run = self.session.command
        run(f"alter vdd dc = {vdd}")
        run(f"alter vddb dc = {vdd}")
        run(f"alter vsub dc = {vdd if self.subvdd else 0}")
        run(f"alter @vclk[pwl] = [ 0 0 {CLOCK_RISE} 0 {CLOCK_RISE + EDGE} {vdd} ]")
        run(f"option temp={temp}")
        self.set_code(self.code)
        # A decision belongs to the conditions, the code and the input, and
        # one taken before a change of conditions is not reused after it.
        self.known = {}

        # The gap and the coupling ratio belong to the part and the
        # conditions, so a return to earlier conditions reuses them.
        if (temp, vdd) in self.timings:
            self.step_at, self.stop, self.gap, self.ratio = self.timings[(temp, vdd)]
        else:
            self._find_gap()
            self.timings[(temp, vdd)] = (self.step_at, self.stop, self.gap, self.ratio)

    def set_code(self, code):
        for pin, level in zip(PINS, code_pins(code)):
            self.session.command(f"alter v{pin} dc = {level * self.vdd}")
        self.code = code

    # ------------------------------------------------------------------------
    # Transients
    # ------------------------------------------------------------------------

    def _transient(self, source_step):
        high = COMMON_MODE + source_step / 2
        low = COMMON_MODE - source_step / 2
        start = self.step_at - STEP_EDGE / 2
        for name, level in (("vina", high), ("vinb", low)):
            self.session.command(
                f"alter @{name}[pwl] = [ 0 {COMMON_MODE} {start} {COMMON_MODE} "
                f"{start + STEP_EDGE} {level} ]")

        # A 100 ps step limit only loosens the quiet stretches, and read the
        # same offsets to the bisection's resolution as 50 ps at 0.82 times
        # the CPU time.
        began = time.process_time()
        self.session.command(f"tran 20p {self.stop} 0 100p")
        self.cpu += time.process_time() - began
        self.transients += 1

    def _crossing(self, name, falling):
        times = self.session.vector("time")
        volts = self.session.vector(name)
        after = times > CLOCK_RISE
        side = volts < self.vdd / 2 if falling else volts > self.vdd / 2
        hits = numpy.nonzero(after & side)[0]
        if len(hits) == 0:
            raise MeasurementError(f"{name} never {'falls' if falling else 'rises'} after the clock edge")
        return times[hits[0]]

    def _find_gap(self):
        """Places the injection step in the middle of the non-overlap gap."""
        self.step_at = CLOCK_RISE + 0.3e-9
        self.stop = CLOCK_RISE + 3e-9
        self._transient(0.0)
        try:
            self.known[(self.code, 0.0)] = self._bit()
        except MeasurementError:
            pass                      # still resolving: decided again when asked
        pch_fall = self._crossing("v(xtile.pch)", falling=True)
        eva_rise = self._crossing("v(xtile.eva)", falling=False)
        if eva_rise - pch_fall < 2 * STEP_EDGE:
            raise MeasurementError(
                f"non-overlap gap of {(eva_rise - pch_fall) * 1e12:.0f} ps leaves no room for the step")
        self.step_at = 0.5 * (pch_fall + eva_rise)
        self.stop = eva_rise + SETTLE
        self.gap = (pch_fall, eva_rise)
        self.ratio = self._coupling_ratio()

    def _coupling_ratio(self):
        """Node step over source step, read before the release."""
        self._transient(RATIO_STEP)
        before = self.step_at - STEP_EDGE
        after = self.gap[1] - 30e-12
        value = self.session.value_at
        change = (value("v(a)", after) - value("v(b)", after)) - (value("v(a)", before) - value("v(b)", before))
        ratio = change / RATIO_STEP
        if not 0.01 < ratio < 0.5:
            raise MeasurementError(f"coupling ratio {ratio:.4f} is not that of the bench capacitors")
        return ratio

    def decide(self, node_volts):
        """BIT after one release with node_volts (V(A) - V(B)) injected.

        Near the flip point the latch can still be resolving when BIT is first
        read, so a mid-rail BIT gets one longer run, still inside evaluate.
        Only a BIT that is mid-rail after that is a failure. A decision
        already taken at the same conditions, code and input is not run again.
        """
        key = (self.code, float(node_volts))
        if key not in self.known:
            self.known[key] = self._decide(node_volts)
        return self.known[key]

    def _decide(self, node_volts):
        try:
            return self._read_after(node_volts)
        except MeasurementError:
            self.slow_decisions += 1
            normal, self.stop = self.stop, self.gap[1] + SETTLE_SLOW
            try:
                try:
                    return self._read_after(node_volts)
                except MeasurementError:
                    # An input at the flip point to far within the
                    # bisection's resolution can hold the latch open through
                    # evaluate, so the tie is decided 1 uV away.
                    return self._read_after(node_volts + TIE_STEP)
            finally:
                self.stop = normal

    def _read_after(self, node_volts):
        self._transient(node_volts / self.ratio)
        return self._bit()

    def _bit(self):
        """BIT of the last transient, read just before its stop.

        BIT is cleared at EVA, so a low BIT is a 0 only where the sense
        stage has committed it (resetb low). A latch still deciding reads as
        mid-rail, never as a 0.
        """
        at = self.stop - 50e-12
        bit = read_bit(self.session.value_at("v(bit)", at), self.vdd)
        if bit == 0 and self.session.value_at("v(xtile.xout.resetb)", at) > 0.1 * self.vdd:
            raise MeasurementError("BIT is low but resetb has not fallen, so the latch is still deciding")
        return bit

    def differential(self, node_volts):
        """Times and V(A) - V(B) of one release with node_volts injected."""
        self._transient(node_volts / self.ratio)
        times = self.session.vector("time")
        return times, self.session.vector("v(a)") - self.session.vector("v(b)")

    def decide_at_code(self, code):
        self.set_code(code)
        return self.decide(0.0)
