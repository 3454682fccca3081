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
