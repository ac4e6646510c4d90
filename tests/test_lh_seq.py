"""Runs the sequencer testbench in Icarus and reads its counts."""
import pathlib
import re
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]


def run_bench(tmp_path):
    image = tmp_path / "lh_seq_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), str(ROOT / "tests" / "lh_seq_tb.sv"),
                    str(ROOT / "rtl" / "lh_seq.sv")], check=True)
    result = subprocess.run(["vvp", "-n", str(image)], check=True, capture_output=True, text=True,
                            timeout=300)
    counts = dict(re.findall(r"^(\w+) = (\d+)$", result.stdout, re.MULTILINE))
    return result.stdout, counts


def test_sequencer_bench(tmp_path):
    output, counts = run_bench(tmp_path)
    assert "failures" in counts and "unknown_outputs" in counts, output
    assert int(counts["failures"]) == 0, output
    assert int(counts["unknown_outputs"]) == 0, output
    assert int(counts["fires"]) >= 15, output
