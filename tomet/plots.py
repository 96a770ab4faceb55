# ============================================================================
# plots.py    datasheet plots from a sign-off run
# ============================================================================

import argparse
import csv
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}
SIZE = (6.4, 3.6)
DPI = 100

CODE_NOTE = re.compile(r"^note: code\s+([+-]?\d+) offset\s+([+-]?[\d.]+) mV$")


class PlotError(Exception):
    pass


# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

def read_values(spec):
    """Row values of the run, keyed by row and corner, in sample order."""
    path = os.path.join(spec, "values.csv")
    if not os.path.exists(path):
        raise PlotError(f"no values.csv in {spec}")
    values = {}
    with open(path) as handle:
        for record in csv.DictReader(handle):
            corner = record["where"].split()[0].rstrip(",")
            values.setdefault((record["row"], corner), []).append(float(record["value"]))
    return values


def row(values, name, corner):
    if (name, corner) not in values:
        raise PlotError(f"row {name} has no value at {corner} in values.csv")
    return values[(name, corner)]


def read_transfer(spec, corner):
    path = os.path.join(spec, "trim_dac", corner, "command.log")
    if not os.path.exists(path):
        raise PlotError(f"no trim_dac log at {corner}")
    points = []
    with open(path) as handle:
        for line in handle:
            match = CODE_NOTE.match(line.strip())
            if match:
                points.append((int(match.group(1)), float(match.group(2))))
    if len(points) < 3:
        raise PlotError(f"trim_dac log at {corner} holds {len(points)} code points")
    return sorted(points)


def read_wave(spec):
    path = os.path.join(spec, "resolve", "tt", "decision_wave.txt")
    if not os.path.exists(path):
        raise PlotError("no decision_wave.txt in the resolve run at tt")
    columns = [[] for _ in range(6)]
    with open(path) as handle:
        for line in handle:
            numbers = [float(text) for text in line.split()]
            if len(numbers) != 10:
                raise PlotError(f"garbled line in decision_wave.txt: {line.strip()}")
            columns[0].append(numbers[0])
            for index in range(5):
                columns[index + 1].append(numbers[2 * index + 1])
    return columns


# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------

def save(figure, folder, name):
    figure.tight_layout()
    figure.savefig(os.path.join(folder, name), dpi=DPI)
    plt.close(figure)


def untrimmed(values, folder):
    subvdd = row(values, "trimmable", "tt")
    baseline = row(values, "untrimmed_vdd", "tt")
    figure, axes = plt.subplots(figsize=SIZE)
    seeds = range(1, len(subvdd) + 1)
    axes.plot(seeds, subvdd, "o", label="sub-VDD pre-charge")
    axes.plot(range(1, len(baseline) + 1), baseline, "s", mfc="none", label="VDD baseline")
    axes.axhline(0, color="grey", linewidth=0.5)
    axes.set_xlabel("seed")
    axes.set_ylabel("untrimmed offset (mV)")
    axes.set_title("Untrimmed offset, tt, extracted core")
    axes.legend()
    save(figure, folder, "offset_untrimmed.png")


def transfer(spec, folder):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        codes, offsets = zip(*read_transfer(spec, corner))
        axes.plot(codes, offsets, ".-", color=COLOURS[corner], label=corner)
    axes.set_xlabel("trim code")
    axes.set_ylabel("offset (mV)")
    axes.set_title("Trim transfer of the clocked tile, nominal part, extracted core")
    axes.legend()
    save(figure, folder, "trim_transfer.png")


def residual(values, folder):
    figure, axes = plt.subplots(figsize=SIZE)
    for corner in CORNERS:
        name = "residual_typ" if corner == "tt" else "residual"
        samples = row(values, name, corner)
        axes.plot(range(1, len(samples) + 1), samples, "o", color=COLOURS[corner], label=corner)
    axes.axhline(2.5, color="black", linestyle="--", linewidth=0.8, label="limit 2.5 mV")
    axes.axhline(0.6, color="black", linestyle=":", linewidth=0.8, label="limit 0.6 mV at tt")
    axes.set_xlabel("seed")
    axes.set_ylabel("|residual| (mV)")
    axes.set_title("Residual after a trim frozen at 27 C and 1.2 V, extracted core")
    axes.legend(fontsize="small")
    save(figure, folder, "residual.png")


def entropy(values, folder):
    medians = [row(values, "entropy", corner)[0] for corner in CORNERS]
    figure, axes = plt.subplots(figsize=SIZE)
    axes.bar(CORNERS, medians, color=[COLOURS[corner] for corner in CORNERS])
    axes.axhline(0.9, color="black", linestyle=":", linewidth=0.8, label="0.9 at tt")
    axes.axhline(0.7, color="black", linestyle="--", linewidth=0.8, label="0.7 at every corner")
    axes.set_ylim(0, 1)
    axes.set_ylabel("median Shannon entropy (bit)")
    axes.set_title("Median entropy of 500 trimmed parts, model")
    axes.legend(fontsize="small")
    save(figure, folder, "entropy.png")


def decision(spec, folder):
    time, clock, evaluate, node_a, node_b, bit = read_wave(spec)
    window = [index for index, moment in enumerate(time) if 14.5e-9 <= moment <= 19e-9]
    if not window:
        raise PlotError("the decision wave does not cover 14.5 to 19 ns")
    nanoseconds = [time[index] * 1e9 for index in window]
    figure, axes = plt.subplots(figsize=SIZE)
    for trace, label in ((clock, "CLK"), (evaluate, "EVA"), (node_a, "A"), (node_b, "B"), (bit, "BIT")):
        axes.plot(nanoseconds, [trace[index] for index in window], label=label)
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("voltage (V)")
    axes.set_title("Decision of a +1 mV input, tt, extracted core")
    axes.legend(fontsize="small", ncol=5)
    save(figure, folder, "decision.png")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("spec", help="spec folder of a sign-off run of tomet.toml")
    parser.add_argument("--out", default="doc")
    options = parser.parse_args()

    try:
        values = read_values(options.spec)
        untrimmed(values, options.out)
        transfer(options.spec, options.out)
        residual(values, options.out)
        entropy(values, options.out)
        decision(options.spec, options.out)
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
