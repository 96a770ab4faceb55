#!/usr/bin/env python3
# ============================================================================
# logic.py    health-test bench and reset test in Icarus
# ============================================================================

import os
import re
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DESIGN = os.path.join(ROOT, "rtl", "tomet_health.sv")

BENCHES = [
    {
        "top":    "tomet_health_tb",
        "source": os.path.join(ROOT, "rtl", "tomet_health_tb.sv"),
        "figure": "failures",
        "cases":  ["stuck_at_zero", "stuck_at_one", "random_half", "random_biased",
                   "rct_run_at_cutoff", "rct_run_below_cutoff", "apt_window_at_cutoff",
                   "apt_window_below_cutoff", "valid_low_holds", "reset_clears_alarm"],
    },
    {
        "top":    "tomet_health_reset_tb",
        "source": os.path.join(ROOT, "rtl", "tomet_health_reset_tb.sv"),
        "figure": "unknown_outputs",
        "cases":  ["power_up_reset", "alarm_reset"],
    },
]


class BenchError(Exception):
    pass


# ----------------------------------------------------------------------------
# Compile and run
# ----------------------------------------------------------------------------

def run(command, log_path):
    with open(log_path, "w") as log:
        result = subprocess.run(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                text=True)
        log.write(result.stdout)
    if result.returncode != 0:
        sys.stdout.write(result.stdout)
        raise BenchError(f"{command[0]} exited with {result.returncode}")
    return result.stdout


def simulate(bench, folder):
    image = os.path.join(folder, bench["top"] + ".vvp")
    run(["iverilog", "-g2012", "-Wall", "-s", bench["top"], "-o", image, DESIGN, bench["source"]],
        os.path.join(folder, bench["top"] + ".compile.log"))
    return run(["vvp", "-n", image], os.path.join(folder, bench["top"] + ".log"))


# ----------------------------------------------------------------------------
# Output checks
# ----------------------------------------------------------------------------
# A case line missing or a total that disagrees with the case lines means the
# bench did not run as written, so no figure is printed for it.

def figure_of(bench, output):
    verdicts = {}
    for verdict, name in re.findall(r"^(PASS|FAIL) (\w+):", output, re.MULTILINE):
        if name in verdicts:
            raise BenchError(f"{bench['top']}: case {name} reported twice")
        verdicts[name] = verdict

    missing = [name for name in bench["cases"] if name not in verdicts]
    if missing:
        raise BenchError(f"{bench['top']}: no result for {', '.join(missing)}")
    unknown = sorted(set(verdicts) - set(bench["cases"]))
    if unknown:
        raise BenchError(f"{bench['top']}: unexpected case {', '.join(unknown)}")

    totals = re.findall(rf"^{bench['figure']} = (\d+)$", output, re.MULTILINE)
    if len(totals) != 1:
        raise BenchError(f"{bench['top']}: expected one '{bench['figure']} = N' line, "
                         f"found {len(totals)}")
    total = int(totals[0])

    failed = [name for name, verdict in verdicts.items() if verdict == "FAIL"]
    if bool(failed) != (total > 0):
        raise BenchError(f"{bench['top']}: {bench['figure']} = {total} but failed cases "
                         f"are [{', '.join(failed)}]")
    return total


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    scratch = None
    if not folder:
        scratch = tempfile.TemporaryDirectory(prefix="tomet_logic_")
        folder = scratch.name

    try:
        figures = []
        for bench in BENCHES:
            output = simulate(bench, folder)
            total = figure_of(bench, output)
            for line in output.splitlines():
                if re.match(r"^(PASS|FAIL) |^  ", line):
                    print(line)
            figures.append((bench["figure"], total))
    except (BenchError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    finally:
        if scratch:
            scratch.cleanup()

    for name, value in figures:
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
