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
