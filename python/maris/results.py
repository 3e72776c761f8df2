"""Results table for the README from a signoff run folder, and records of single runs.

    python -m maris.results build/signoff/maris [build/signoff/drivers ...] > results.md
    python -m maris.results record FOLDER BENCH OUTPUT --commit C --command "make ..."

Figures come from spec/values.csv. Each run's cost comes from the `rusage all`
lines of its log: ngspice's analysis time (its own CPU count, one thread),
transient timepoints, rejected timepoints and Newton iterations.
"""

import argparse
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
    """The `rusage all` figures of one run log, summed over its transients, or None where it has none.

    A deck that runs several transients with a reset between them (startup)
    prints one block after each, and each block counts its own transient.
    """
    with open(log, errors="replace") as handle:
        text = handle.read()
    found = {name: re.findall(pattern, text) for name, pattern in USAGE.items()}
    # a block cut short counts as no usage, never as part of a sum
    counts = {len(values) for values in found.values()}
    if counts == {0} or len(counts) != 1:
        return None
    return {name: sum(float(value) for value in values) for name, values in found.items()}


DECK_COST = re.compile(r"^(\w+): seconds ([0-9.eE+-]+), timepoints (\d+), rejected (\d+), "
                       r"iterations (\d+)$", re.MULTILINE)


def deck_costs(log):
    """Usage of each deck that a command bench ran, from its `NAME: seconds ...` lines."""
    with open(log, errors="replace") as handle:
        text = handle.read()
    return {name: {"seconds": float(seconds), "timepoints": float(timepoints),
                   "rejected": float(rejected), "iterations": float(iterations)}
            for name, seconds, timepoints, rejected, iterations in DECK_COST.findall(text)}


def run_logs(folder):
    """(bench label, run name, log, kind) of every run under a signoff folder.

    A deck's run keeps run.log and a command's keeps command.log in
    spec/BENCH/RUN; runs in a fault's copy are labelled with the path before spec.
    """
    found = []
    for root, _, files in os.walk(folder):
        parts = os.path.relpath(root, folder).split(os.sep)
        if len(parts) < 3 or parts[-3] != "spec":
            continue
        prefix = "/".join(parts[:-3])
        bench = f"{prefix}:{parts[-2]}" if prefix else parts[-2]
        for name, kind in (("run.log", "deck"), ("command.log", "command")):
            if name in files:
                found.append((bench, parts[-1], os.path.join(root, name), kind))
    return sorted(found)


def run_costs(folder, label=None):
    """Usage per bench and corner, mismatch samples summed, runs without usage counted.

    A command bench's decks (the model bench's) count as benches of their own,
    named BENCH/DECK. With a label, every bench is named LABEL:BENCH.
    """
    costs = defaultdict(lambda: defaultdict(float))
    for bench, run, log, kind in run_logs(folder):
        if label:
            bench = f"{label}:{bench}"
        corner = run.split("_sample_")[0] + (" (mismatch)" if "_sample_" in run else "")
        if kind == "deck":
            usages = {bench: run_usage(log)}
        else:
            usages = {f"{bench}/{deck}": usage for deck, usage in deck_costs(log).items()} or {bench: None}
        for name, usage in usages.items():
            cost = costs[(name, corner)]
            cost["runs"] += 1
            if usage is None:
                cost["without_usage"] += 1
                continue
            for key, value in usage.items():
                cost[key] += value
    return costs


def iteration_sums(costs):
    """Newton iterations per bench over its corners and samples, with the runs that printed none."""
    sums = defaultdict(lambda: {"iterations": 0.0, "runs": 0, "without_usage": 0})
    for (bench, _), cost in costs.items():
        sums[bench]["iterations"] += cost["iterations"]
        sums[bench]["runs"] += int(cost["runs"])
        sums[bench]["without_usage"] += int(cost["without_usage"])
    return dict(sums)


def ngspice_build(environment=os.environ):
    """The ngspice build that the `ngspice` wrapper on PATH runs in this environment."""
    return "faster session build" if environment.get("FARM_NGSPICE") == "1" else "stock build"


