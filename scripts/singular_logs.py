#!/usr/bin/env python3
"""Fail when an ngspice log of a sign-off run names a singular matrix in a drawn leaf.

The drawn leaves are simulated from extracted netlists; a floating inner node
there (a shorted dummy, say) shows as "singular matrix: check node ..." and
sends the operating point through gmin stepping. Lines that name a node of any
other block are printed as well, but only those inside the given instances
fail. A run folder with no logs fails too.
"""

import argparse
import re
import sys
from pathlib import Path

NODE = re.compile(r"singular matrix:\s+check node\s+(\S+)", re.IGNORECASE)


def scan(folder, instances):
    logs = sorted(Path(folder).rglob("*.log"))
    if not logs:
        raise FileNotFoundError(f"no logs under {folder}")
    inside, elsewhere = [], []
    for log in logs:
        for number, line in enumerate(log.read_text(errors="replace").splitlines(), 1):
            if "singular" not in line.lower():
                continue
            match = NODE.search(line)
            node = match.group(1).lower() if match else ""
            place = f"{log}:{number}: {line.strip()}"
            # an unnamed node cannot be placed, so it counts against the drawn leaves
            if not node or any(f".{name}." in f".{node}" for name in instances):
                inside.append(place)
            else:
                elsewhere.append(place)
    return len(logs), inside, elsewhere


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", help="the sign-off run's spec folder")
    parser.add_argument("--instances", default="xcore,xamp", help="instance names of the drawn leaves")
    arguments = parser.parse_args()
    instances = [name.strip().lower() for name in arguments.instances.split(",") if name.strip()]
    try:
        count, inside, elsewhere = scan(arguments.folder, instances)
    except FileNotFoundError as error:
        print(f"singular_logs: {error}", file=sys.stderr)
        return 1
    for place in inside:
        print(f"drawn leaf: {place}")
    for place in elsewhere:
        print(f"other block: {place}")
    print(f"singular_logs: {count} logs read under {arguments.folder}; {len(inside)} lines name a "
          f"singular matrix in {', '.join(instances)}, {len(elsewhere)} elsewhere")
    return 1 if inside else 0


if __name__ == "__main__":
    sys.exit(main())
