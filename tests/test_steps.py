import os
import shutil
import subprocess
import sys
import time

import pytest

from conftest import ROOT

FAILING_TOOL = "#!/bin/sh\necho \"$0: made to fail\" >&2\nexit 1\n"
OUTPUTS = ("design", "schematics", "magic", "gds")


def make(folder, *words, env=None, timeout=300):
    environment = (env or os.environ) | {}
    environment.pop("MAKEFLAGS", None)
    # the copies have no environment of their own, so they run with this one's Python
    return subprocess.run(["make", "--no-print-directory", "-o", "build/installed.stamp", f"VENV_PYTHON={sys.executable}",
                           *words], cwd=folder, env=environment, capture_output=True, text=True, timeout=timeout)


@pytest.fixture
def project(tmp_path):
    """A copy of the committed project with a last good build of marked files, older than every source."""
    listed = subprocess.run(["git", "ls-files"], cwd=ROOT, capture_output=True, text=True, check=True)
    copy = tmp_path / "project"
    for name in listed.stdout.splitlines():
        if (ROOT / name).is_file():
            (copy / name).parent.mkdir(parents=True, exist_ok=True)
            # copied with the time of the copy, so every source is newer than the old stamp below however long
            # ago it last changed in the working tree
            shutil.copy(ROOT / name, copy / name)
    old = time.time() - 3600
    for folder in OUTPUTS:
        (copy / "build" / folder).mkdir(parents=True)
        (copy / "build" / folder / "last_good.txt").write_text(f"the last good {folder}\n")
    stamp = copy / "build" / "design" / "sizing.stamp"
    stamp.touch()
    os.utime(stamp, (old, old))
    return copy


def snapshot(copy):
    return {path.relative_to(copy): path.read_bytes() for folder in OUTPUTS
            for path in (copy / "build" / folder).rglob("*") if path.is_file()}


def failing_path(tmp_path, tool):
    folder = tmp_path / "tools"
    folder.mkdir(exist_ok=True)
    (folder / tool).write_text(FAILING_TOOL)
    (folder / tool).chmod(0o755)
    return os.environ | {"PATH": f"{folder}:{os.environ['PATH']}"}


def test_garbled_description_stops_make_before_the_sizing_and_keeps_the_build(project):
    design = project / "designs" / "class_e_pa.toml"
    design.write_text(design.read_text().replace("fingers = 4\n", 'fingers = "abc"\n', 1))
    before = snapshot(project)
    done = make(project)
    assert done.returncode != 0
    assert "designs/class_e_pa.toml: switch.small.fingers: expected a whole number, got 'abc'" in done.stderr
    # the check runs before the first ngspice run of the sizing
    assert "sizing:" not in done.stdout and not (project / "build" / "stage" / "design" / "runs").exists()
    for target in ("schematics", "benches", "layout"):
        done = make(project, target)
        assert done.returncode != 0 and "got 'abc'" in done.stderr, target
    assert snapshot(project) == before


def test_failed_magic_keeps_the_last_layout(project, tmp_path):
    before = snapshot(project)
    done = make(project, "layout", env=failing_path(tmp_path, "magic"))
    assert done.returncode != 0 and "made to fail" in done.stdout
    assert snapshot(project) == before
    assert (project / "build" / "stage" / "magic" / "isolated_switch_bottom.tcl").is_file()


def test_failed_sizing_run_keeps_the_last_sizing(project, tmp_path):
    before = snapshot(project)
    sized = (project / "designs" / "class_e_pa.sizing.toml").read_bytes()
    done = make(project, "sizing", env=failing_path(tmp_path, "ngspice"))
    assert done.returncode != 0 and "ngspice failed" in done.stderr
    # the runs had started in the stage, which the garbled description's case must never reach
    assert (project / "build" / "stage" / "design" / "runs").is_dir()
    assert snapshot(project) == before
    assert (project / "designs" / "class_e_pa.sizing.toml").read_bytes() == sized


def dry_run(tmp_path, sized):
    stamp = tmp_path / "build" / "design" / "sizing.stamp"
    stamp.parent.mkdir(parents=True, exist_ok=True)
    stamp.touch()
    done = make(ROOT, "-n", f"BUILD={tmp_path / 'build'}", f"SIZED={sized}", str(stamp))
    assert done.returncode == 0, done.stderr
    return "aquastack.design.sizing" in done.stdout


def test_sizing_runs_again_when_its_part_of_the_description_is_gone_or_newer(tmp_path):
    sized = tmp_path / "class_e_pa.sizing.toml"
    sized.write_text("# stands in for the sizing's part\n")
    old = time.time() - 3600
    os.utime(sized, (old, old))
    assert not dry_run(tmp_path, sized)
    os.utime(sized, None)
    assert not dry_run(tmp_path, sized)
    later = time.time() + 60
    os.utime(sized, (later, later))
    assert dry_run(tmp_path, sized)
    sized.unlink()
    assert dry_run(tmp_path, sized)


def install_dry_run(tmp_path, python_path):
    stamp = tmp_path / "installed.stamp"
    stamp.touch()
    environment = os.environ | {"PYTHONPATH": str(python_path)}
    environment.pop("MAKEFLAGS", None)
    done = subprocess.run(["make", "--no-print-directory", "-n", "install", f"INSTALLED={stamp}",
                           f"VENV_PYTHON={sys.executable}"], cwd=ROOT, env=environment, capture_output=True, text=True,
                          timeout=120)
    assert done.returncode == 0, done.stderr
    return "pip install -e" in done.stdout


def test_install_check_wants_this_checkouts_aquastack(tmp_path):
    other = tmp_path / "other"
    (other / "aquastack").mkdir(parents=True)
    (other / "aquastack" / "__init__.py").write_text("")
    assert install_dry_run(tmp_path, other)
    assert not install_dry_run(tmp_path, ROOT)
