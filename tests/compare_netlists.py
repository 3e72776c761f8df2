#!/usr/bin/env python3
"""Compare two folders of xschem leaf netlists, device by device.

A cell is identical when every line but the sch_path comment matches, and
equivalent when the only differences are inner net names that map one to one.
Ports, device names, device order, models and parameters must match exactly.
Usage: compare_netlists.py BEFORE_DIR AFTER_DIR [CELL ...]
"""
import sys
from pathlib import Path


def read_lines(path):
    lines = []
    for raw in Path(path).read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        elif raw.strip() and not raw.startswith("**"):
            lines.append(raw.strip())
    return lines


def parse(path):
    header, pininfo, devices = None, None, []
    for line in read_lines(path):
        tokens = line.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            header = tokens[1:]
        elif line.startswith("*.PININFO"):
            pininfo = tokens[1:]
        elif keyword == ".ends" or line.startswith("*"):
            continue
        else:
            plain = [t for t in tokens[1:] if "=" not in t]
            params = [t for t in tokens[1:] if "=" in t]
            devices.append(dict(name=tokens[0], nets=plain[:-1], model=plain[-1], params=params))
    if header is None:
        raise ValueError("no .subckt in %s" % path)
    return header, pininfo, devices


def compare(before, after):
    """Return (verdict, notes): verdict is identical, equivalent or different."""
    old_header, old_pins, old_devices = parse(before)
    new_header, new_pins, new_devices = parse(after)
    faults = []
    if old_header != new_header:
        faults.append("subckt line %s against %s" % (old_header, new_header))
    if old_pins != new_pins:
        faults.append("PININFO %s against %s" % (old_pins, new_pins))
    if len(old_devices) != len(new_devices):
        faults.append("%d devices against %d" % (len(old_devices), len(new_devices)))
    ports = set(old_header[1:])
    forward, backward = {port: port for port in ports}, {port: port for port in ports}
    for old, new in zip(old_devices, new_devices):
        for key in ("name", "model", "params"):
            if old[key] != new[key]:
                faults.append("%s: %s %s against %s" % (old["name"], key, old[key], new[key]))
        if len(old["nets"]) != len(new["nets"]):
            faults.append("%s: %d terminals against %d" % (old["name"], len(old["nets"]), len(new["nets"])))
            continue
        for old_net, new_net in zip(old["nets"], new["nets"]):
            if forward.setdefault(old_net, new_net) != new_net:
                faults.append("%s: net %s becomes %s here but %s elsewhere" % (
                    old["name"], old_net, new_net, forward[old_net]))
            elif backward.setdefault(new_net, old_net) != old_net:
                faults.append("%s: nets %s and %s both become %s" % (
                    old["name"], backward[new_net], old_net, new_net))
    if faults:
        return "different", faults
    renamed = sorted("%s -> %s" % (old, new) for old, new in forward.items() if old != new)
    if renamed:
        return "equivalent", renamed
    if read_lines(before) != read_lines(after):
        return "different", ["same devices and nets but other lines differ"]
    return "identical", []


def main(argv):
    if len(argv) < 3:
        print(__doc__.strip().splitlines()[-1])
        return 2
    before, after = Path(argv[1]), Path(argv[2])
    cells = argv[3:] or sorted(p.stem for p in before.glob("*.spice"))
    if not cells:
        print("no netlists in %s" % before)
        return 2
    worst = 0
    for cell in cells:
        try:
            verdict, notes = compare(before / (cell + ".spice"), after / (cell + ".spice"))
        except (OSError, ValueError, IndexError) as error:
            verdict, notes = "different", [str(error)]
        print("%-10s %s" % (cell, verdict))
        for note in notes:
            print("    " + note)
        worst = max(worst, verdict == "different")
    return worst


if __name__ == "__main__":
    sys.exit(main(sys.argv))
