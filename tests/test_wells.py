# ============================================================================
# test_wells.py   switched-well junctions from the drawn wells
# ============================================================================

import json

import pytest

from pirsh.wells import diode_side, include, read, rectangle, well_capacitance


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


def test_well_capacitance_from_the_kit_figures():
    # 900 um2 and 120 um: 63.1 fF of area, 56.6 fF of edge and 5.6 fF of corners
    assert well_capacitance(900.0, 120.0) == pytest.approx(125.3e-15, rel=1e-3)
    # 400 um2 more at the same perimeter adds the area term alone
    assert (well_capacitance(800.0, 120.0) - well_capacitance(400.0, 120.0)
            == pytest.approx(28.05e-15, rel=1e-3))


def test_diode_side_gives_back_the_capacitance():
    side = diode_side(106.7e-15)
    assert side == pytest.approx(10.63, abs=0.01)
    assert 937.1e-18 * side ** 2 + 4 * 18.21e-18 * side == pytest.approx(106.7e-15)
    with pytest.raises(ValueError):
        diode_side(0.0)


def test_include_sizes_each_well_on_its_port(tmp_path):
    record = tmp_path / "wells.json"
    record.write_text(json.dumps({"xinp": {"area_um2": 619.2, "perimeter_um": 122.3},
                                  "xinn": {"area_um2": 900, "perimeter_um": 120}}))
    lines = [line for line in include(read(record), "wells.json").splitlines()
             if not line.startswith("*")]
    assert lines[0] == ".subckt pirsh_wells wellp welln vss"
    assert lines[1] == "XDp  vss  wellp  dantenna  w=10.631u  l=10.631u"
    assert lines[2].startswith("XDn  vss  welln  dantenna  w=11.5")
    assert lines[3] == ".ends pirsh_wells"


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