def print_costs(folder, others=()):
    """Cost of every run of a signoff folder and of other configurations' folders, named by folder."""
    costs = run_costs(folder)
    for other in others:
        costs.update(run_costs(other, os.path.basename(os.path.normpath(other))))
    print(f"Run cost, ngspice {ngspice_build()}:")
    print()
    print("| bench | corner | runs | CPU s | timepoints | rejected | iterations |")
    print("|---|---|---|---|---|---|---|")
    for (bench, corner), cost in sorted(costs.items()):
        runs = int(cost["runs"])
        if cost["without_usage"]:
            print(f"| {bench} | {corner} | {runs} | no usage in {int(cost['without_usage'])} logs | | | |")
            continue
        print(f"| {bench} | {corner} | {runs} | {cost['seconds']:.0f} | {cost['timepoints']:.0f} "
              f"| {cost['rejected']:.0f} | {cost['iterations']:.0f} |")

    # Newton iterations by bench, then the total
    print()
    print("| bench | Newton iterations, every corner and sample |")
    print("|---|---|")
    total = 0.0
    missing = []
    for bench, cost in sorted(iteration_sums(costs).items()):
        if cost["without_usage"] == cost["runs"]:
            print(f"| {bench} | no usage in its {cost['runs']} logs |")
        elif cost["without_usage"]:
            print(f"| {bench} | {cost['iterations']:.0f}, and no usage in {cost['without_usage']} "
                  f"of {cost['runs']} logs |")
        else:
            print(f"| {bench} | {cost['iterations']:.0f} |")
        total += cost["iterations"]
        if cost["without_usage"]:
            missing.append(bench)
    print()
    if not costs:
        print("total Newton iterations: no run logs")
    elif missing:
        print(f"total Newton iterations: {total:.0f} in the runs with usage; "
              f"no usage in runs of {', '.join(missing)}")
    else:
        print(f"total Newton iterations: {total:.0f}")


FIGURE = re.compile(r"^(\w+) = (-?[0-9.]+(?:[eE][+-]?[0-9]+)?)\s*$", re.MULTILINE)


def printed_figures(log):
    """Every `name = number` line of a run log, the last value of each name."""
    with open(log, errors="replace") as handle:
        return dict(FIGURE.findall(handle.read()))


def run_figures(log):
    """Figures of one run: the deck's in run.log and its post script's in post.log beside it."""
    figures = printed_figures(log)
    post = os.path.join(os.path.dirname(log), "post.log")
    if os.path.exists(post):
        figures.update(printed_figures(post))
    return figures


def write_record(folder, bench, output, commit, command):
    """Figures and run cost of each run of one bench, with the commit and command that made them."""
    runs = [(run, log) for label, run, log, kind in run_logs(folder) if label == bench and kind == "deck"]
    if not runs:
        raise ValueError(f"no run of {bench} under {folder}")
    lines = [f"{bench}: figures and run cost, from commit {commit} by `{command}`",
             f"ngspice {ngspice_build()}", ""]
    for run, log in runs:
        figures = run_figures(log)
        usage = run_usage(log)
        if not figures:
            raise ValueError(f"{log} prints no figure")
        lines.append(f"[{run}]")
        lines += [f"{name} = {value}" for name, value in figures.items()]
        if usage is None:
            lines.append("run cost: no usage in the log")
        else:
            lines.append(f"run cost: {usage['seconds']:.1f} CPU s, {usage['timepoints']:.0f} timepoints, "
                         f"{usage['rejected']:.0f} rejected, {usage['iterations']:.0f} Newton iterations")
        lines.append("")
    with open(output, "w") as handle:
        handle.write("\n".join(lines))


def record_main(argv):
    parser = argparse.ArgumentParser(prog="maris.results record")
    parser.add_argument("folder")
    parser.add_argument("bench")
    parser.add_argument("output")
    parser.add_argument("--commit", required=True)
    parser.add_argument("--command", required=True)
    args = parser.parse_args(argv)
    try:
        write_record(args.folder, args.bench, args.output, args.commit, args.command)
    except (OSError, ValueError) as error:
        print(f"maris.results: {error}", file=sys.stderr)
        return 1
    return 0


def main(argv):
    if len(argv) > 1 and argv[1] == "record":
        return record_main(argv[2:])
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
    print_costs(folder, argv[2:])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
