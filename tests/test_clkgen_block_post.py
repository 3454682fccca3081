# ============================================================================
# test_clkgen_block_post.py   figures of the clock generator's stress rows
# ============================================================================

import importlib.util
import shutil

import numpy as np
import pytest

spec = importlib.util.spec_from_file_location("clkgen_block_post", "bench/clkgen_block_post.py")
clkgen_block_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(clkgen_block_post)

CASES = "tests/cases"
NETS = ["phi1", "xclk.sample2", "xclk.xhg_mid", "xclk.samplefb", "xclk.hold", "xclk.lateslow",
        "xclk.x75.1", "clk", "xclk.clkn"]


def write_raw(path, columns):
    names = ["time", "v(vdd)"] + [f"v({net})" for net in NETS]
    values = np.column_stack([columns[name] for name in names]).astype("<f8")
    lines = ["Title: test", "Flags: real", f"No. Variables: {len(names)}",
             f"No. Points: {len(values)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    path.write_bytes(("\n".join(lines) + "\nBinary:\n").encode() + values.tobytes())


def folder(tmp_path, monkeypatch, samplefb_low=-1.0):
    time = np.linspace(0, 100e-9, 101)
    columns = {"time": time, "v(vdd)": np.full(101, 3.3)}
    for net in NETS:
        columns[f"v({net})"] = np.full(101, 1.0)
    columns["v(xclk.samplefb)"] = np.where(np.isclose(time, 70e-9), samplefb_low, 0.0)
    columns["v(xclk.hold)"] = np.where(np.isclose(time, 20e-9), 4.5, 3.3)
    write_raw(tmp_path / "clkgen_nodes.raw", columns)
    shutil.copy(f"{CASES}/stress_listing.txt", tmp_path / "clkgen_listing.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))


def figures(capsys):
    out = capsys.readouterr().out
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines()
            if " = " in line}


# samplefb 1 V below vss at 70 ns drives the PMOS gate 4.3 V below its body
def test_known_excursion_and_gate_voltage(tmp_path, monkeypatch, capsys):
    folder(tmp_path, monkeypatch)
    clkgen_block_post.main()
    assert figures(capsys) == {"rail_excursion_v": pytest.approx(1.0),
                               "device_voltage_v": pytest.approx(4.3)}


# hold's 1.2 V above vdd at 20 ns falls before the window and is not counted
def test_supply_ramp_left_out(tmp_path, monkeypatch, capsys):
    folder(tmp_path, monkeypatch, samplefb_low=0.0)
    clkgen_block_post.main()
    values = figures(capsys)
    assert values["rail_excursion_v"] == pytest.approx(0.0)
    assert values["device_voltage_v"] == pytest.approx(3.3)


def test_missing_files_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit, match="clkgen_listing"):
        clkgen_block_post.main()
    shutil.copy(f"{CASES}/stress_listing.txt", tmp_path / "clkgen_listing.txt")
    with pytest.raises(SystemExit, match="clkgen_nodes.raw"):
        clkgen_block_post.main()
