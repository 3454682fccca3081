# ============================================================================
# test_noise.py   noise summary by device and group
# ============================================================================

import pytest

from pirsh.noise import device_powers, group_powers, read_print

CASES = "tests/cases"


def test_sources_summed_by_device():
    devices = device_powers(read_print(f"{CASES}/noise_print.txt"))
    assert devices["n.xota.xminp.nsg13_hv_pmos"] == pytest.approx(10e-10)
    assert devices["n.xota.xmskp.nsg13_hv_nmos"] == pytest.approx(9e-10)
    assert devices["r.xclp.r1"] == pytest.approx(1e-10)
    assert devices["rt5_thermal"] == pytest.approx(1e-10)
    assert devices["n.xcore.xtrim.xroff.nr1"] == 0.0
    assert sum(devices.values()) == pytest.approx(21e-10)


def test_twice_printed_source_adds_in_power(tmp_path):
    path = tmp_path / "print.txt"
    path.write_text("onoise_total = 5e-5\nonoise_total_m1_flicker = 3e-5\n"
                    "onoise_total_m1_flicker = 4e-5\n")
    values = read_print(path)
    assert values["onoise_total_m1_flicker"] == pytest.approx(5e-5)
    path.write_text("onoise_total = 5e-5\nonoise_total_m1_flicker = 4e-5\n"
                    "onoise_total_m1_flicker = 3e-5\n")
    assert read_print(path)["onoise_total_m1_flicker"] == pytest.approx(5e-5)


def test_groups_take_first_match():
    devices = {"n.xota.xminp.m": 4.0, "n.xota.xmskp.m": 1.0, "r.xclp.r1": 2.0}
    groups = [("input pair", ["n.xota.xmin?.*"]), ("sinks", ["n.xota.xmsk?.*"]),
              ("all ota", ["n.xota.*"])]
    powers = group_powers(devices, groups)
    assert powers == {"input pair": 4.0, "sinks": 1.0, "all ota": 0.0, "other": 2.0}
    swapped = group_powers(devices, [groups[2], groups[0], groups[1]])
    assert swapped["all ota"] == 5.0 and swapped["input pair"] == 0.0


def test_total_must_match(tmp_path):
    text = (open(f"{CASES}/noise_print.txt").read()
            .replace("onoise_total = 4.5825756950e-05", "onoise_total = 9.1651513900e-05"))
    path = tmp_path / "noise.txt"
    path.write_text(text)
    with pytest.raises(ValueError, match="sum"):
        device_powers(read_print(path))


def test_total_missing():
    with pytest.raises(ValueError, match="onoise_total"):
        device_powers({"onoise_total_r1_thermal": 1e-6})


@pytest.mark.parametrize("text", ["onoise_total = 1e-5\nonoise_total_r1 = abc\n",
                                  "onoise_total 1e-5\n", "", "onoise_total = nan\n"])
def test_garbled_print_fails(tmp_path, text):
    path = tmp_path / "noise.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        read_print(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(ValueError):
        read_print(tmp_path / "none.txt")


# ----------------------------------------------------------------------------
# Extracted core
# ----------------------------------------------------------------------------

from pirsh.extracted import flat_devices, net_capacitance  # noqa: E402
from pirsh.noise import net_groups  # noqa: E402

RULES = [("input_pair", "p", ["sump", "sumn"], []),
         ("sinks", "n", ["vbn"], ["fold?"]),
         ("cmfb", "*", [], ["xcmfb_*"]),
         ("any_nmos", "n", [], [])]


def extracted():
    return open(f"{CASES}/core_extracted.spice").read()


def test_flat_devices_read_terminals():
    devices = flat_devices(extracted(), "pirsh_core")
    assert devices["x0"] == ("sg13_hv_pmos", "foldn", "sump", "tail", "tail")
    assert devices["x6"] == ("sg13_hv_pmos", "xcmfb_sint", "vcm", "xcmfb_stail", "xcmfb_stail")
    assert "x7" not in devices and len(devices) == 7


def test_hierarchical_core_is_not_flat():
    text = (".subckt pirsh_ota vdd vss a b\nXM1 a b vss vss sg13_hv_nmos w=1u l=1u\n.ends\n"
            ".subckt pirsh_core vdd vss\nXota vdd vss a b pirsh_ota\n.ends pirsh_core\n")
    assert flat_devices(text, "pirsh_core") is None


def test_missing_subcircuit_fails():
    with pytest.raises(ValueError, match="pirsh_ota"):
        flat_devices(extracted(), "pirsh_ota")


def test_groups_by_nets():
    groups = net_groups(flat_devices(extracted(), "pirsh_core"), RULES)
    assert groups["x0"] == groups["x1"] == "input_pair"
    assert groups["x2"] == "sinks"
    assert groups["x5"] == "cmfb" and groups["x6"] == "cmfb"
    assert groups["x3"] == "any_nmos" and groups["x4"] == "any_nmos"


def test_group_rules_in_both_orders():
    devices = flat_devices(extracted(), "pirsh_core")
    late = net_groups(devices, [RULES[3], RULES[1]])
    assert late["x2"] == "any_nmos"
    early = net_groups(devices, [RULES[1], RULES[3]])
    assert early["x2"] == "sinks"
    assert "x0" not in late


def test_known_groups_win():
    devices = {"n.xcore.x0.nsg13_hv_pmos": 3.0, "n.xcore.x2.nsg13_hv_nmos": 1.0}
    powers = group_powers(devices, [("all", ["*"])])
    assert powers["all"] == 4.0
    powers = group_powers(devices, [("all", ["*"]), ("sinks", [])],
                          known={"n.xcore.x2.nsg13_hv_nmos": "sinks"})
    assert powers == {"all": 3.0, "sinks": 1.0, "other": 0.0}


def test_net_capacitance():
    text = extracted()
    assert net_capacitance(text, "pirsh_core", ["sump"]) == pytest.approx(15e-15)
    assert net_capacitance(text, "pirsh_core", ["sumn"]) == pytest.approx(0.3e-12)
    assert net_capacitance(text, "pirsh_core", ["outn"]) == 0.0


def test_garbled_capacitor_fails():
    text = extracted().replace("12.5f", "12.5q")
    with pytest.raises(ValueError, match="capacitor"):
        net_capacitance(text, "pirsh_core", ["sump"])
