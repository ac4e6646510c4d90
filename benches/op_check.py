#!/usr/bin/env python3
"""Fails a deck's run whose operating point fell back to a transient one.

Run by signoff after each run of a plain deck (post); it reads the run's log in
SIGNOFF_DIR. Such a fallback leaves latches wherever the supply ramp put them.
"""
import os
import pathlib
import sys

MARK = "Transient op started"


def fallen_back(text):
    return [line.strip() for line in text.splitlines() if MARK in line]


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("op_check: SIGNOFF_DIR is not set; run this through signoff")
        return 2
    log = pathlib.Path(folder) / "run.log"
    if not log.exists():
        print(f"op_check: {log} does not exist")
        return 1
    lines = fallen_back(log.read_text(errors="replace"))
    if lines:
        print(f"op_check: the operating point fell back to a transient one ({lines[0]}); see {log}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
