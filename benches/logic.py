#!/usr/bin/env python3
"""Sequencer benches in Icarus around rtl/lh_seq.sv.

tests/lh_seq_tb.sv runs the sequencer in a behavioural harvester and gives
sequencer_failures and sequencer_fires. tests/lh_seq_reset_tb.sv resets it
with END held high, as the chip does, and gives reset_end_high_errors: its
failed checks, unknown outputs and moves of RESTART or the polarity with no
fire, added up. unknown_outputs, the figure of the reset test, adds the
unknown outputs of both benches. Exits non-zero when a bench
cannot be built or run or prints no counts.
"""
import os
import pathlib
import re
import subprocess
import sys
import tempfile

ROOT = pathlib.Path(__file__).resolve().parents[1]
COUNTS = ("fires", "failures", "unknown_outputs")
RESET_COUNTS = ("reset_fires", "reset_failures", "reset_unknown_outputs", "reset_moves")


def run_bench(folder, bench="lh_seq_tb", names=COUNTS):
    image = pathlib.Path(folder) / f"{bench}.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "tests" / f"{bench}.sv"),
                    str(ROOT / "rtl" / "lh_seq.sv")], check=True)
    result = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True,
                            timeout=600)
    counts = {name: int(value) for name, value in re.findall(r"^(\w+) = (\d+)$", result.stdout, re.MULTILINE)}
    missing = [name for name in names if name not in counts]
    if missing:
        raise RuntimeError(f"the bench printed no {', '.join(missing)}:\n{result.stdout}")
    return counts, result.stdout


def main():
    folder = os.environ.get("SIGNOFF_DIR") or tempfile.mkdtemp()
    try:
        counts, output = run_bench(folder)
        reset, reset_output = run_bench(folder, "lh_seq_reset_tb", RESET_COUNTS)
    except (subprocess.SubprocessError, RuntimeError, OSError) as error:
        print(f"logic: {error}")
        return 1
    # The bench's own count lines are not repeated: "failures" is the figure of the
    # bench around the real-number model, which this is not.
    for line in output.splitlines() + reset_output.splitlines():
        if line.startswith(("FAIL", "UNKNOWN", "MOVE")):
            print(line)
    print(f"sequencer_fires = {counts['fires']}")
    print(f"unknown_outputs = {counts['unknown_outputs'] + reset['reset_unknown_outputs']}")
    print(f"sequencer_failures = {counts['failures']}")
    for name in RESET_COUNTS:
        print(f"{name} = {reset[name]}")
    errors = reset["reset_failures"] + reset["reset_unknown_outputs"] + reset["reset_moves"]
    print(f"reset_end_high_errors = {errors}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
