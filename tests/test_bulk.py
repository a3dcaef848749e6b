from pathlib import Path

import pytest

from mesa_bulk import bulk

CASES = Path(__file__).resolve().parent / "cases" / "bulk"


def test_bulk_on_bp_passes():
    assert bulk.check(CASES / "inv_mb_good.spice") == []
    assert bulk.main([str(CASES / "inv_mb_good.spice")]) == 0


def test_bulk_on_vdd_fails():
    failures = bulk.check(CASES / "inv_mb_on_vdd.spice")
    assert failures == ["X0 has its bulk on VDD, not BP"]
    assert bulk.main([str(CASES / "inv_mb_on_vdd.spice")]) == 1


def test_missing_and_wrong_cell_fail(tmp_path):
    assert bulk.main([str(tmp_path / "none.spice")]) == 2
    assert bulk.main([str(CASES / "inv_mb_good.spice"), "--cell", "nokit"]) == 2


def test_unreadable_device_line_fails(tmp_path):
    path = tmp_path / "odd.spice"
    path.write_text(".subckt INV_MB A Y BP VDD VSS\nX0 Y A BP sg13_lv_pmos w=1u l=0.13u\n.ends INV_MB\n")
    with pytest.raises(bulk.BulkError):
        bulk.check(path)


def test_no_pmos_fails(tmp_path):
    path = tmp_path / "none.spice"
    path.write_text(".subckt INV_MB A Y BP VDD VSS\n.ends INV_MB\n")
    with pytest.raises(bulk.BulkError):
        bulk.check(path)


def test_upper_case_pmos_on_vdd_fails():
    assert bulk.check(CASES / "second_pmos_upper_case.spice") == ["X2 has its bulk on VDD, not BP"]
    assert bulk.main([str(CASES / "second_pmos_upper_case.spice")]) == 1


@pytest.mark.parametrize("name", ["with_wiring.spice", "lower_case.spice", "upper_case.spice", "hv_devices.spice",
                                  "kit_passives.spice"])
def test_other_spellings_pass(name):
    assert bulk.check(CASES / name) == []
    assert bulk.main([str(CASES / name)]) == 0


@pytest.mark.parametrize("name, failure", [("continued.spice", "X0 has its bulk on VDD, not BP"),
                                           ("hv_pmos_on_vdd.spice", "X2 has its bulk on VDD, not BP")])
def test_other_pmos_on_vdd_fails(name, failure):
    assert bulk.check(CASES / name) == [failure]
    assert bulk.main([str(CASES / name)]) == 1


def test_port_and_cell_ignore_case():
    assert bulk.check(CASES / "inv_mb_good.spice", cell="inv_mb", port="bp") == []
    assert bulk.check(CASES / "inv_mb_on_vdd.spice", cell="inv_mb", port="bp") == ["X0 has its bulk on VDD, not bp"]


@pytest.mark.parametrize("name", ["psp_model.spice", "generic_pmos.spice", "instance.spice", "diode.spice",
                                  "defined_twice.spice", "no_ends.spice", "control_line.spice",
                                  "parameter_among_nets.spice", "nmos_only.spice"])
def test_unknown_or_garbled_netlist_fails(name):
    with pytest.raises(bulk.BulkError):
        bulk.check(CASES / name)
    assert bulk.main([str(CASES / name)]) == 2


def test_stray_continuation_fails(tmp_path):
    path = tmp_path / "stray.spice"
    path.write_text("+ VDD VDD sg13_lv_pmos\n.subckt INV_MB A Y BP VDD VSS\n.ends INV_MB\n")
    with pytest.raises(bulk.BulkError):
        bulk.check(path)
