"""Runs the sequencer testbench in Icarus and reads its counts."""
import importlib.util
import pathlib

ROOT = pathlib.Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("logic", ROOT / "benches" / "logic.py")
logic = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(logic)


def test_sequencer_bench(tmp_path):
    counts, output = logic.run_bench(tmp_path)
    assert counts["failures"] == 0, output
    assert counts["unknown_outputs"] == 0, output
    assert counts["fires"] >= 15, output
