"""ngspice runs with the kit's models: model lines, one run in its own folder, and binary raw files."""

import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

# the device model sections that signoff loads for a corner
MODEL_FILES = (("cornerMOSlv.lib", "mos_{process}"), ("cornerMOShv.lib", "mos_{process}"),
               ("cornerRES.lib", "res_{typical}"), ("cornerCAP.lib", "cap_{typical}"),
               ("cornerHBT.lib", "hbt_{typical}"), ("cornerDIO.lib", "dio_{process}"))
PROCESSES = ("tt", "ss", "ff", "sf", "fs")
TROUBLE = re.compile(r"\berror\b|singular|timestep too small|aborted|ignored|could not find", re.I)


class SpiceError(RuntimeError):
    pass


def kit_folder():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SpiceError("PDK_ROOT is not set")
    folder = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not folder.is_dir():
        raise SpiceError(f"the kit's ngspice folder is missing: {folder}")
    return folder


def model_lines(process, temp):
    """The .lib lines of one process corner and the temperature, as signoff writes them."""
    if process not in PROCESSES:
        raise SpiceError(f"unknown process corner {process!r}; the kit has {', '.join(PROCESSES)}")
    models = kit_folder() / "models"
    lines = [f".lib {models / name} {section.format(process=process, typical='typ')}"
             for name, section in MODEL_FILES]
    lines.append(f".include {models / 'sg13g2_bondpad.lib'}")
    lines.append(f".temp {temp:g}")
    return "\n".join(lines)


def run(deck, folder, name, limit=1200, allowed=None):
    """One single-threaded ngspice run of deck in folder; returns the log.

    Any error fails it, except log lines that match the regular expression allowed.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit = kit_folder() / ".spiceinit"
    if not spiceinit.is_file():
        raise SpiceError(f"the kit's .spiceinit is missing: {spiceinit}")
    (folder / ".spiceinit").write_text(spiceinit.read_text() + "\nset num_threads=1\n")
    deck_path = folder / f"{name}.sp"
    deck_path.write_text(deck)
    if not shutil.which("ngspice"):
        raise SpiceError("ngspice is not on PATH")
    environment = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, env=environment,
                                capture_output=True, text=True, timeout=limit)
    except subprocess.TimeoutExpired:
        raise SpiceError(f"{folder / name}: ngspice ran past {limit} s") from None
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    problems = [line for line in log.splitlines()
                if TROUBLE.search(line) and not (allowed and re.search(allowed, line, re.I))]
    if result.returncode or problems:
        raise SpiceError(f"{folder / name}: ngspice failed ({result.returncode}): {'; '.join(problems[:3])}")
    return log


def vector_name(name):
    """v(node) -> node and vsrc#branch -> i(vsrc), both lower case."""
    name = name.strip().lower()
    match = re.fullmatch(r"v\((.+)\)", name)
    if match:
        return match[1]
    match = re.fullmatch(r"(.+)#branch", name)
    if match:
        return f"i({match[1]})"
    return name


def read_raw(path):
    """A binary raw file of real vectors -> {name: array}; the scale is 'time'."""
    path = Path(path)
    if not path.is_file():
        raise SpiceError(f"ngspice wrote no raw file {path}")
    blob = path.read_bytes()
    marker = blob.find(b"Binary:\n")
    if marker < 0:
        raise SpiceError(f"{path} is not a binary raw file")
    header = blob[:marker].decode("ascii", "replace").splitlines()
    fields = {}
    names = []
    for index, line in enumerate(header):
        if line.startswith("Variables:"):
            names = [row.split()[1] for row in header[index + 1:] if row.strip()]
            break
        key, _, value = line.partition(":")
        fields[key.strip()] = value.strip()
    try:
        count, points = int(fields["No. Variables"]), int(fields["No. Points"])
    except (KeyError, ValueError):
        raise SpiceError(f"{path} has no variable or point count") from None
    if "complex" in fields.get("Flags", "") or len(names) != count:
        raise SpiceError(f"{path}: expected {count} real vectors, read {len(names)}")
    data = np.frombuffer(blob, dtype="<f8", offset=marker + len(b"Binary:\n"))
    if data.size != count * points or points < 2:
        raise SpiceError(f"{path} holds {data.size} numbers, expected {count} x {points}")
    table = data.reshape(points, count)
    return {vector_name(name): table[:, column] for column, name in enumerate(names)}
