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
    assert set(subparsers.choices) == {"build", "slice", "relations"}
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
