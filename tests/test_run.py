import os
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from mesa_bulk.tech import deck_dir, stream_map_path, tech

MAIN = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "deck"

PMOS = {"cell": "mos_strip", "type": "sg13_lv_pmos", "w": "1.2", "l": "0.13", "nf": "2", "bulk": "BP"}

BAD = {
    "type": (dict(PMOS, type="nokit"), "unknown device type"),
    "narrow": (dict(PMOS, w="0.145"), "Act.a"),
    "short": (dict(PMOS, l="0.125"), "Gat.a"),
    "no_fingers": (dict(PMOS, nf="0"), "nf must be"),
    "no_bulk": (dict(PMOS, bulk=""), "bulk must be"),
    "cell": (dict(PMOS, cell="nokit"), "unknown cell"),
    "no_cell": ({key: value for key, value in PMOS.items() if key != "cell"}, "cell=NAME"),
    "garbled_deck": (PMOS, "sg13g2_tech_default.json"),
}

FORMS = ("klayout", "python")


def command(form, values):
    if form == "klayout":
        arguments = [item for key, value in values.items() for item in ("-rd", f"{key}={value}")]
        return ["klayout", "-zz", "-r", "mesa_bulk/run.py", *arguments]
    return [sys.executable, "mesa_bulk/run.py", *(f"{key}={value}" for key, value in values.items())]


def garbled_kit(root):
    decks = deck_dir(root)
    decks.mkdir(parents=True)
    shutil.copy(CASES / "truncated.json", decks / "sg13g2_tech_default.json")
    shutil.copy(deck_dir() / "layers_def.drc", decks / "layers_def.drc")
    shutil.copy(stream_map_path(), stream_map_path(root))
    return root


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """Every run of this file, started at once because KLayout takes seconds to start."""
    base = tmp_path_factory.mktemp("runs")
    bad_kit = garbled_kit(base / "pdk")

    jobs = {}
    for form in FORMS:
        cases = {"good": PMOS, **{name: values for name, (values, _) in BAD.items()}}
        for name, values in cases.items():
            folder = base / form / name
            folder.mkdir(parents=True)
            environment = dict(os.environ)
            if name == "garbled_deck":
                environment["PDK_ROOT"] = str(bad_kit)
            jobs[form, name] = (folder, MAIN, environment, command(form, dict(values, out=folder / "x.gds")))

    # the default output lands under the package's own root, so run a copy of it
    copy = base / "copy"
    shutil.copytree(MAIN / "mesa_bulk", copy / "mesa_bulk", ignore=shutil.ignore_patterns("__pycache__"))
    jobs["klayout", "default"] = (copy / "build", copy, dict(os.environ), command("klayout", PMOS))

    # without klayout its runs stay None, so that their tests fail rather than skip
    found = shutil.which("klayout")
    started = {key: (folder, subprocess.Popen(arguments, cwd=cwd, env=environment, text=True,
                                              stdout=subprocess.PIPE, stderr=subprocess.PIPE))
               for key, (folder, cwd, environment, arguments) in jobs.items()
               if found or key[0] != "klayout"}
    results = dict.fromkeys(jobs)
    for key, (folder, process) in started.items():
        stdout, stderr = process.communicate(timeout=120)
        results[key] = (process.returncode, stdout, stderr, folder)
    return results


def result(runs, form, name):
    assert runs[form, name] is not None, "klayout is not on PATH"
    return runs[form, name]


def gate_area(path):
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    layers = [layout.find_layer(*tech().layer(name)) for name in ("Activ", "GatPoly")]
    assert None not in layers
    activ, poly = (db.Region(top.begin_shapes_rec(layer)) for layer in layers)
    return (activ & poly).area()


@pytest.mark.parametrize("form", FORMS)
def test_good(runs, form):
    code, stdout, stderr, folder = result(runs, form, "good")
    assert code == 0, stderr
    assert [item.name for item in folder.iterdir()] == ["x.gds"]
    assert gate_area(folder / "x.gds") == 2 * 1200 * 130


def test_default_output(runs):
    code, stdout, stderr, folder = result(runs, "klayout", "default")
    assert code == 0, stderr
    assert gate_area(folder / "pcells" / "mos_strip.gds") == 2 * 1200 * 130


@pytest.mark.parametrize("form", FORMS)
@pytest.mark.parametrize("name", BAD)
def test_bad(runs, form, name):
    code, stdout, stderr, folder = result(runs, form, name)
    assert code != 0
    assert BAD[name][1] in stderr
    assert list(folder.iterdir()) == []
