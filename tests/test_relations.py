import re
import subprocess
import sys
from pathlib import Path

import pytest

from mesa_bulk.relations import check_files, check_pstr, main
from mesa_bulk.schematic import SchematicError, read_schematic

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "relations"
PSTR = ROOT / "schematics" / "PSTR.spice"

EQ47, EQ56, GT54, GT67 = "W_M4 = W_M7", "W_M5 = W_M6", "W_M5 > W_M4", "W_M6 > W_M7"


def broken(failures):
    """The relations named in a failure list."""
    return {m[1] for m in (re.match(r"(?:.*: )?(W_M\d [=>] W_M\d) broken", f) for f in failures) if m}


def pstr_of(path):
    return read_schematic(path)["PSTR"]


def pstr_text(w4="0.15u", w5="4u", w6="4u", w7="0.15u", m5="", model4="sg13_lv_pmos"):
    return ("* generated PSTR\n.subckt PSTR A Y VDD VSS\n"
            f"XM4 N1 A VDD VDD {model4} w={w4} l=0.13u\n"
            f"XM5 N1 A VSS VSS sg13_lv_nmos w={w5} l=0.13u {m5}\n"
            f"XM6 Y N1 VDD VDD sg13_lv_pmos w={w6} l=0.13u\n"
            f"XM7 Y N1 VSS VSS sg13_lv_nmos w={w7} l=0.13u\n"
            ".ends PSTR\n")


def test_real_pstr_passes():
    assert check_pstr(pstr_of(PSTR)) == []


@pytest.mark.parametrize("name, relations", [
    ("m7_wider.spice", {EQ47}),                  # XM7 0.155u against XM4 0.15u
    ("m6_narrower.spice", {EQ56}),               # XM6 3.995u against XM5 4u
    ("m5_equals_m4.spice", {GT54, EQ56}),        # strict: equal widths do not pass
    ("m6_equals_m7.spice", {GT67, EQ56}),
    ("all_equal.spice", {GT54, GT67}),           # both equalities hold, both strict ones fail
    ("swap_m4_m5.spice", {EQ47, EQ56, GT54}),    # the planted fault
])
def test_broken_relations(name, relations):
    failures = check_pstr(pstr_of(CASES / name))
    assert broken(failures) == relations
    assert len(failures) == len(relations)


@pytest.mark.parametrize("name", ["one_step_apart.spice", "m_factor.spice"])
def test_passing_cases(name):
    assert check_pstr(pstr_of(CASES / name)) == []


def test_failure_text():
    failures = check_pstr(pstr_of(CASES / "m7_wider.spice"))
    assert failures == ["W_M4 = W_M7 broken (W_M4 = 0.15 um, W_M7 = 0.155 um)"]


def test_missing_device_fails():
    failures = check_pstr(pstr_of(CASES / "missing_m7.spice"))
    assert failures == ["XM7 is missing from PSTR"]


def test_wrong_polarity_fails():
    failures = check_pstr(pstr_of(CASES / "m4_nmos.spice"))
    assert failures == ["XM4 is sg13_lv_nmos, expected sg13_lv_pmos"]


def test_empty_subcircuit_fails(tmp_path):
    path = tmp_path / "empty.spice"
    path.write_text(".subckt PSTR A Y VDD VSS\n.ends\n")
    assert len(check_pstr(pstr_of(path))) == 4


@pytest.mark.parametrize("w7, passes", [("0.151u", True), ("0.149u", True), ("0.152u", False),
                                        ("0.148u", False), ("150.9n", True)])
def test_equal_within_1nm(tmp_path, w7, passes):
    path = tmp_path / "pstr.spice"
    path.write_text(pstr_text(w7=w7))
    assert (check_pstr(pstr_of(path)) == []) == passes


