#!/usr/bin/env python3
"""CPU of every bench of a finished sign-off run, as a markdown table.

Usage: cpu_table.py RUN_FOLDER [RUN_FOLDER ...]  (for example build/signoff/leeharv)

A harvest bench prints its own cpu_s (getrusage of its ngspice runs). Every other
run is one single-threaded ngspice or Icarus process, whose wall time, from the
deck written to its log's last line, stands for its CPU; on a busy host that
reads high. Runs are grouped by bench, with the faults' reruns apart.
"""
import collections
import pathlib
import re
import sys


def run_seconds(folder):
    """Seconds and kind ('cpu' or 'wall') of the run in one folder, or None."""
    command = folder / "command.log"
    if command.exists():
        found = re.findall(r"^cpu_s = ([0-9.]+)$", command.read_text(errors="replace"), re.MULTILINE)
        if found:
            return float(found[-1]), "cpu"
        started = folder / "command.log.cmd"
        if started.exists():
            return command.stat().st_mtime - started.stat().st_mtime, "wall"
    log = folder / "run.log"
    deck = folder / "run.sp"
    if log.exists() and deck.exists():
        return log.stat().st_mtime - deck.stat().st_mtime, "wall"
    return None


def bench_of(path, root):
    """(stage, bench) from a run folder's place: spec/BENCH/CORNER or faults/FAULT/.../BENCH/CORNER."""
    parts = path.relative_to(root).parts
    if "spec" not in parts:
        return "other", "/".join(parts)
    where = parts.index("spec")
    stage = "faults: " + parts[where - 1] if where > 0 else "spec"
    return stage, parts[where + 1]


def table(roots):
    totals = collections.defaultdict(lambda: [0, 0.0, set()])
    for root in roots:
        root = pathlib.Path(root)
        if not (root / "report.json").exists():
            raise SystemExit(f"cpu_table: {root} holds no finished run (report.json)")
        for folder in sorted({path.parent for path in root.rglob("*.log")}):
            seconds = run_seconds(folder)
            place = bench_of(folder, root)
            if seconds is None or place is None:
                continue
            entry = totals[(root.name,) + place]
            entry[0] += 1
            entry[1] += seconds[0]
            entry[2].add(seconds[1])
    if not totals:
        raise SystemExit("cpu_table: no runs found")
    lines = ["| Configuration | Stage | Bench | Runs | CPU (min) | Source |", "|---|---|---|---|---|---|"]
    for (config, stage, bench), (runs, seconds, kinds) in sorted(totals.items()):
        source = " and ".join(sorted("cpu_s printed" if kind == "cpu" else "wall time" for kind in kinds))
        lines.append(f"| {config} | {stage} | {bench} | {runs} | {seconds / 60:.1f} | {source} |")
    total = sum(entry[1] for entry in totals.values())
    lines.append(f"| all | | | {sum(entry[0] for entry in totals.values())} | {total / 60:.1f} | |")
    return "\n".join(lines)


if __name__ == "__main__":
    if len(sys.argv) < 2:
        print(__doc__)
        sys.exit(2)
    print(table(sys.argv[1:]))
