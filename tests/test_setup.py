import os
import subprocess

import pytest

from conftest import ROOT

# Stands in for python3: logs each pip call and answers the import check and pip as told
FAKE_PYTHON = """#!/bin/sh
case "$*" in
    *"-m pip"*) echo "pip $*" >> "$PIP_LOG"; echo "$PIP_SAYS" >&2; exit "$PIP_STATUS";;
    *) exit "$IMPORT_STATUS";;
esac
"""


@pytest.fixture
def install(tmp_path):
    python = tmp_path / "python"
    python.write_text(FAKE_PYTHON)
    python.chmod(0o755)
    stamp = tmp_path / "build" / "installed.stamp"
    log = tmp_path / "pip.log"

    def run(found=True, pip_status=0):
        env = os.environ | {"PIP_LOG": str(log), "PIP_SAYS": "pip: no such package", "PIP_STATUS": str(pip_status),
                            "IMPORT_STATUS": "0" if found else "1"}
        env.pop("MAKEFLAGS", None)
        done = subprocess.run(["make", "--no-print-directory", "install", f"PYTHON={python}", f"INSTALLED={stamp}"],
                              cwd=ROOT, env=env, capture_output=True, text=True, timeout=60)
        calls = log.read_text().splitlines() if log.exists() else []
        log.unlink(missing_ok=True)
        return done, calls

    return run, stamp


def test_first_install_writes_the_stamp(install):
    run, stamp = install
    done, calls = run(found=False)
    assert done.returncode == 0, done.stderr
    assert len(calls) == 1 and calls[0].endswith("-m pip install -e .[test]")
    assert stamp.is_file()


def test_fresh_stamp_and_found_package_install_nothing(install):
    run, stamp = install
    run(found=False)
    done, calls = run(found=True)
    assert done.returncode == 0 and calls == []


def test_package_gone_installs_again(install):
    run, stamp = install
    run(found=False)
    done, calls = run(found=False)
    assert done.returncode == 0 and len(calls) == 1


def test_changed_pyproject_installs_again(install):
    run, stamp = install
    run(found=False)
    older = (ROOT / "pyproject.toml").stat().st_mtime - 10
    os.utime(stamp, (older, older))
    done, calls = run(found=True)
    assert done.returncode == 0 and len(calls) == 1


def test_failed_install_stops_make_with_pip_words(install):
    run, stamp = install
    done, calls = run(found=False, pip_status=1)
    assert done.returncode != 0
    assert "pip: no such package" in done.stderr
    assert len(calls) == 1 and not stamp.exists()
