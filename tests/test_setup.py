import os
import re
import subprocess

import pytest

from conftest import ROOT

# Stands in for python3 and for the Python of the environment that it makes: logs each venv and pip call and
# answers them and the import check as told
FAKE_PYTHON = """#!/bin/sh
case "$*" in
    "-m venv "*)
        echo "$0 $*" >> "$CALLS"
        test "$VENV_STATUS" = 0 || { echo "$VENV_SAYS" >&2; exit "$VENV_STATUS"; }
        mkdir -p "$3/bin" && cp "$0" "$3/bin/python";;
    "-m pip --version") exit 0;;
    "-m pip "*) echo "$0 $*" >> "$CALLS"; echo "$PIP_SAYS" >&2; exit "$PIP_STATUS";;
    *) exit "$IMPORT_STATUS";;
esac
"""

# A Python that can't start, as in an environment whose base Python was removed
GONE_PYTHON = "#!/bin/sh\nexit 127\n"

VENV_SAYS = "Error: ensurepip is not available"
PIP_SAYS = "pip: no such package"


def environment(**values):
    found = os.environ | {key: str(value) for key, value in values.items()}
    found.pop("MAKEFLAGS", None)
    return found


@pytest.fixture
def install(tmp_path):
    base = tmp_path / "base" / "python3"
    base.parent.mkdir()
    base.write_text(FAKE_PYTHON)
    base.chmod(0o755)
    venv = tmp_path / "venv"
    stamp = tmp_path / "build" / "installed.stamp"
    log = tmp_path / "calls.log"

    def run(found=True, pip_status=0, venv_status=0):
        env = environment(CALLS=log, VENV_SAYS=VENV_SAYS, VENV_STATUS=venv_status, PIP_SAYS=PIP_SAYS,
                          PIP_STATUS=pip_status, IMPORT_STATUS=0 if found else 1)
        done = subprocess.run(["make", "--no-print-directory", "install", f"PYTHON={base}", f"VENV={venv}",
                               f"INSTALLED={stamp}"], cwd=ROOT, env=env, capture_output=True, text=True, timeout=60)
        calls = log.read_text().splitlines() if log.exists() else []
        log.unlink(missing_ok=True)
        return done, calls

    made = f"{base} -m venv {venv}"
    pip = f"{venv}/bin/python -m pip install -e .[test]"
    return run, stamp, venv, made, pip


def test_first_install_makes_the_environment_and_writes_the_stamp(install):
    run, stamp, venv, made, pip = install
    done, calls = run(found=False)
    assert done.returncode == 0, done.stderr
    assert calls == [made, pip]
    assert stamp.is_file()


def test_fresh_stamp_and_found_package_install_nothing(install):
    run, stamp, venv, made, pip = install
    run(found=False)
    done, calls = run(found=True)
    assert done.returncode == 0 and calls == []


def test_package_gone_installs_again_into_the_same_environment(install):
    run, stamp, venv, made, pip = install
    run(found=False)
    done, calls = run(found=False)
    assert done.returncode == 0 and calls == [pip]


def test_changed_pyproject_installs_again(install):
    run, stamp, venv, made, pip = install
    run(found=False)
    older = (ROOT / "pyproject.toml").stat().st_mtime - 10
    os.utime(stamp, (older, older))
    done, calls = run(found=True)
    assert done.returncode == 0 and calls == [pip]


def test_environment_whose_python_is_gone_is_made_again(install):
    run, stamp, venv, made, pip = install
    run(found=False)
    (venv / "bin" / "python").write_text(GONE_PYTHON)
    (venv / "leftover").write_text("")
    done, calls = run(found=True)
    assert done.returncode == 0, done.stderr
    assert calls == [made, pip] and not (venv / "leftover").exists()


def test_failed_install_stops_make_with_pip_words(install):
    run, stamp, venv, made, pip = install
    done, calls = run(found=False, pip_status=1)
    assert done.returncode != 0
    assert PIP_SAYS in done.stderr
    assert calls == [made, pip] and not stamp.exists()


def test_failed_venv_stops_make_with_its_words(install):
    run, stamp, venv, made, pip = install
    done, calls = run(found=False, venv_status=1)
    assert done.returncode != 0
    assert VENV_SAYS in done.stderr
    assert calls == [made] and not stamp.exists()


# Every target that runs Python, dry run with every recipe forced
PYTHON_TARGETS = ["test", "signoff", "own-lvs", "figures", "am-study", "choke-study", "acceleration-study", "versions"]


def test_every_step_runs_with_the_environment(tmp_path):
    venv = tmp_path / "venv"
    (venv / "bin").mkdir(parents=True)
    (venv / "bin" / "python").touch()
    base = tmp_path / "base" / "python3"
    done = subprocess.run(["make", "--no-print-directory", "-n", "-B", *PYTHON_TARGETS, f"PYTHON={base}",
                           f"VENV={venv}"], cwd=ROOT, env=environment(), capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stderr

    pythons = re.findall(r"(?<![\w=])(\S*python[\w.]*)(?=\s)", done.stdout)
    assert f"{venv}/bin/python" in pythons and str(base) in pythons
    assert set(pythons) == {f"{venv}/bin/python", str(base)}
    assert [line for line in done.stdout.splitlines() if str(base) in line] == [
        f"{venv}/bin/python -m pip --version > /dev/null 2>&1 || {{ rm -rf {venv} && {base} -m venv {venv}; }}"]

    # signoff's post commands call python3 from PATH
    runs = [line for line in done.stdout.splitlines() if "signoff run" in line]
    assert len(runs) == 2
    assert all(line.startswith(f'PATH="{venv}/bin:$PATH" signoff run ') for line in runs)
