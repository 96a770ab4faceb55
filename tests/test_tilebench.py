# ============================================================================
# test_tilebench.py    gap, coupling ratio and BIT reading of the bench
# ============================================================================

import numpy
import pytest

from tomet.search import MeasurementError
from tomet.tilebench import CLOCK_RISE, InjectionBench

VDD = 1.2


class Waveforms:
    """Stands in for the ngspice session with waveforms of known shape."""

    def __init__(self, pch_fall, eva_rise, ratio=0.1, bit=lambda step: VDD, commit=0.5e-9,
                 resetb=None):
        self.pch_fall, self.eva_rise, self.ratio, self.bit = pch_fall, eva_rise, ratio, bit
        self.commit = commit
        self.resetb = resetb          # level of resetb when BIT reads low, committed if None
        self.last_bit = VDD
        self.commands = []
        self.step = 0.0
        self.step_end = 0.0
        self.times = numpy.linspace(0, 6e-9, 6001)

    def command(self, line):
        self.commands.append(line)
        if line.startswith("alter @vina[pwl]"):
            words = line.split()
            self.step = 2 * (float(words[-2]) - 0.6)
            self.step_end = float(words[-3])
        return []

    def _edge(self, at, rising):
        level = numpy.clip((self.times - at) / 40e-12 + 0.5, 0, 1) * VDD
        return level if rising else VDD - level

    def vector(self, name):
        if name == "time":
            return self.times
        if name == "v(xtile.pch)":
            return self._edge(self.pch_fall, rising=False)
        if name == "v(xtile.eva)":
            return self._edge(self.eva_rise, rising=True)
        level = self.bit(self.step)
        decided = self.times >= self.eva_rise + self.commit
        if name == "v(bit)":
            return numpy.where(decided, level, 0.0)
        if name == "v(xtile.xout.resetb)":
            return numpy.where(decided & (level <= 0.1 * VDD), 0.0, VDD)
        raise KeyError(name)

    def value_at(self, name, time):
        if name == "v(bit)":
            self.last_bit = self.bit(self.step)
            return self.last_bit
        if name == "v(xtile.xout.resetb)":
            if self.resetb is not None:
                return self.resetb
            return 0.0 if self.last_bit <= 0.1 * VDD else VDD
        node = 0.6 + (time > self.step_end) * self.ratio * self.step / 2
        return node if name == "v(a)" else 1.2 - node

    def close(self):
        pass


def bench_on(waveforms):
    bench = object.__new__(InjectionBench)
    bench.session = waveforms
    bench.vdd, bench.temp, bench.code = VDD, 27.0, 0
    bench.transients, bench.slow_decisions, bench.cpu = 0, 0, 0.0
    bench.known, bench.timings, bench.subvdd = {}, {}, True
    bench._find_gap()
    return bench


def test_step_lands_in_the_middle_of_the_gap():
    bench = bench_on(Waveforms(CLOCK_RISE + 0.20e-9, CLOCK_RISE + 0.45e-9))
    assert bench.step_at == pytest.approx(CLOCK_RISE + 0.325e-9, abs=2e-12)


def test_edges_are_not_swapped():
    # PCH falling later than EVA rising is no gap at all
    with pytest.raises(MeasurementError):
        bench_on(Waveforms(CLOCK_RISE + 0.45e-9, CLOCK_RISE + 0.20e-9))


def test_narrow_gap_is_refused():
    with pytest.raises(MeasurementError):
        bench_on(Waveforms(CLOCK_RISE + 0.20e-9, CLOCK_RISE + 0.25e-9))


@pytest.mark.parametrize("ratio", [0.05, 0.1, 0.2])
def test_coupling_ratio_is_read_back(ratio):
    bench = bench_on(Waveforms(CLOCK_RISE + 0.2e-9, CLOCK_RISE + 0.45e-9, ratio=ratio))
    assert bench.ratio == pytest.approx(ratio, rel=1e-3)


def test_absurd_coupling_ratio_fails():
    with pytest.raises(MeasurementError):
        bench_on(Waveforms(CLOCK_RISE + 0.2e-9, CLOCK_RISE + 0.45e-9, ratio=0.9))


def test_node_input_is_scaled_by_the_ratio():
    waveforms = Waveforms(CLOCK_RISE + 0.2e-9, CLOCK_RISE + 0.45e-9, ratio=0.1,
                          bit=lambda step: VDD if step * 0.1 > 2e-3 else 0.0)
    bench = bench_on(waveforms)
    assert bench.decide(2.5e-3) == 1
    assert bench.decide(1.5e-3) == 0
    assert bench.decide(-2.5e-3) == 0


def test_mid_rail_bit_gets_longer_runs_then_fails():
    bench = bench_on(Waveforms(CLOCK_RISE + 0.2e-9, CLOCK_RISE + 0.45e-9, bit=lambda step: 0.6))
    runs = bench.transients
    with pytest.raises(MeasurementError):
        bench.decide(1e-3)
    assert bench.transients == runs + 3
    assert bench.slow_decisions == 1


def test_slow_bit_that_settles_is_read():
    reads = iter([0.6, VDD])
    bench = bench_on(Waveforms(CLOCK_RISE + 0.2e-9, CLOCK_RISE + 0.45e-9))
    bench.session.bit = lambda step: next(reads)
    assert bench.decide(1e-3) == 1
    assert bench.slow_decisions == 1


def test_gap_run_is_the_decision_at_zero():
    bench = bench_on(Waveforms(CLOCK_RISE + 0.2e-9, CLOCK_RISE + 0.45e-9))
    runs = bench.transients
    assert bench.decide(0.0) == 1
    assert bench.transients == runs


def test_a_decision_is_run_once_for_each_code_and_input():
    bench = bench_on(Waveforms(CLOCK_RISE + 0.2e-9, CLOCK_RISE + 0.45e-9))
    runs = bench.transients
    bench.decide(1e-3)
    bench.decide(1e-3)
    assert bench.transients == runs + 1
    bench.set_code(5)
    bench.decide(1e-3)
    assert bench.transients == runs + 2


def test_new_conditions_decide_again():
    bench = bench_on(Waveforms(CLOCK_RISE + 0.2e-9, CLOCK_RISE + 0.45e-9))
    bench.decide(1e-3)
    bench.set_conditions(27.0, VDD)
    runs = bench.transients
    bench.decide(1e-3)
    assert bench.transients == runs + 1


def test_low_bit_without_resetb_is_no_zero():
    bench = bench_on(Waveforms(CLOCK_RISE + 0.2e-9, CLOCK_RISE + 0.45e-9,
                               bit=lambda step: 0.0))
    assert bench.decide(-1e-3) == 0
    bench.session.resetb = VDD
    runs = bench.transients
    with pytest.raises(MeasurementError):
        bench.decide(-2e-3)
    assert bench.transients == runs + 3


def test_tie_at_the_flip_point_is_decided_just_above_it():
    reads = iter([0.6, 0.6, VDD])
    bench = bench_on(Waveforms(CLOCK_RISE + 0.2e-9, CLOCK_RISE + 0.45e-9))
    bench.session.bit = lambda step: next(reads)
    assert bench.decide(1e-3) == 1
    assert bench.session.step * bench.ratio == pytest.approx(1e-3 + 1e-6, rel=1e-6)
