"""The generated cells are what their generators write."""
import pathlib
import shutil
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parents[1]


def test_generated_cells_match(tmp_path):
    (tmp_path / "spice").mkdir()
    python = sys.executable
    subprocess.run([python, str(ROOT / "scripts" / "gen_bias_peak.py"), str(tmp_path)], check=True)
    subprocess.run([python, str(ROOT / "scripts" / "gen_oneshot.py"), str(tmp_path / "spice" / "lh_oneshot.spice")],
                   check=True)
    subprocess.run([python, str(ROOT / "scripts" / "gen_dcmp.py"), str(tmp_path / "spice" / "lh_dcmp.spice")],
                   check=True)
    for cell in ("lh_bias", "lh_peak", "lh_oneshot", "lh_dcmp"):
        built = (tmp_path / "spice" / f"{cell}.spice").read_text()
        committed = (ROOT / "spice" / f"{cell}.spice").read_text()
        assert built == committed, f"spice/{cell}.spice differs from its generator's output"
