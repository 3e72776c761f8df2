"""Results table for the README from a signoff run folder.

    python -m maris.results build/signoff/maris > results.md

Figures come from spec/values.csv. Each run's cost comes from the `rusage all`
lines of its log: ngspice's analysis time (its own CPU count, one thread),
transient timepoints, rejected timepoints and Newton iterations.
"""

import csv
import os
import re
import sys
from collections import defaultdict

USAGE = {
    "seconds": r"Total analysis time \(seconds\) = ([0-9.eE+-]+)",
    "timepoints": r"Transient timepoints = (\d+)",
    "rejected": r"Rejected timepoints = (\d+)",
    "iterations": r"Transient iterations = (\d+)",
}


def run_usage(log):
    """The last `rusage all` figures of one run log, or None where it has none."""
    with open(log, errors="replace") as handle:
        text = handle.read()
    usage = {}
    for name, pattern in USAGE.items():
        found = re.findall(pattern, text)
        if not found:
            return None
        usage[name] = float(found[-1])
    return usage


def run_costs(spec_dir):
    """Usage per bench and corner, mismatch samples summed, runs without usage counted."""
    costs = defaultdict(lambda: defaultdict(float))
    for bench in sorted(os.listdir(spec_dir)):
        bench_dir = os.path.join(spec_dir, bench)
        if not os.path.isdir(bench_dir):
            continue
        for run in os.listdir(bench_dir):
            log = os.path.join(bench_dir, run, "run.log")
            if not os.path.exists(log):
                continue
            corner = run.split("_sample_")[0]
            key = (bench, corner + (" (mismatch)" if "_sample_" in run else ""))
            usage = run_usage(log)
            costs[key]["runs"] += 1
            if usage is None:
                costs[key]["without_usage"] += 1
                continue
            for name, value in usage.items():
                costs[key][name] += value
    return costs


def main(argv):
    folder = argv[1] if len(argv) > 1 else "build/signoff/maris"
    spec_dir = os.path.join(folder, "spec")
    values = os.path.join(spec_dir, "values.csv")
    if not os.path.exists(values):
        print(f"maris.results: no {values}", file=sys.stderr)
        return 1

    rows = defaultdict(list)
    with open(values) as handle:
        for record in csv.DictReader(handle):
            rows[(record["row"], record["where"], record["unit"], record["netlist"])].append(float(record["value"]))

    print("| row | corner | figure | unit | netlist |")
    print("|---|---|---|---|---|")
    for (row, where, unit, netlist), figures in rows.items():
        shown = f"{figures[0]:.4g}" if len(figures) == 1 else f"{min(figures):.4g} to {max(figures):.4g}"
        print(f"| {row} | {where} | {shown} | {unit} | {netlist} |")

    print()
    print("| bench | corner | runs | CPU s | timepoints | rejected | iterations |")
    print("|---|---|---|---|---|---|---|")
    for (bench, corner), cost in sorted(run_costs(spec_dir).items()):
        runs = int(cost["runs"])
        if cost["without_usage"]:
            print(f"| {bench} | {corner} | {runs} | no usage in {int(cost['without_usage'])} logs | | | |")
            continue
        print(f"| {bench} | {corner} | {runs} | {cost['seconds']:.0f} | {cost['timepoints']:.0f} "
              f"| {cost['rejected']:.0f} | {cost['iterations']:.0f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
