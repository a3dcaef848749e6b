import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from mesa_bulk.pcells import PCELLS, make_pcell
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
    "grow": (dict(PMOS, grow="abc"), "grow must be away, both or gate, not 'abc'"),
    "misspelt": (dict(PMOS, wdith="5"), "mos_strip has no parameter wdith"),
    "shadowed": (dict(PMOS, sys="3"), "mos_strip has no parameter sys"),
    "fraction": (dict(PMOS, nf="2.5"), "nf must be a whole number, not '2.5'"),
    "well": (dict(cell="tap_strip", well="garbage"), "well must be true or false, not 'garbage'"),
    "pitch": (dict(cell="tap_strip", pitch="garbage"), "pitch must be a number in um, not 'garbage'"),
}

# out names under each run's folder, with the message and what the folder holds beforehand
BAD_OUT = {
    "oas": ("x.oas", "out must name a .gds file", None),
    "txt": ("x.txt", "out must name a .gds file", None),
    "empty": ("", "out must name a .gds file", None),
    "folder": (".", "out must name a .gds file", None),
    "gds_folder": ("made.gds", "it is a folder", "made.gds/"),
    "under_file": ("afile/x.gds", "afile is not a folder", "afile"),
    # permissions do not stop root, so /proc stands in for a folder that cannot be written
    "unwritable": ("/proc/x.gds", "cannot write /proc/x.gds", None),
}

# every parameter of the README's table, each set away from its default
EVERY = {
    "mos_strip": {"type": "sg13_lv_pmos", "w": "1.2", "l": "0.13", "nf": "2", "bulk": "BP", "gate": "bottom",
                  "extend": "0.1", "contact": "true", "grow": "both"},
    "tap_strip": {"type": "ntap1", "length": "2.0", "net": "BP", "height": "0.5", "recognition": "false",
                  "well": "false", "pitch": "0.48"},
    "nwell_island": {"width": "2.0", "height": "1.5", "net": "BP"},
    "guard_ring": {"type": "ntap1", "left": "0", "bottom": "0", "right": "3", "top": "2", "net": "VDD",
                   "recognition": "false"},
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
        cases.update({f"every_{cell}": dict(values, cell=cell) for cell, values in EVERY.items()})
        for name, values in cases.items():
            folder = base / form / name
            folder.mkdir(parents=True)
            environment = dict(os.environ)
            if name == "garbled_deck":
                environment["PDK_ROOT"] = str(bad_kit)
            jobs[form, name] = (folder, MAIN, environment, command(form, dict(values, out=folder / "x.gds")))

        for name, (out, _, held) in {**BAD_OUT, "upper": ("x.GDS", None, None)}.items():
            folder = base / form / f"out_{name}"
            folder.mkdir(parents=True)
            if held and held.endswith("/"):
                (folder / held).mkdir()
            elif held:
                (folder / held).write_text("")
            target = str(folder / out) if out else ""
            jobs[form, f"out_{name}"] = (folder, MAIN, dict(os.environ), command(form, dict(PMOS, out=target)))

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


@pytest.mark.parametrize("form", FORMS)
@pytest.mark.parametrize("name", BAD_OUT)
def test_bad_out(runs, form, name):
    code, stdout, stderr, folder = result(runs, form, f"out_{name}")
    out, message, held = BAD_OUT[name]
    assert code != 0
    assert message in stderr and "Traceback" not in stderr
    assert len(stderr.strip().splitlines()) == 1
    if not held:
        assert list(folder.iterdir()) == []
    elif held.endswith("/"):
        assert [item.name for item in folder.iterdir()] == [held.rstrip("/")]
        assert list((folder / held).iterdir()) == []
    else:
        assert [item.name for item in folder.iterdir()] == [held]
        assert (folder / held).read_text() == ""


@pytest.mark.parametrize("form", FORMS)
def test_upper_case_suffix(runs, form):
    code, stdout, stderr, folder = result(runs, form, "out_upper")
    assert code == 0, stderr
    assert [item.name for item in folder.iterdir()] == ["x.GDS"]
    assert gate_area(folder / "x.GDS") == 2 * 1200 * 130


# README

def readme_table():
    """PCell -> [(parameter, the text in its parentheses)] from the README's PCell table."""
    table = {}
    for line in (MAIN / "README.md").read_text().splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) == 2 and cells[0] in PCELLS:
            table[cells[0]] = re.findall(r"(\w+)(?: \(([^)]*)\))?", cells[1])
    return table


def test_readme_names_every_parameter():
    table = readme_table()
    assert set(table) == set(PCELLS)
    for cell, entries in table.items():
        assert sorted(name for name, _ in entries) == sorted(PCELLS[cell].DEFAULTS), cell
        assert sorted(EVERY[cell]) == sorted(PCELLS[cell].DEFAULTS), cell


def test_readme_values_accepted():
    """A parenthesis of single words lists a parameter's values; each must make a cell."""
    listed = [(cell, name, value.strip()) for cell, entries in readme_table().items()
              for name, values in entries if values for value in values.split(",")
              if all(re.fullmatch(r"\w+", word.strip()) for word in values.split(","))]
    assert {(cell, name) for cell, name, _ in listed} >= {
        ("mos_strip", "type"), ("mos_strip", "gate"), ("tap_strip", "type"), ("guard_ring", "type")}
    for cell, name, value in listed:
        layout = db.Layout()
        layout.dbu = 0.001
        make_pcell(layout, cell, dict(EVERY[cell], **{name: value}))


@pytest.mark.parametrize("form", FORMS)
@pytest.mark.parametrize("cell", EVERY)
def test_every_parameter_accepted(runs, form, cell):
    code, stdout, stderr, folder = result(runs, form, f"every_{cell}")
    assert code == 0, stderr
    assert [item.name for item in folder.iterdir()] == ["x.gds"]


def test_python_form_needs_pairs(tmp_path):
    arguments = ["cell=mos_strip", "nf", f"out={tmp_path / 'x.gds'}"]
    result = subprocess.run([sys.executable, "mesa_bulk/run.py", *arguments],
                            cwd=MAIN, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert "arguments are NAME=VALUE, not 'nf'" in result.stderr
    assert list(tmp_path.iterdir()) == []
