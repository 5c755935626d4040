#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# benches/cpu_table.py   CPU time of every bench's ngspice runs
# ---------------------------------------------------------------------------

import argparse
import collections
import pathlib
import sys


def bench_of(path, root):
    """Bench that a run's cpu_s belongs to, with the fault that ran it, if any."""
    parts = path.relative_to(root).parts
    if "spec" not in parts:
        raise ValueError(f"{path}: no spec folder above it")
    index = parts.index("spec")
    fault = next((part for part in parts[:index] if "fault" in part), None)
    bench = parts[index + 1]
    return f"{bench} (fault run)" if fault else bench


def main(argv=None):
    parser = argparse.ArgumentParser(description="sum the cpu_s files that rf.py writes")
    parser.add_argument("folders", nargs="+", type=pathlib.Path)
    args = parser.parse_args(argv)

    runs = collections.Counter()
    seconds = collections.Counter()
    for folder in args.folders:
        found = sorted(folder.rglob("cpu_s"))
        if not found:
            print(f"cpu_table.py: no cpu_s under {folder}", file=sys.stderr)
            return 1
        for path in found:
            name = f"{folder.name}: {bench_of(path, folder)}"
            values = [float(line) for line in path.read_text().split()]
            runs[name] += len(values)
            seconds[name] += sum(values)

    print("| Bench | ngspice runs | CPU time |")
    print("|---|---|---|")
    for name, total in sorted(seconds.items(), key=lambda item: -item[1]):
        print(f"| {name} | {runs[name]} | {total / 60:.1f} min |")
    print(f"| all | {sum(runs.values())} | {sum(seconds.values()) / 60:.1f} min |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
