#!/usr/bin/env python3
"""Sequencer bench in Icarus: tests/lh_seq_tb.sv around rtl/lh_seq.sv.

Prints unknown_outputs (the reset test), sequencer_failures and fires, and
exits non-zero when the bench cannot be built or run or prints no counts.
"""
import os
import pathlib
import re
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parents[1]
COUNTS = ("fires", "failures", "unknown_outputs")


def run_bench(folder):
    image = pathlib.Path(folder) / "lh_seq_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "tests" / "lh_seq_tb.sv"),
                    str(ROOT / "rtl" / "lh_seq.sv")], check=True)
    result = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True,
                            timeout=600)
    counts = {name: int(value) for name, value in re.findall(r"^(\w+) = (\d+)$", result.stdout, re.MULTILINE)}
    missing = [name for name in COUNTS if name not in counts]
    if missing:
        raise RuntimeError(f"the bench printed no {', '.join(missing)}:\n{result.stdout}")
    return counts, result.stdout


def main():
    folder = os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp()
    try:
        counts, output = run_bench(folder)
    except (subprocess.SubprocessError, RuntimeError, OSError) as error:
        print(f"logic: {error}")
        return 1
    # The bench's own count lines are not repeated: "failures" is the figure of the
    # bench around the real-number model, which this is not.
    for line in output.splitlines():
        if line.startswith(("FAIL", "UNKNOWN")):
            print(line)
    print(f"sequencer_fires = {counts['fires']}")
    print(f"unknown_outputs = {counts['unknown_outputs']}")
    print(f"sequencer_failures = {counts['failures']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
