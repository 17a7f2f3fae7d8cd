from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DESIGN = ROOT / "designs" / "class_e_pa.toml"
BUILD = ROOT / "build"


@pytest.fixture
def built():
    """The flow's output; `make` must have run, and a missing file fails the test."""
    def path(*parts):
        found = BUILD.joinpath(*parts)
        assert found.is_file(), f"{found} is missing; run make first"
        return found
    return path
