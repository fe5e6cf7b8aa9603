#!/usr/bin/env python3
"""Time of every simulation run of a finished signoff run, by configuration and bench"""

import argparse
import sys
from collections import defaultdict
from pathlib import Path


class TimesError(Exception):
    pass


def run_seconds(folder):
    """Seconds from the first file that a run wrote to the last.

    A link (the whole bench links the compiled logic into its folder) carries the time of its
    target, which was built before the run, so links are left out.
    """
    stamps = [path.stat().st_mtime for path in folder.iterdir() if path.is_file() and not path.is_symlink()]
    if len(stamps) < 2:
        raise TimesError(f"{folder} holds fewer than two files, so it gives no time")
    return max(stamps) - min(stamps)


def collect(root):
    """Every run folder of a spec check or a fault under root (one holds a *.cmd file), grouped
    as (config, bench)."""
    root = Path(root)
    if not root.is_dir():
        raise TimesError(f"{root} is not a folder")
    groups = defaultdict(list)
    for command in sorted(root.glob("*/**/*.cmd")):
        folder = command.parent
        parts = folder.relative_to(root).parts

        # skip the layout checks and extraction, which are not simulation runs
        if len(parts) < 2 or parts[1] not in ("spec", "faults"):
            continue
        if parts[1] == "faults" and len(parts) == 3:
            groups[(parts[0], f"fault {parts[2]}")].append(folder)
            continue
        if len(parts) < 4:
            raise TimesError(f"{folder} is not CONFIG/.../BENCH/RUN")
        config, bench = parts[0], parts[-2]
        if parts[1] != "spec":
            bench = f"{'/'.join(parts[1:-2])}: {bench}"
        groups[(config, bench)].append(folder)
    if not groups:
        raise TimesError(f"no run folder under {root}")

    table = {}
    for key, folders in groups.items():
        seconds = [run_seconds(folder) for folder in sorted(set(folders))]
        table[key] = seconds
    return table


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("root", nargs="?", default="build/signoff", help="signoff's output folder")
    args = parser.parse_args(argv)

    print(f"bench_times: reading {args.root}", file=sys.stderr)
    try:
        table = collect(args.root)
    except (TimesError, OSError) as error:
        print(f"bench_times: {error}", file=sys.stderr)
        return 1

    print("| Configuration | Bench | Runs | Seconds a run | Run minutes |")
    print("|---|---|---|---|---|")
    total = 0.0
    for (config, bench), seconds in sorted(table.items()):
        total += sum(seconds)
        span = f"{min(seconds):.0f}" if len(seconds) == 1 else f"{min(seconds):.0f} to {max(seconds):.0f}"
        print(f"| `{config}` | `{bench}` | {len(seconds)} | {span} | {sum(seconds) / 60:.1f} |")
    print(f"\nruns: {sum(len(s) for s in table.values())}, run minutes in all: {total / 60:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
