"""Routing violations and worst slack of the trim_search flow, for flow/run.sh.

    python -m maris.flow_report DRC_REPORT ROUTE_LOG slow=STA_LOG fast=STA_LOG
"""

import re
import sys

NUMBER = r"-?[0-9]+(?:\.[0-9]+)?"
COUNT = r"[0-9]+"


class ReportError(Exception):
    pass


def only_field(text, words, pattern, where):
    """The value after `words` on the one line that starts with them."""
    lines = [line.split() for line in text.splitlines()]
    found = [fields[len(words):] for fields in lines if fields[:len(words)] == list(words)]
    if len(found) != 1:
        raise ReportError(f"{where}: {len(found)} lines of '{' '.join(words)}', expected one")
    if len(found[0]) != 1 or not re.fullmatch(pattern, found[0][0]):
        raise ReportError(f"{where}: unreadable '{' '.join(words)}' line: {' '.join(found[0])!r}")
    return found[0][0]


def corner_figures(text, where="timing report"):
    """Worst setup and hold slack (ns, as printed) and the antenna count of one STA log."""
    return {
        "setup": only_field(text, ("worst", "slack", "max"), NUMBER, where),
        "hold": only_field(text, ("worst", "slack", "min"), NUMBER, where),
        "antennas": only_field(text, ("antenna", "violations"), COUNT, where),
    }


def worst_slack(corners, kind):
    """The smallest slack of `kind` over the corners, as printed."""
    if not corners:
        raise ReportError("no corner to take the worst slack from")
    return min((figures[kind] for figures in corners.values()), key=float)


def routing_violations(drc_report, route_log):
    """Violations left by detailed routing: the larger of its report's entries and its log's count."""
    listed = sum(1 for line in drc_report.splitlines() if "violation type" in line)
    logged = re.findall(r"DRT-0199\].*Number of violations = ([0-9]+)\.", route_log)
    if not logged:
        raise ReportError("no violation count in the routing log")
    return max(listed, int(logged[-1]))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 3 or not all("=" in argument for argument in argv[2:]):
        print(__doc__.strip(), file=sys.stderr)
        return 2
    try:
        texts = []
        for path in argv[:2]:
            with open(path, errors="replace") as handle:
                texts.append(handle.read())
        drc = routing_violations(*texts)

        corners = {}
        for argument in argv[2:]:
            corner, path = argument.split("=", 1)
            with open(path, errors="replace") as handle:
                corners[corner] = corner_figures(handle.read(), path)
    except (OSError, ReportError) as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for corner, figures in corners.items():
        print(f"corner {corner}: worst setup slack {figures['setup']} ns, "
              f"worst hold slack {figures['hold']} ns")
    antennas = max(int(figures["antennas"]) for figures in corners.values())
    print(f"routing: {drc} violations after detailed routing, {antennas} antenna violations")
    print(f"route_violations = {drc + antennas}")
    print(f"setup_slack_ns = {worst_slack(corners, 'setup')}")
    print(f"hold_slack_ns = {worst_slack(corners, 'hold')}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
