import argparse
import subprocess
import sys
from pathlib import Path

from mesa_bulk import slice as slices
from mesa_bulk.__main__ import parser_of
from mesa_bulk.cells import CELLS

ROOT = Path(__file__).resolve().parent.parent


def commands():
    parser = parser_of(slices, CELLS)
    found = [action for action in parser._actions if isinstance(action, argparse._SubParsersAction)]
    assert len(found) == 1
    return parser, found[0]


def test_description():
    parser, _ = commands()
    assert parser.description and len(parser.description.splitlines()) == 1


def test_every_option_has_help():
    _, subparsers = commands()
    assert set(subparsers.choices) == {"build", "slice", "views", "relations"}
    for name, command in subparsers.choices.items():
        assert [choice.help for choice in subparsers._choices_actions if choice.dest == name][0]
        for action in command._actions:
            assert action.help and action.help.strip(), f"{name} {action.dest}"


def test_slice_help_names_every_view():
    result = subprocess.run([sys.executable, "-m", "mesa_bulk", "slice", "--help"],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    text = " ".join(result.stdout.split())
    for suffix in (".gds", ".island.json", ".spice", ".v", ".lef"):
        assert f"build/slice10{suffix}" in text
    assert "SLICE10_PSBBICS_P" in text


def test_top_help():
    result = subprocess.run([sys.executable, "-m", "mesa_bulk", "--help"],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert "Generate the mesa-bulk cells" in result.stdout


def views(*arguments, out=None):
    return subprocess.run([sys.executable, "-m", "mesa_bulk", "views", *arguments], cwd=ROOT,
                          capture_output=True, text=True, timeout=600)


def test_views_refuse_an_unknown_cell(tmp_path):
    result = views("--cell", "nokit", "--out", str(tmp_path))
    assert result.returncode == 2
    assert "unknown cell 'nokit'" in result.stderr and "INV_MB" in result.stderr and "SLICE_SET_P" in result.stderr
    assert not any(tmp_path.iterdir())


def test_views_refuse_a_partial_name_and_no_jobs(tmp_path):
    assert views("--cell", "inv", "--out", str(tmp_path)).returncode == 2
    result = views("--cell", "inv_mb", "--out", str(tmp_path), "--jobs", "0")
    assert result.returncode == 2 and "--jobs must be at least 1" in result.stderr
    assert not any(tmp_path.iterdir())


def test_views_of_inv_mb_in_lower_case(tmp_path):
    result = views("--cell", "inv_mb", "--out", str(tmp_path))
    assert result.returncode == 0, result.stderr
    folder = tmp_path / "INV_MB"
    names = sorted(path.name for path in folder.iterdir())
    assert names == ["INV_MB.cdl", "INV_MB.lef", "INV_MB.v", "mesa_bulk_ss_1p20V_27C.lib", "mesa_bulk_tt_1p20V_27C.lib"]
    assert "specify" in (folder / "INV_MB.v").read_text()
    assert "cell (INV_MB)" in (folder / "mesa_bulk_tt_1p20V_27C.lib").read_text()
    assert ".SUBCKT INV_MB A Y BP VDD VSS" in (folder / "INV_MB.cdl").read_text()
    assert "MACRO INV_MB" in (folder / "INV_MB.lef").read_text()


def test_views_of_a_sensor_have_no_liberty(tmp_path):
    result = views("--cell", "BBICS_P", "--out", str(tmp_path))
    assert result.returncode == 0, result.stderr
    assert "no Liberty view" in result.stdout
    assert sorted(path.name for path in (tmp_path / "BBICS_P").iterdir()) == ["BBICS_P.cdl", "BBICS_P.lef", "BBICS_P.v"]
