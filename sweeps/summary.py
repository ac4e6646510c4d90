#!/usr/bin/env python3
"""Tables of a sweep's runs, from the command logs that signoff sim leaves in its output folder.

Usage: summary.py OUT_FOLDER BENCH [COLUMN ...]. A run that printed no figure, or an error
line instead, is listed as failed with its message.
"""
import pathlib
import re
import sys

FIGURE = re.compile(r"^(\w+) = (\S+)$")
TEXT = re.compile(r"^(pol_sequence|event_times): (.*)$")


def read(log):
    figures, texts, errors = {}, {}, []
    for line in log.read_text(errors="replace").splitlines():
        found = FIGURE.match(line)
        if found:
            figures[found.group(1)] = found.group(2)
            continue
        found = TEXT.match(line)
        if found:
            texts[found.group(1)] = found.group(2)
            continue
        if line.startswith(("restart:", "interlock:", "sweeps:")) or "Traceback" in line:
            errors.append(line.strip())
    return figures, texts, errors


def case_of(folder):
    found = re.search(r"_case_([\d.]+)$", folder.name)
    return int(float(found.group(1))) if found else -1


def main(arguments):
    if len(arguments) < 2:
        print(__doc__)
        return 2
    root = pathlib.Path(arguments[0]) / "spec" / arguments[1]
    columns = arguments[2:]
    runs = sorted((folder for folder in root.glob("*_case_*") if folder.is_dir()), key=case_of)
    if not runs:
        print(f"no runs under {root}")
        return 1
    failed = 0
    header = ["case"] + columns
    print("| " + " | ".join(header) + " |")
    print("|" + "---|" * len(header))
    notes = []
    for folder in runs:
        log = folder / "command.log"
        if not log.exists():
            failed += 1
            print(f"| {case_of(folder)} | " + " | ".join(["no log"] * len(columns)) + " |")
            continue
        figures, texts, errors = read(log)
        if errors or not figures:
            failed += 1
            message = errors[0] if errors else "no figures"
            print(f"| {case_of(folder)} | failed: {message} |" + " |" * (len(columns) - 1))
            continue
        cells = [figures.get(name, texts.get(name, "-")) for name in columns]
        print(f"| {case_of(folder)} | " + " | ".join(cells) + " |")
        for name in ("pol_sequence", "event_times"):
            if name in texts:
                notes.append(f"case {case_of(folder)} {name}: {texts[name]}")
    for note in notes:
        print(note)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