@pytest.mark.parametrize("w5, w6, passes", [("0.151u", "0.151u", False), ("0.152u", "0.152u", True)])
def test_greater_by_more_than_1nm(tmp_path, w5, w6, passes):
    path = tmp_path / "pstr.spice"
    path.write_text(pstr_text(w5=w5, w6=w6))
    assert (check_pstr(pstr_of(path)) == []) == passes


def test_m_counts_in_the_width(tmp_path):
    path = tmp_path / "pstr.spice"
    path.write_text(pstr_text(w5="4u", m5="m=2"))
    assert broken(check_pstr(pstr_of(path))) == {EQ56}


def test_check_files_real_schematics():
    paths = sorted((ROOT / "schematics").glob("*.spice"))
    results = check_files(paths)
    assert results[PSTR] == []
    assert results[ROOT / "schematics" / "INV_MB.spice"] is None


def test_check_files_cases():
    results = check_files(sorted(CASES.glob("*.spice")))
    names = {path.name: failures for path, failures in results.items()}
    assert names["no_pstr.spice"] is None
    assert names["nested.spice"] == []
    assert broken(names["nested_bad.spice"]) == {EQ47}
    assert broken(names["swap_m4_m5.spice"]) == {EQ47, EQ56, GT54}
    assert names["missing_m7.spice"] == ["XM7 is missing from PSTR"]


def test_nested_instance_is_checked():
    assert check_files([CASES / "nested.spice"]) == {CASES / "nested.spice": []}
    assert broken(check_files([CASES / "nested_bad.spice"])[CASES / "nested_bad.spice"]) == {EQ47}


def test_pstr_from_another_file():
    top = CASES / "split" / "uses_pstr.spice"
    assert check_files([PSTR, top]) == {PSTR: [], top: []}
    bad = CASES / "swap_m4_m5.spice"
    results = check_files([bad, top])
    assert broken(results[top]) == {EQ47, EQ56, GT54}
    assert all(f.startswith(f"{bad}: ") for f in results[top])


def test_pstr_from_two_files_is_ambiguous():
    with pytest.raises(SchematicError, match="defined in more than one file"):
        check_files([PSTR, CASES / "nested.spice", CASES / "split" / "uses_pstr.spice"])


def test_pstr_defined_nowhere():
    top = CASES / "split" / "uses_pstr.spice"
    with pytest.raises(SchematicError, match=f"{re.escape(str(top))}:3: XP1: no subcircuit PSTR"):
        check_files([top])


def test_missing_file():
    with pytest.raises(SchematicError, match="file not found"):
        check_files([CASES / "absent.spice"])


def run(*args):
    return subprocess.run([sys.executable, "-m", "mesa_bulk.relations", *map(str, args)],
                          cwd=ROOT, capture_output=True, text=True)


def test_command_real_schematics():
    done = run("schematics/INV_MB.spice", "schematics/PSTR.spice")
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == ["N/A  schematics/INV_MB.spice: no PSTR",
                                        "PASS schematics/PSTR.spice"]


def test_command_fails_on_a_broken_file():
    done = run(PSTR, CASES / "swap_m4_m5.spice")
    assert done.returncode == 1
    lines = done.stdout.splitlines()
    assert lines[0] == f"PASS {PSTR}"
    assert lines[1].startswith(f"FAIL {CASES / 'swap_m4_m5.spice'}: W_M4 = W_M7 broken")
    assert "W_M5 > W_M4 broken" in lines[1]


def test_command_without_pstr_fails():
    done = run(CASES / "no_pstr.spice")
    assert done.returncode == 1
    assert done.stdout.splitlines() == [f"N/A  {CASES / 'no_pstr.spice'}: no PSTR"]
    assert "no schematic contains PSTR" in done.stderr


def test_command_schematic_error():
    bad = ROOT / "tests" / "cases" / "schematic" / "bad_suffix.spice"
    done = run(PSTR, bad)
    assert done.returncode == 2
    assert f"{bad}:3:" in done.stderr
    assert done.stdout == ""


def test_command_usage(capsys):
    assert main([]) == 2
    assert "usage" in capsys.readouterr().err
