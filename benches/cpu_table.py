#!/usr/bin/env python3
"""CPU time of a sign-off, by bench and in total, from the command logs of its run folders.

Every command bench prints "cpu_minutes = X" as its last line (its own CPU time
and that of the simulators it waited for). A run folder whose log lacks that
line makes the table fail, since its time cannot be read.
"""
import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

LINE = re.compile(r"^cpu_minutes\s*=\s*([0-9.]+(?:[eE][-+]?\d+)?)\s*$")


def run_minutes(log):
    """The last cpu_minutes figure in one run's command log."""
    found = [LINE.match(line) for line in Path(log).read_text(errors="replace").splitlines()]
    found = [match for match in found if match]
    if not found:
        raise ValueError(f"{log}: no cpu_minutes line")
    return float(found[-1].group(1))


def run_key(log, root):
    """(configuration, part, bench) of one run from its folder's place under the sign-off folder.

    spec runs lie at CONFIG/spec/BENCH/RUN/command.log, a fault's at
    CONFIG/faults/FAULT/run/spec/BENCH/RUN/command.log.
    """
    parts = Path(log).relative_to(root).parts
    if len(parts) == 5 and parts[1] == "spec":
        return parts[0], "spec", parts[2]
    if len(parts) == 8 and parts[1] == "faults" and parts[3:5] == ("run", "spec"):
        return parts[0], f"fault {parts[2]}", parts[5]
    raise ValueError(f"{log}: not a run folder of a spec row or a fault")


def table(root):
    """Rows (configuration, part, bench, runs, minutes, longest) and the total, raising on a run unread."""
    root = Path(root)
    if (root / "spec").is_dir():
        # One configuration's own folder, as signoff sim --out leaves it
        return table_of(root.parent, [root.name])
    return table_of(root, None)


def table_of(root, configs):
    logs = []
    for config in sorted(configs) if configs else ["*"]:
        logs += sorted(root.glob(f"{config}/spec/*/*/command.log"))
        logs += sorted(root.glob(f"{config}/faults/*/run/spec/*/*/command.log"))
    if not logs:
        raise ValueError(f"no run folders under {root}")
    sums, counts, longest = defaultdict(float), defaultdict(int), defaultdict(float)
    unread = []
    for log in logs:
        key = run_key(log, root)
        try:
            minutes = run_minutes(log)
        except ValueError as error:
            unread.append(str(error))
            continue
        sums[key] += minutes
        counts[key] += 1
        longest[key] = max(longest[key], minutes)
    if unread:
        raise ValueError(f"{len(unread)} runs without a readable CPU time, the first: {unread[0]}")
    rows = sorted(((*key, counts[key], sums[key], longest[key]) for key in sums), key=lambda row: -row[4])
    return rows, sum(sums.values())


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", nargs="?", default="build/signoff", help="the sign-off's output folder")
    arguments = parser.parse_args(argv)
    try:
        rows, total = table(arguments.folder)
    except (OSError, ValueError) as error:
        print(f"cpu table: {error}", file=sys.stderr)
        return 1
    print(f"{'configuration':<18} {'part':<32} {'bench':<14} {'runs':>5} {'CPU min':>8} {'longest':>8}")
    for config, part, bench, runs, minutes, single in rows:
        print(f"{config:<18} {part:<32} {bench:<14} {runs:>5} {minutes:>8.1f} {single:>8.1f}")
    print(f"{'total':<18} {'':<32} {'':<14} {sum(row[3] for row in rows):>5} {total:>8.1f} "
          f"{max(row[5] for row in rows):>8.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
