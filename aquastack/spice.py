"""Running ngspice in batch on a rendered deck, one thread per run, and reading what it wrote."""

import os
import re
import subprocess
from pathlib import Path

import numpy

# Transistors, temperature, resistors and capacitors of the specification's corners
CORNERS = {
    "typical": ("tt", 27, "typ", "typ"),
    "slow_hot": ("ss", 125, "wcs", "wcs"),
    "fast_cold": ("ff", -40, "bcs", "bcs"),
}

# A run that takes longer than this is stuck, not slow
TIMEOUT_S = 600


class SpiceError(RuntimeError):
    """ngspice failed, or wrote something that can't be read."""


def kit():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice"


def corner_lines(corner):
    """The .lib and .temp lines of one corner, for the head of a deck. The diode section holds the isolbox."""
    if corner not in CORNERS:
        raise SpiceError(f"no corner {corner!r}; the corners are {', '.join(CORNERS)}")
    mos, temp, res, cap = CORNERS[corner]
    models = kit() / "models"
    return "\n".join([f".lib {models / 'cornerMOSlv.lib'} mos_{mos}",
                      f".lib {models / 'cornerRES.lib'} res_{res}",
                      f".lib {models / 'cornerCAP.lib'} cap_{cap}",
                      f".lib {models / 'cornerDIO.lib'} dio_{mos if mos in ('ss', 'ff') else 'tt'}",
                      f".temp {temp}"])


def cap_factor(corner):
    """The kit's cmim capacitance at a corner over its typical value, read from its corner library."""
    if corner not in CORNERS:
        raise SpiceError(f"no corner {corner!r}; the corners are {', '.join(CORNERS)}")
    path = kit() / "models" / "cornerCAP.lib"
    try:
        text = path.read_text()
    except OSError as error:
        raise SpiceError(f"{path}: {error.strerror}") from None
    section = re.search(rf"^\.LIB cap_{CORNERS[corner][3]}\s*$(.*?)^\.ENDL", text, re.MULTILINE | re.DOTALL)
    value = section and re.search(r"^\.param cap_cpara\s*=\s*([0-9.eE+-]+)\s*$", section.group(1), re.MULTILINE)
    if not value:
        raise SpiceError(f"{path}: no cap_cpara in the cap_{CORNERS[corner][3]} section")
    return float(value.group(1))


def osdi_lines():
    """The .control lines that load the kit's compiled device models."""
    return "\n".join(f"pre_osdi {kit() / 'osdi' / name}" for name in ("psp103.osdi", "r3_cmc.osdi"))


def run(deck, folder, name="deck"):
    """Write the deck into its own folder and run it. Returns the log; any error line or exit status raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.spice"
    log = folder / f"{name}.log"
    path.write_text(deck)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    try:
        done = subprocess.run(["ngspice", "-b", "-o", log.name, path.name], cwd=folder, env=environment,
                              capture_output=True, text=True, timeout=TIMEOUT_S)
    except FileNotFoundError:
        raise SpiceError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SpiceError(f"{path}: ngspice ran past {TIMEOUT_S} s") from None
    text = log.read_text() if log.is_file() else done.stdout + done.stderr
    bad = [line for line in text.splitlines()
           if line.lower().startswith(("error", "fatal")) or "simulation(s) aborted" in line.lower()
           or "timestep too small" in line.lower()]
    if done.returncode != 0 or bad:
        raise SpiceError(f"{path}: ngspice failed ({done.returncode}): " + "; ".join(bad[:3] or [text[-300:]]))
    return text


def read_table(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by vector name."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"{path}: no such waveform file")
    lines = path.read_text().splitlines()
    if not lines:
        raise SpiceError(f"{path}: empty waveform file")
    header = lines[0].split()
    try:
        data = numpy.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise SpiceError(f"{path}: unreadable line ({error})") from None
    if data.ndim != 2 or data.shape[0] < 2 or data.shape[1] != len(header):
        raise SpiceError(f"{path}: expected {len(header)} columns of numbers under the header")
    missing = [name for name in names if name not in header]
    if missing:
        raise SpiceError(f"{path}: no vector {missing[0]!r} (has {', '.join(header)})")
    return {name: data[:, header.index(name)] for name in names}
