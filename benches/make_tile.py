#!/usr/bin/env python3
# ============================================================================
# make_tile.py    writes the PRBS7 whole-tile deck tile.sp
# ============================================================================

import os
import sys

CYCLES = 128
PERIOD = 10e-9
FIRST_EDGE = 5e-9


def prbs7(count, state=0x7F):
    bits = []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return bits


def injection(pattern, side):
    """PWL points of one injection source, stepping inside each gap."""
    points = ["0 {vcm}"]
    for cycle, bit in enumerate(pattern):
        edge = FIRST_EDGE + cycle * PERIOD
        sign = (1 if bit else -1) * (1 if side == "a" else -1)
        level = "{vcm+amp/2}" if sign > 0 else "{vcm-amp/2}"
        back = edge + 0.6 * PERIOD
        points.append(f"{{{edge * 1e9:g}n+tgap}} {{vcm}} {{{edge * 1e9:g}n+tgap+40p}} {level} "
                      f"{back * 1e9:g}n {level} {back * 1e9 + 0.04:g}n {{vcm}}")
    return "\n+ ".join(points)


def main():
    pattern = prbs7(CYCLES)
    folder = os.path.dirname(os.path.abspath(__file__))
    template = open(os.path.join(folder, "tile.sp.in")).read()
    checks = "\n".join(
        f"meas tran q{cycle} find v(q) at={(FIRST_EDGE + (cycle + 1) * PERIOD) * 1e9 + 1:g}n\n"
        f"let right = right + (abs(q{cycle}/supply - {bit}) lt 0.1)"
        for cycle, bit in enumerate(pattern))
    deck = template.format(
        pattern="".join(map(str, pattern)),
        injection_a=injection(pattern, "a"), injection_b=injection(pattern, "b"),
        stop=f"{(FIRST_EDGE + (CYCLES + 1) * PERIOD) * 1e9 + 2:g}n", checks=checks)
    target = sys.argv[1] if len(sys.argv) > 1 else os.path.join(folder, "tile.sp")
    with open(target, "w") as handle:
        handle.write(deck)


if __name__ == "__main__":
    main()
