#!/usr/bin/env python3
"""Writes the README's table of results from a finished sign-off run.

Usage: results_table.py [RUN_FOLDER] (default build/signoff/leeharv)
The table is copied from the run's spec/table.md, headed by a line that names
the run: the command, the commit it ran on and the verdict in its report.
"""
import json
import pathlib
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]
BEGIN = "<!-- results begin -->"
END = "<!-- results end -->"


def main(arguments):
    folder = pathlib.Path(arguments[0]) if arguments else ROOT / "build" / "signoff" / "leeharv"
    table = folder / "spec" / "table.md"
    report = folder / "report.json"
    if not table.exists() or not report.exists():
        sys.exit(f"results_table: {folder} holds no finished run (spec/table.md and report.json)")
    verdict = json.loads(report.read_text()).get("verdict")
    if not verdict:
        sys.exit(f"results_table: {report} has no verdict")
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "unknown"
    rows = [line for line in table.read_text().splitlines() if line.startswith("|")]
    if len(rows) < 3:
        sys.exit(f"results_table: {table} has no rows")
    text = "\n".join([f"Run: `signoff run signoff/leeharv.toml` on commit {commit}, verdict {verdict}.", ""]
                     + rows)
    readme = ROOT / "README.md"
    content = readme.read_text()
    if BEGIN not in content or END not in content:
        sys.exit("results_table: README.md lacks the results markers")
    head, rest = content.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    readme.write_text(head + BEGIN + "\n" + text + "\n" + END + tail)


if __name__ == "__main__":
    main(sys.argv[1:])
