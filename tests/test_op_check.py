"""The operating-point check of the plain decks, on logs written here."""
import importlib.util
import pathlib

ROOT = pathlib.Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("op_check", ROOT / "benches" / "op_check.py")
op_check = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(op_check)


def run_in(folder, monkeypatch, text=None):
    if text is not None:
        (folder / "run.log").write_text(text)
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    return op_check.main()


def test_clean_log_passes(tmp_path, monkeypatch):
    assert run_in(tmp_path, monkeypatch, "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n") == 0


def test_fallback_fails(tmp_path, monkeypatch):
    text = "Warning: source stepping failed\nNote: Transient op started\nNote: Transient op finished successfully\n"
    assert run_in(tmp_path, monkeypatch, text) == 1


def test_missing_log_fails(tmp_path, monkeypatch):
    assert run_in(tmp_path, monkeypatch) == 1
