import subprocess
import sys

from aquastack import lvs
from conftest import ROOT

CASE = ROOT / "tests" / "cases" / "switch_sizes.toml"
CELLS = ["isolated_switch_narrow", "isolated_switch_single", "isolated_switch_long", "stacked_pair_unequal"]


def test_generator_serves_other_sizes(tmp_path):
    done = subprocess.run(["make", "-C", str(ROOT), "schematics", "layout", f"DESIGN={CASE}", f"BUILD={tmp_path}",
                           f"PYTHON={sys.executable}"], capture_output=True, text=True, timeout=600)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    schematics = sorted((tmp_path / "schematics").glob("*.spice"))
    for cell in CELLS:
        assert lvs.check(tmp_path / "gds" / f"{cell}.gds", schematics, cell, tmp_path / "lvs" / cell) == (True, [])
