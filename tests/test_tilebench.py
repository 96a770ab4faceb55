# ============================================================================
# test_tilebench.py    clock, sources, gap, coupling ratio and BIT reading
# ============================================================================

import copy

import numpy
import pytest

from tomet.search import MeasurementError
from tomet.tilebench import (CLOCK_RISE, COMMON_MODE, PERIOD, SWING, InjectionBench, Waveform,
                             first_crossing, rise)

VDD = 1.2


# ---- clock and sources ----

def test_each_cycle_starts_one_period_after_the_last():
    assert rise(0) == pytest.approx(CLOCK_RISE)
    assert rise(7) - rise(6) == pytest.approx(PERIOD)


def test_first_crossing_in_either_direction_and_none():
    times = numpy.linspace(0, 1, 101)
    ramp = times.copy()
    assert first_crossing(times, ramp, 0.5, rising=True) == pytest.approx(0.51)
    assert first_crossing(times, 1 - ramp, 0.5, rising=False) == pytest.approx(0.51)
    assert first_crossing(times, ramp, 0.5, rising=True, after=0.705) == pytest.approx(0.71)
    assert first_crossing(times, ramp, 2.0, rising=True) is None


class Recorder:
    def __init__(self):
        self.commands, self.breakpoints = [], []

    def command(self, line):
        self.commands.append(line)

    def breakpoint(self, time):
        self.breakpoints.append(time)


def pwl_points(line):
    values = [float(word) for word in line.split("[")[-1].split("]")[0].split()]
    return list(zip(values[0::2], values[1::2]))


def test_a_source_is_written_from_the_halt_on():
    waveform = Waveform(0.6)
    waveform.move(10e-9, 0.7, 40e-12)
    waveform.move(20e-9, 0.6, 40e-12)
    session = Recorder()
    waveform.apply(session, "vina", 15e-9)
    points = pwl_points(session.commands[-1])
    assert points[0] == pytest.approx((15e-9, 0.7))
    assert [time for time, _ in points[1:3]] == pytest.approx([20e-9, 20.04e-9])
    assert session.breakpoints == pytest.approx([20e-9, 20.04e-9])


def test_a_source_written_at_the_start_sets_no_breakpoint():
    session = Recorder()
    Waveform(0.6).apply(session, "vina", 0.0)
    assert pwl_points(session.commands[-1])[0] == pytest.approx((0.0, 0.6))
    assert session.breakpoints == []


def test_a_source_edge_before_its_last_point_is_refused():
    waveform = Waveform(0.6)
    waveform.move(10e-9, 0.7)
    with pytest.raises(MeasurementError):
        waveform.move(5e-9, 0.6)


# ---- the bench on a session with waveforms of known shape ----

class Tile:
    """Stands in for the ngspice session, with the gap in every cycle at the same place."""

    def __init__(self, pch_fall, eva_rise, ratio=0.0133, bit=lambda node: VDD, resetb=None):
        self.pch_fall, self.eva_rise, self.ratio, self.bit = pch_fall, eva_rise, ratio, bit
        self.resetb = resetb          # level of resetb when BIT reads low, committed if None
        self.now = 0.0
        self.sources = {"vina": [(0.0, COMMON_MODE)], "vinb": [(0.0, COMMON_MODE)]}
        self.commands = []
        self.forks = 0

    def command(self, line):
        self.commands.append(line)
        for name in self.sources:
            if line.startswith(f"alter @{name}[pwl]"):
                points = pwl_points(line)
                kept = [point for point in self.sources[name] if point[0] < points[0][0]]
                self.sources[name] = kept + points
        return []

    def breakpoint(self, time):
        pass

    def run_until(self, time, analysis=None):
        self.now = time + 1e-12
        return self.now

    def fork(self, work):
        self.forks += 1
        return work(copy.deepcopy(self)), 0.0

    def _source(self, name, time):
        times, levels = zip(*self.sources[name])
        return float(numpy.interp(time, times, levels))

    def _node_input(self, time):
        return self.ratio * (self._source("vina", time) - self._source("vinb", time))

    def _cycle_start(self, time):
        return CLOCK_RISE + numpy.floor((time - CLOCK_RISE) / PERIOD) * PERIOD

    def vector(self, name):
        times = numpy.linspace(0, self.now, int(self.now / 1e-12) + 1)
        if name == "time":
            return times
        start = CLOCK_RISE + numpy.floor((times - CLOCK_RISE + PERIOD) / PERIOD) * PERIOD - PERIOD
        local = times - start
        if name == "v(xtile.pch)":
            return numpy.clip((local - self.pch_fall) / 40e-12 + 0.5, 0, 1) * -VDD + VDD
        if name == "v(xtile.eva)":
            return numpy.clip((local - self.eva_rise) / 40e-12 + 0.5, 0, 1) * VDD
        raise KeyError(name)

    def value_at(self, name, time):
        start = self._cycle_start(time)
        if name in ("v(a)", "v(b)"):
            half = self._node_input(time) / 2
            return 0.6 + half if name == "v(a)" else 0.6 - half
        decided = self.bit(self._node_input(start + self.eva_rise - 1e-12))
        if name == "v(bit)":
            return decided
        if name == "v(xtile.xout.resetb)":
            if self.resetb is not None:
                return self.resetb
            return 0.0 if decided <= 0.1 * VDD else VDD
        raise KeyError(name)

    def close(self):
        pass


