#!/usr/bin/env python3
"""Prints the verdict of a sign-off run and the simulation time of each bench, from its run folders."""

import json
import sys
from pathlib import Path


def run_seconds(folder):
    """From the deck or header written before a run to the log written at its end."""
    for start, end in (("run.sp", "run.log"), ("header.spice", "command.log")):
        if (folder / start).is_file() and (folder / end).is_file():
            return (folder / end).stat().st_mtime - (folder / start).stat().st_mtime
    return None


def main(report_path):
    report_path = Path(report_path)
    if not report_path.is_file():
        print(f"no report at {report_path}", file=sys.stderr)
        return 1
    report = json.loads(report_path.read_text())
    print(f"verdict: {report['verdict']}")
    spec = report_path.parent / "spec"
    print(f"{'bench':<16}{'runs':>6}{'core-s':>10}{'longest-s':>11}")
    total = 0.0
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()) if spec.is_dir() else []:
        times = [seconds for folder in bench.iterdir() if folder.is_dir() and (seconds := run_seconds(folder)) is not None]
        if times:
            total += sum(times)
            print(f"{bench.name:<16}{len(times):>6}{sum(times):>10.0f}{max(times):>11.0f}")
    print(f"simulation core-minutes: {total / 60:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1]))
