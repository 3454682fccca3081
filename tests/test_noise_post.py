# ============================================================================
# test_noise_post.py   sampled kT/C and totals of the noise bench
# ============================================================================

import importlib.util
import shutil

import pytest

spec = importlib.util.spec_from_file_location("noise_post", "bench/noise_post.py")
noise_post = importlib.util.module_from_spec(spec)
spec.loader.exec_module(noise_post)

CASES = "tests/cases"
LOG = """noise_ota_uv = 45.825756950
kelvin = 300
unit_pf = 1
cgg_pf = 0.5
"""


def figures(capsys):
    out = capsys.readouterr().out
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines()}


def folder(tmp_path, monkeypatch, log=LOG, cells=f"{CASES}/noise_cells.spice",
           low=f"{CASES}/noise_print_low.txt"):
    (tmp_path / "run.log").write_text(log)
    shutil.copy(f"{CASES}/noise_print.txt", tmp_path / "noise_sources.txt")
    if low:
        shutil.copy(low, tmp_path / "noise_sources_low.txt")
    shutil.copy(cells, tmp_path / "cells.spice")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))


def test_sampled_noise_of_known_capacitors(tmp_path, monkeypatch, capsys):
    folder(tmp_path, monkeypatch)
    noise_post.main()
    values = figures(capsys)
    # four Cs units, four Cf units in either plate order and with m, of 1 pF
    assert values["cs_pf"] == pytest.approx(4.0)
    assert values["cf_pf"] == pytest.approx(4.0)
    # 2 kT (4 + 4 + 0.5 + 0.015 + 0.025 pF) / (4 pF)^2 at 300 K is 66.49 uV
    assert values["core_wire_ff"] == pytest.approx(15.0)
    assert values["sampler_wire_ff"] == pytest.approx(25.0)
    assert values["cp_pf"] == pytest.approx(0.540)
    assert values["noise_sampled_uv"] == pytest.approx(66.495, abs=0.005)
    assert values["noise_uv"] == pytest.approx((66.495 ** 2 + 45.826 ** 2 + 50 ** 2) ** 0.5,
                                               abs=0.01)


def test_double_unit_doubles_cs_and_cf(tmp_path, monkeypatch, capsys):
    folder(tmp_path, monkeypatch, log=LOG.replace("unit_pf = 1", "unit_pf = 2"))
    noise_post.main()
    values = figures(capsys)
    assert (values["cs_pf"], values["cf_pf"]) == pytest.approx((8.0, 8.0))


def test_sampler_without_cf_units_fails(tmp_path, monkeypatch):
    cells = tmp_path / "cells_in.spice"
    text = open(f"{CASES}/noise_cells.spice").read()
    cells.write_text("\n".join(line for line in text.splitlines()
                               if not (line.startswith("X") and "platep" in line)))
    folder(tmp_path, monkeypatch, cells=cells)
    with pytest.raises(ValueError, match="no cap_cmim between sump and platep"):
        noise_post.main()


def test_low_band_keeps_the_core_and_leaves_the_sampler_out(tmp_path, monkeypatch, capsys):
    # input pair 30 and 40 uV (50 uV), a sampler switch 50 uV, a bench resistor 10 uV
    folder(tmp_path, monkeypatch)
    noise_post.main()
    assert figures(capsys)["noise_low_uv"] == pytest.approx(50.0, abs=0.001)


def test_missing_low_band_fails(tmp_path, monkeypatch):
    folder(tmp_path, monkeypatch, low=None)
    with pytest.raises(ValueError, match="noise_sources_low"):
        noise_post.main()


def test_missing_figure_fails(tmp_path, monkeypatch):
    folder(tmp_path, monkeypatch, log=LOG.replace("cgg_pf = 0.5\n", ""))
    with pytest.raises(SystemExit, match="cgg_pf"):
        noise_post.main()


def test_garbled_figure_fails(tmp_path, monkeypatch):
    folder(tmp_path, monkeypatch, log=LOG.replace("kelvin = 300", "kelvin = hot"))
    with pytest.raises(SystemExit, match="kelvin"):
        noise_post.main()