GAP = (0.20e-9, 0.45e-9)


def bench_on(tile, warm_up=0):
    bench = object.__new__(InjectionBench)
    bench.session = tile
    bench.subvdd, bench.warm_up = True, warm_up
    bench.temp, bench.vdd, bench.code, bench.guide = 27.0, VDD, 0, 0.0
    bench.decisions = bench.cycles = bench.slow_decisions = bench.runs = bench.state = 0
    bench.cpu = 0.0
    bench.known, bench.timings, bench.devices, bench.live = {}, {}, {}, False
    return bench


@pytest.mark.parametrize("warm_up", [0, 1, 7])
def test_step_lands_in_the_middle_of_the_gap(warm_up):
    bench = bench_on(Tile(*GAP), warm_up)
    bench.decide(0.0)
    assert bench.step_at == pytest.approx(0.325e-9, abs=2e-12)
    assert bench.cycle == warm_up


def test_edges_are_not_swapped():
    # PCH falling later than EVA rising is no gap at all
    with pytest.raises(MeasurementError):
        bench_on(Tile(0.45e-9, 0.20e-9)).decide(0.0)


def test_narrow_gap_is_refused():
    with pytest.raises(MeasurementError):
        bench_on(Tile(0.20e-9, 0.25e-9)).decide(0.0)


@pytest.mark.parametrize("ratio", [0.0133, 0.05, 0.2])
def test_coupling_ratio_is_read_back(ratio):
    bench = bench_on(Tile(*GAP, ratio=ratio))
    bench.decide(0.0)
    assert bench.ratio == pytest.approx(ratio, rel=1e-3)


def test_absurd_coupling_ratio_fails():
    with pytest.raises(MeasurementError):
        bench_on(Tile(*GAP, ratio=0.9)).decide(0.0)


@pytest.mark.parametrize("warm_up", [0, 7])
def test_node_input_is_scaled_by_the_ratio(warm_up):
    tile = Tile(*GAP, bit=lambda node: VDD if node > 2e-3 else 0.0)
    bench = bench_on(tile, warm_up)
    assert bench.decide(2.5e-3) == 1
    assert bench.decide(1.5e-3) == 0
    assert bench.decide(-2.5e-3) == 0


def test_cycles_before_a_decision_alternate_about_the_guide_and_end_above_it():
    tile = Tile(*GAP)
    bench = bench_on(tile, warm_up=7)
    bench.set_code(0, guide=-3e-3)
    bench.decide(0.0)
    inputs = [tile._node_input(rise(cycle) + GAP[1] - 1e-12) for cycle in range(1, 7)]
    expected = [-3e-3 + (SWING if (7 - cycle) % 2 else -SWING) for cycle in range(1, 7)]
    assert inputs == pytest.approx(expected, rel=1e-3)
    assert inputs[-1] > -3e-3


def test_mid_rail_bit_gets_a_long_read_then_a_tie_then_fails():
    bench = bench_on(Tile(*GAP, bit=lambda node: 0.6))
    with pytest.raises(MeasurementError):
        bench.decide(1e-3)
    assert bench.decisions == 2


def test_a_decision_is_run_once_for_each_state_and_input():
    bench = bench_on(Tile(*GAP))
    bench.decide(1e-3)
    decisions = bench.decisions
    bench.decide(1e-3)
    assert bench.decisions == decisions
    bench.set_code(5)
    bench.decide(1e-3)
    assert bench.decisions == decisions + 1


def test_new_conditions_or_devices_start_a_new_run():
    bench = bench_on(Tile(*GAP))
    bench.decide(1e-3)
    runs = bench.runs
    bench.set_conditions(27.0, VDD)
    bench.decide(1e-3)
    bench.alter_device("n.x1", "delvto", 1e-3)
    bench.decide(1e-3)
    assert bench.runs == runs + 2
    assert "alter @n.x1[delvto] = 0.001" in bench.session.commands


def test_the_same_code_keeps_its_run():
    bench = bench_on(Tile(*GAP))
    bench.set_code(3)
    bench.decide(1e-3)
    runs = bench.runs
    bench.set_code(3, guide=1e-3)
    bench.decide(2e-3)
    assert bench.runs == runs


def test_low_bit_without_resetb_is_no_zero():
    tile = Tile(*GAP, bit=lambda node: 0.0)
    bench = bench_on(tile)
    assert bench.decide(-1e-3) == 0
    tile.resetb = VDD
    with pytest.raises(MeasurementError):
        bench.decide(-2e-3)
