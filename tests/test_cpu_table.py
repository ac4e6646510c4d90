"""The CPU table of a sign-off run, on a run folder made here."""
import importlib.util
import os
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("cpu_table", ROOT / "scripts" / "cpu_table.py")
cpu_table = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(cpu_table)


def run_folder(tmp_path):
    root = tmp_path / "leeharv"
    (root / "spec").mkdir(parents=True)
    (root / "report.json").write_text("{}")
    command = root / "spec" / "harvest_1v2" / "tt_vdd_3.6"
    command.mkdir(parents=True)
    (command / "command.log.cmd").write_text("python3 benches/harvest.py 1.2\n")
    (command / "command.log").write_text("net_nj = 24\ncpu_s = 240.0\n")
    for corner, seconds in (("tt", 30), ("slow", 90)):
        deck = root / "spec" / "peak" / corner
        deck.mkdir(parents=True)
        (deck / "run.sp").write_text("deck\n")
        (deck / "run.log").write_text("log\n")
        os.utime(deck / "run.sp", (1000, 1000))
        os.utime(deck / "run.log", (1000 + seconds, 1000 + seconds))
    fault = root / "faults" / "peak_tail_mirror" / "spec" / "quiescent" / "tt"
    fault.mkdir(parents=True)
    (fault / "run.sp").write_text("deck\n")
    (fault / "run.log").write_text("log\n")
    os.utime(fault / "run.sp", (1000, 1000))
    os.utime(fault / "run.log", (1060, 1060))
    return root


def test_known_answer(tmp_path):
    text = cpu_table.table([run_folder(tmp_path)])
    rows = {line.split("|")[3].strip(): line for line in text.splitlines()[2:-1]}
    assert "| 1 | 4.0 | cpu_s printed |" in rows["harvest_1v2"]
    assert "| 2 | 2.0 | wall time |" in rows["peak"]
    assert "faults: peak_tail_mirror" in rows["quiescent"]
    assert text.splitlines()[-1].startswith("| all | | | 4 | 7.0 |")


def test_unfinished_run_fails(tmp_path):
    root = run_folder(tmp_path)
    (root / "report.json").unlink()
    with pytest.raises(SystemExit):
        cpu_table.table([root])
