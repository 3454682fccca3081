# ============================================================================
# test_wells.py   switched-well junctions from the drawn wells
# ============================================================================

import json

import pytest

from pirsh.wells import include, read, rectangle


def test_rectangle_of_a_square_and_of_a_long_well():
    assert rectangle(900.0, 120.0) == pytest.approx((30.0, 30.0))
    width, length = rectangle(600.0, 140.0)
    assert (width, length) == pytest.approx((60.0, 10.0))
    assert width * length == pytest.approx(600.0)
    assert 2 * (width + length) == pytest.approx(140.0)


def test_no_rectangle_for_too_short_a_perimeter():
    with pytest.raises(ValueError, match="no rectangle"):
        rectangle(900.0, 100.0)
    with pytest.raises(ValueError):
        rectangle(0.0, 100.0)


def test_include_names_both_nets_with_the_sizes(tmp_path):
    record = tmp_path / "wells.json"
    record.write_text(json.dumps({"xinp": {"area_um2": 600, "perimeter_um": 140},
                                  "xinn": {"area_um2": 900, "perimeter_um": 120}}))
    text = include(read(record), "wells.json")
    lines = [line for line in text.splitlines() if not line.startswith("*")]
    assert len(lines) == 4
    assert "XDwellpe  xdut.xsamp.xinp_well  0  ddnwpsub  w=60.000u  l=10.000u" in lines
    assert "XDwellne  xdut.xsamp.xinn_well  0  ddnwpsub  w=30.000u  l=30.000u" in lines
    assert any(line.startswith("XDwellps") and "xdut.xsamp.xinp.well" in line for line in lines)


def test_missing_or_garbled_record_fails(tmp_path):
    with pytest.raises(ValueError, match="no such file"):
        read(tmp_path / "none.json")
    record = tmp_path / "wells.json"
    record.write_text("{not json")
    with pytest.raises(ValueError, match="not JSON"):
        read(record)
    record.write_text(json.dumps({"xinp": {"area_um2": 600}}))
    with pytest.raises(ValueError, match="xinp lacks"):
        read(record)
