# ============================================================================
# test_stress.py   listing reader, rail excursions and terminal voltages
# ============================================================================

from pathlib import Path

import numpy as np
import pytest

from pirsh.stress import (Transistor, excursions, read_listing, terminal_voltages,
                          voltages_of)

CASES = Path(__file__).parent / "cases"


# ----------------------------------------------------------------------------
# listing
# ----------------------------------------------------------------------------

# Lines of ngspice-45's "listing e" of the clock generator's bench, shortened.
def test_reads_transistors_and_nets_of_one_instance():
    transistors, nets = read_listing((CASES / "stress_listing.txt").read_text(), "xclk")
    assert transistors == [
        Transistor("n.xclk.x0.nsg13_hv_nmos", "phi1", "xclk.sample2", "0", "0"),
        Transistor("n.xclk.x1.nsg13_hv_pmos", "xclk.xhg_mid", "xclk.samplefb", "xclk.hold",
                   "vdd"),
    ]
    assert nets == {"phi1", "xclk.sample2", "0", "xclk.xhg_mid", "xclk.samplefb", "xclk.hold",
                    "vdd", "xclk.lateslow", "xclk.x75.1", "clk", "xclk.clkn"}


def test_thermal_node_and_other_instances_left_out():
    _, nets = read_listing((CASES / "stress_listing.txt").read_text(), "xclk")
    assert "xclk.x70.dt" not in nets
    assert "xcs1.1" not in nets and "in" not in nets


def test_continuation_joined():
    text = ("   1 : n.xa.x0.nsg13_hv_nmos d g\n"
            "   1 : + s b xa.x0:sg13g2_hv_nmos_psp w=1e-06\n")
    transistors, _ = read_listing(text, "xa")
    assert transistors == [Transistor("n.xa.x0.nsg13_hv_nmos", "d", "g", "s", "b")]


LISTINGS = {
    "no instance":   ("   1 : n.xb.x0.nsg13_hv_nmos d g s b xb.x0:sg13g2_hv_nmos_psp w=1\n",
                      "no transistor"),
    "three nodes":   ("   1 : n.xa.x0.nsg13_hv_nmos d g s xa.x0:sg13g2_hv_nmos_psp w=1\n",
                      "four terminals"),
    "lone capacitor": ("   1 : c.xa.c1 n1 1e-15\n   2 : n.xa.x0.nsg13_hv_nmos d g s b "
                       "xa.x0:sg13g2_hv_nmos_psp\n", "two nodes"),
    "lone plus":     ("   1 : + s b\n", "continuation"),
    "empty":         ("", "no transistor"),
}


@pytest.mark.parametrize("name", LISTINGS)
def test_garbled_listing_raises(name):
    text, message = LISTINGS[name]
    with pytest.raises(ValueError, match=message):
        read_listing(text, "xa")


# ----------------------------------------------------------------------------
# voltages
# ----------------------------------------------------------------------------

TIME = np.array([0.0, 1.0, 2.0, 3.0, 4.0]) * 1e-9


def test_ground_is_zero_and_missing_net_raises():
    vectors = {"time": TIME, "v(a)": np.ones(5)}
    found = voltages_of(vectors, {"a", "0"})
    assert np.all(found["0"] == 0) and np.all(found["a"] == 1)
    with pytest.raises(ValueError, match="b"):
        voltages_of(vectors, {"a", "b"})


# ----------------------------------------------------------------------------
# rail excursions
# ----------------------------------------------------------------------------

def rails(**nets):
    voltages = {"vdd": np.full(5, 3.3), "0": np.zeros(5)}
    voltages.update({net: np.array(values, dtype=float) for net, values in nets.items()})
    return voltages


def test_excursion_below_vss_known():
    worst = excursions(TIME, rails(a=[0, 0, -0.7, 0, 0], b=[3.3, 3.5, 3.3, 3.3, 3.3]),
                       "vdd", "0", 0.0)
    assert worst[0].value == pytest.approx(0.7)
    assert worst[0].where == "a below vss"
    assert worst[0].time == pytest.approx(2e-9)
    assert worst[1].value == pytest.approx(0.2) and worst[1].where == "b above vdd"


def test_excursion_above_vdd_picked_in_other_order():
    worst = excursions(TIME, rails(a=[0, 0, -0.2, 0, 0], b=[3.3, 4.0, 3.3, 3.3, 3.3]),
                       "vdd", "0", 0.0)
    assert worst[0].value == pytest.approx(0.7)
    assert worst[0].where == "b above vdd"
    assert worst[0].time == pytest.approx(1e-9)


def test_excursion_follows_the_supply():
    voltages = rails(a=[3.0, 3.0, 3.0, 3.0, 3.0])
    voltages["vdd"] = np.array([3.3, 3.3, 2.6, 3.3, 3.3])
    worst = excursions(TIME, voltages, "vdd", "0", 0.0)
    assert worst[0].value == pytest.approx(0.4) and worst[0].where == "a above vdd"


def test_excursion_before_the_window_ignored():
    worst = excursions(TIME, rails(a=[-2.0, 0, 0, -0.1, 0]), "vdd", "0", 1e-9)
    assert worst[0].value == pytest.approx(0.1)
    assert worst[0].time == pytest.approx(3e-9)


def test_window_with_no_points_raises():
    with pytest.raises(ValueError, match="two points"):
        excursions(TIME, rails(a=[0, 0, 0, 0, 0]), "vdd", "0", 3.5e-9)


def test_nets_inside_the_rails_read_zero():
    worst = excursions(TIME, rails(a=[1, 2, 3, 2, 1]), "vdd", "0", 0.0)
    assert worst[0].value == pytest.approx(0.0)


# ----------------------------------------------------------------------------
# terminal voltages
# ----------------------------------------------------------------------------

NMOS = Transistor("n.x.m1", "d", "g", "0", "0")
PMOS = Transistor("n.x.m2", "d2", "g2", "vdd", "vdd")


def test_drain_to_source_known():
    voltages = rails(d=[0, 3.3, 4.4, 3.3, 0], g=[3.3, 0, 0, 0, 3.3])
    worst = terminal_voltages(TIME, voltages, [NMOS], 0.0)
    assert worst[0].value == pytest.approx(4.4)
    assert worst[0].where == "n.x.m1 drain to gate"
    assert worst[0].time == pytest.approx(2e-9)


def test_gate_below_ground_against_body():
    voltages = rails(d=[3.3, 3.3, 3.3, 3.3, 3.3], g=[0, 0, 0, 0, 0],
                     d2=[3.0, 3.0, 3.0, 3.0, 3.0], g2=[0, -1.2, 0, 0, 0])
    worst = terminal_voltages(TIME, voltages, [NMOS, PMOS], 0.0)
    assert worst[0].value == pytest.approx(4.5)
    assert worst[0].where == "n.x.m2 gate to source"
    assert worst[1].value == pytest.approx(3.3)


def test_worst_device_in_both_orders():
    voltages = rails(d=[0, 0, 4.0, 0, 0], g=[0, 0, 0, 0, 0], d2=[3.0, 3.0, 3.0, 3.0, 3.0],
                     g2=[0, 0, 0, -0.2, 0])
    for order in ([NMOS, PMOS], [PMOS, NMOS]):
        worst = terminal_voltages(TIME, voltages, order, 0.0)
        assert worst[0].where.startswith("n.x.m1") and worst[0].value == pytest.approx(4.0)
        assert worst[1].where == "n.x.m2 gate to source" and worst[1].value == pytest.approx(3.5)
