import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from mesa_bulk.relations import check_files, check_pstr, library_for, main, stretchers_of
from mesa_bulk.schematic import SchematicError, read_schematic

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "relations"
PSTR = ROOT / "schematics" / "PSTR.spice"

EQ47, EQ56, GT54, GT67 = "W_M4 = W_M7", "W_M5 = W_M6", "W_M5 > W_M4", "W_M6 > W_M7"
MISSING_M7 = "no M7 (NMOS with its gate on N1, from Y to VSS)"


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
    assert failures == ["W_M4 = W_M7 broken (W_M4 = 0.15 um [XM4], W_M7 = 0.155 um [XM7])"]


def test_missing_device_fails():
    failures = check_pstr(pstr_of(CASES / "missing_m7.spice"))
    assert failures == [MISSING_M7]


def test_wrong_polarity_fails():
    failures = check_pstr(pstr_of(CASES / "m4_nmos.spice"))
    assert failures == ["no M4 (PMOS with its gate on A, from N1 to VDD)",
                        "XM4 (sg13_lv_nmos, gate A, drain N1, source VDD, bulk VDD) is on N1 but is none of M4 to M7"]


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
    assert names["missing_m7.spice"] == [MISSING_M7]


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
    assert done.stdout.splitlines() == ["N/A  schematics/INV_MB.spice: no stretcher",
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
    assert done.stdout.splitlines() == [f"N/A  {CASES / 'no_pstr.spice'}: no stretcher"]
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


# Stretchers found by their connections, not by device names (issue 10)

ALL = {EQ47, EQ56, GT54, GT67}
FLAT = "PSBBICS_P, stretcher SENSE -> N1 -> OUT: "
SCHEMATICS = ROOT / "schematics"


def results_of(*paths):
    return check_files([Path(p) for p in paths])


def one(path):
    return results_of(path)[Path(path)]


def test_names_swapped_breaks_all_four():
    # first-stage pull-down named XM7, second-stage one XM5: by name all four hold
    failures = one(CASES / "names_swapped.spice")
    assert broken(failures) == ALL
    assert "W_M4 = W_M7 broken (W_M4 = 0.15 um [XM4], W_M7 = 4 um [XM5])" in failures
    assert "W_M5 > W_M4 broken (W_M5 = 0.15 um [XM7], W_M4 = 0.15 um [XM4])" in failures
    assert len(failures) == 4


def test_extra_parallel_pmos_adds_to_m4():
    failures = one(CASES / "extra_parallel_m4.spice")
    assert failures == ["W_M4 = W_M7 broken (W_M4 = 4.15 um [XM4 + XM8], W_M7 = 0.15 um [XM7])",
                        "W_M5 > W_M4 broken (W_M5 = 4 um [XM5], W_M4 = 4.15 um [XM4 + XM8])"]


def test_flat_psbbics_p_with_m4_m5_exchanged_fails():
    failures = one(CASES / "flat_psbbics_p_swap.spice")
    assert broken(failures) == {EQ47, EQ56, GT54}
    assert len(failures) == 3
    assert all(f.startswith(FLAT) for f in failures)


def test_flat_psbbics_p_passes():
    assert one(CASES / "flat_psbbics_p.spice") == []


def test_command_flat_psbbics_p():
    bad, good = CASES / "flat_psbbics_p_swap.spice", CASES / "flat_psbbics_p.spice"
    done = run(PSTR, SCHEMATICS / "BBICS_P.spice", bad)
    assert done.returncode == 1
    lines = done.stdout.splitlines()
    assert lines[2].startswith(f"FAIL {bad}: {FLAT}W_M4 = W_M7 broken")
    done = run(good)
    assert done.returncode == 0, done.stdout + done.stderr
    assert done.stdout.splitlines() == [f"PASS {good}"]


def test_flat_stretcher_in_a_cell_from_another_file():
    # the real SLICE2 takes PSBBICS_P from the case file, where it is drawn flat
    slice2 = SCHEMATICS / "SLICE2_PSBBICS_P.spice"
    bad = CASES / "flat_psbbics_p_swap.spice"
    failures = results_of(SCHEMATICS / "INV_MB.spice", bad, slice2)[slice2]
    assert broken(failures) == {EQ47, EQ56, GT54}
    prefix = f"{bad}: SLICE2_PSBBICS_P.XSENSOR (PSBBICS_P), stretcher SENSE -> N1 -> OUT: "
    assert all(f.startswith(prefix) for f in failures)
    good = CASES / "flat_psbbics_p.spice"
    assert results_of(SCHEMATICS / "INV_MB.spice", good, slice2)[slice2] == []


def count_stretchers(path, *others):
    read = {p: read_schematic(p) for p in (path, *others)}
    library = library_for(path, read)
    return {name: len(stretchers_of(cell, library, {}).stretchers) for name, cell in read[path].items()}


def test_monitored_inverters_are_not_stretchers():
    assert count_stretchers(CASES / "flat_slice.spice") == {
        "INV_MB": 0, "BBICS_P": 0, "PSBBICS_P": 1, "SLICE2_PSBBICS_P": 1}
    assert one(CASES / "flat_slice.spice") == []


def test_real_schematics_hold_one_stretcher_per_sensor():
    paths = sorted(SCHEMATICS.glob("*.spice"))
    found = {}
    for path in paths:
        found.update(count_stretchers(path, *(p for p in paths if p != path)))
    assert found == {"ALARM_LATCH": 0, "BBICS_P": 0, "INV_MB": 0, "PSBBICS_P": 1, "PSTR": 1, "SLICE10_PSBBICS_P": 1,
                     "SLICE2_PSBBICS_P": 1, "SLICE4_PSBBICS_P": 1, "SLICE_END": 0, "SLICE_SET_P": 3}


def test_inverters_around_pstr_are_not_stretchers():
    # IN -> A -> N1 -> Y -> OUT: only PSTR's two stages make the stretcher
    assert count_stretchers(CASES / "inverter_chain.spice") == {"PSTR": 1, "CHAIN3": 1}
    assert one(CASES / "inverter_chain.spice") == []


def test_a_buffer_is_taken_for_a_stretcher():
    failures = one(CASES / "buffer.spice")
    assert broken(failures) == {EQ47, EQ56, GT54}
    assert all(f.startswith("BUF, stretcher A -> N1 -> Y: ") for f in failures)


@pytest.mark.parametrize("name, failure", [
    ("pmos_n1_to_vss.spice",
     "XM8 (sg13_lv_pmos, gate A, drain N1, source VSS, bulk VSS) is on N1 but is none of M4 to M7"),
    ("y_gate_elsewhere.spice",
     "XM8 (sg13_lv_nmos, gate A, drain Y, source VSS, bulk VSS) is on Y but is none of M4 to M7"),
    ("y_driven_outside.spice",
     "TOP.XSTRETCH (PSTR): TOP.XM8 (sg13_lv_pmos, gate SENSE, drain OUT, source VDD, bulk VDD) "
     "is on Y (OUT) but is none of M4 to M7"),
    ("pstr_ports_renamed.spice", "PSTR has the ports IN OUT VDD VSS, expected A Y VDD VSS"),
    ("flat_psbbics_p_no_m4.spice",
     "PSBBICS_P holds no stretcher, expected one (a PSTR, or two inverters in series from a port)"),
])
def test_devices_the_check_cannot_place_fail(name, failure):
    assert one(CASES / name) == [failure]


def test_parallel_devices_and_reversed_channels_pass():
    assert one(CASES / "parallel_split.spice") == []


@pytest.mark.parametrize("name, relations", [
    ("limit_m7_wider_1nm.spice", set()),
    ("limit_m7_wider_1p1nm.spice", {EQ47}),
    ("limit_m7_narrower_1nm.spice", set()),
    ("limit_m7_narrower_1p1nm.spice", {EQ47}),
    ("limit_m6_wider_1nm.spice", set()),
    ("limit_m6_wider_1p1nm.spice", {EQ56}),
    ("limit_m6_narrower_1nm.spice", set()),
    ("limit_m6_narrower_1p1nm.spice", {EQ56}),
    ("limit_greater_1p1nm.spice", set()),
    ("limit_m5_over_m4_1nm.spice", {GT54}),
    ("limit_m6_over_m7_1nm.spice", {GT67}),
])
def test_limits(name, relations):
    failures = one(CASES / name)
    assert broken(failures) == relations
    assert len(failures) == len(relations)


@pytest.mark.parametrize("name, message", [
    ("empty.spice", "no subcircuit in the file"),
    ("garbled.spice", ":1: unsupported element This"),
    ("truncated.spice", ":4: XM5: no l"),
])
def test_command_bad_file(name, message):
    bad = CASES / "bad" / name
    done = run(PSTR, bad)
    assert done.returncode == 2
    assert f"relations: {bad}" in done.stderr and message in done.stderr
    assert done.stdout == ""


def test_command_missing_file():
    absent = CASES / "absent.spice"
    done = run(PSTR, absent)
    assert done.returncode == 2
    assert f"relations: {absent}: file not found" in done.stderr


def apply_patch(patch, root):
    """Apply a one-file unified diff whose hunks give their whole context."""
    lines = patch.read_text().splitlines()
    target = next(line[6:] for line in lines if line.startswith("+++ b/"))
    body = lines[next(i for i, line in enumerate(lines) if line.startswith("@@")):]
    old = [line[1:] for line in body if line[:1] in (" ", "-")]
    new = [line[1:] for line in body if line[:1] in (" ", "+")]
    path = root / target
    text = path.read_text()
    assert "\n".join(old) in text
    path.write_text(text.replace("\n".join(old), "\n".join(new)))


def test_fault_pstr_m4_m5_swap_is_caught(tmp_path):
    # the signoff fault pstr_m4_m5_swap_relations: its command on the patched schematics says FAIL
    (tmp_path / "schematics").mkdir()
    for path in SCHEMATICS.glob("*.spice"):
        (tmp_path / "schematics" / path.name).write_text(path.read_text())
    apply_patch(ROOT / "tests" / "faults" / "pstr_m4_m5_swap.patch", tmp_path)
    done = subprocess.run([sys.executable, "-m", "mesa_bulk", "relations", "schematics/PSTR.spice",
                           "schematics/BBICS_P.spice", "schematics/PSBBICS_P.spice"],
                          cwd=tmp_path, capture_output=True, text=True,
                          env={**os.environ, "PYTHONPATH": str(ROOT)})
    assert done.returncode == 1, done.stderr
    lines = done.stdout.splitlines()
    assert lines[0].startswith("FAIL schematics/PSTR.spice: W_M4 = W_M7 broken")
    assert lines[1] == "N/A  schematics/BBICS_P.spice: no stretcher"
    assert lines[2].startswith("FAIL schematics/PSBBICS_P.spice: schematics/PSTR.spice: PSBBICS_P.XSTRETCH (PSTR): ")
