#!/usr/bin/env python3
# ============================================================================
# trim_dac.py    trim transfer at the carries and end points
# ============================================================================

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

from tomet.ngspice import SimulationError
from tomet.search import MeasurementError
from tomet.tilebench import TRIM_POINT, InjectionBench
from tomet.transfer import CODES, REFERENCE_CODES, measure_offsets, steps, trim_figures


def main():
    corner = (float(os.environ["SIGNOFF_TEMP"]), float(os.environ["SIGNOFF_VDD"]))
    bench = InjectionBench(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"],
                           os.environ["SIGNOFF_NETLIST"])
    try:
        if corner != TRIM_POINT:
            reference = measure_offsets(bench, REFERENCE_CODES)
            bench.set_conditions(*corner)
        offsets = measure_offsets(bench, CODES)
        if corner == TRIM_POINT:
            reference = offsets
    except (SimulationError, MeasurementError) as error:
        print(f"trim_dac bench failed: {error}", file=sys.stderr)
        return 1
    finally:
        bench.close()

    for code in sorted(offsets):
        print(f"note: code {code:+3d} offset {offsets[code] * 1e3:+8.3f} mV", file=sys.stderr)
    for (low, high), step in steps(offsets).items():
        if step <= 0:
            print(f"note: offset does not fall from code {low} to {high} ({step * 1e3:+.3f} mV)",
                  file=sys.stderr)
    figures = trim_figures(offsets, reference)
    figures["decisions"] = bench.decisions
    figures["cycles"] = bench.cycles
    figures["cpu_s"] = bench.cpu
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
