# ============================================================================
# test_crossings.py   signoff result files and the crossing table
# ============================================================================

import shutil
from pathlib import Path

import numpy as np
import pytest

from pirsh.crossings import (NOT_MEASURED, Result, Row, Run, bench_rows, corner_of,
                             misses, own_result, read_config, read_run, read_table,
                             read_values, render, unread_run, vcm_shift_mv)

CASES = Path(__file__).parent / "cases"

# rows of the static core benches, in the order of the configuration
CORE_ROWS = [
    Row("pm_hold", "stb", "phase margin of the differential loop in the hold phase, 4 pF load per side", "deg", low=60),
    Row("pm_cmfb", "stb", "phase margin of the common-mode feedback loop in the hold phase", "deg", low=55),
    Row("noise", "noise", "differential output noise in rms, estimate from .noise plus sampled kT/C, 85 C", "uV", high=150),
    Row("cm_loop_sign", "stb", "low-frequency phase of the CM loop gain, near 0 for negative feedback", "deg", low=-45, high=45),
    Row("dm_loop_sign", "stb", "low-frequency phase of the differential loop gain, near 0 for negative feedback", "deg", low=-45, high=45),
    Row("gain_drop_055", "swing", "OTA DC gain loss from mid-rail to 0.55 V from either rail", "dB", high=3),
    Row("gain_drop_050", "swing", "OTA DC gain loss from mid-rail to 0.50 V from either rail", "dB", high=6),
    Row("gain_mid", "swing", "OTA differential DC gain at mid-rail", "dB", low=80),
]
RON_ROW = Row("ron_flatness", "ron", "input TG Ron change over 0.59 V to 2.39 V", "ohm", high=8)


def run_folder(tmp_path, table, values):
    """A signoff sim run folder holding the two result files."""
    spec = tmp_path / "spec"
    spec.mkdir(parents=True, exist_ok=True)
    for name, source in (("table.md", table), ("values.csv", values)):
        if isinstance(source, Path):
            shutil.copy(source, spec / name)
        else:
            (spec / name).write_text(source)
    return tmp_path


def core_folder(tmp_path, table=None, values=None):
    return run_folder(tmp_path,
                      table if table is not None else CASES / "crossings_core_table.md",
                      values if values is not None else CASES / "crossings_core_values.csv")


def core_text(name):
    return (CASES / name).read_text()


# ----------------------------------------------------------------------------
# known answers
# ----------------------------------------------------------------------------

# signoff sim output of stb, noise and swing at ff 85 C 2.97 V, bcs passives
def test_reads_signoff_run(tmp_path):
    results = read_run(core_folder(tmp_path), CORE_ROWS)
    by_name = {result.row.name: result for result in results}
    assert [result.row.name for result in results] == [row.name for row in CORE_ROWS]
    assert by_name["pm_hold"].status == "met"
    assert by_name["pm_hold"].value == pytest.approx(84.09)
    assert by_name["noise"].status == "missed"
    assert by_name["noise"].value == pytest.approx(219.598)
    assert by_name["noise"].where == "ff_hot_low temp=85"
    assert by_name["dm_loop_sign"].value == pytest.approx(-13.77)
    assert all(result.netlist == "schematic" for result in results)


def test_values_and_table_files():
    values = read_values(CASES / "crossings_core_values.csv")
    assert values["gain_mid"] == [("ff_hot_low", 92.2755, "dB", "schematic")]
    table = read_table(CASES / "crossings_core_table.md")
    assert len(table) == 8
    assert table[2]["Status"] == "missed on the schematic"
    assert table[2]["Limit"] == "at most 150"


def test_limit_text():
    assert CORE_ROWS[0].limit == "at least 60"
    assert CORE_ROWS[2].limit == "at most 150"
    assert CORE_ROWS[3].limit == "at least -45, at most 45"


def test_unmeasured_row_is_a_failure(tmp_path):
    folder = run_folder(tmp_path, CASES / "crossings_unmeasured_table.md",
                        CASES / "crossings_unmeasured_values.csv")
    [result] = read_run(folder, [RON_ROW])
    assert result.status == NOT_MEASURED
    assert result.value is None
    assert not result.met
    run = Run("ss_cold_bcs", "ron", "", "2026-12-20 23:00", "abc1234", (result,))
    assert misses([run]) == [(1, result)]
    text = render([run], [], [], "make crossings")
    assert "failed, not measured" in text
    assert "Every binding" not in text


def test_vcm_shift_from_record(tmp_path):
    vdd = 2.97
    t = np.concatenate([np.linspace(0, 1e-6, 50), np.linspace(1.01e-6, 4e-6, 700)])
    ripple = 2e-3 * np.sign(np.sin(2 * np.pi * 2e6 * t + 0.1))
    for shift in (0.01, -0.01, 0.02):
        path = tmp_path / "thd.dat"
        rows = [f"{a:.12e} {vdd:.6f} {b:.12e}" for a, b in zip(t, vdd / 2 + shift + ripple)]
        path.write_text("time v(clk) v(vcm)\n" + "\n".join(rows) + "\n")
        assert vcm_shift_mv(path, vdd) == pytest.approx(shift * 1e3, abs=0.1)


def test_own_check_bounds():
    row = Row("vcm_shift", "thd", "vcm above vdd/2", "mV", low=9, high=11)
    assert own_result(row, 10.0, "ss_cold").met
    assert not own_result(row, 20.0, "ss_cold").met
    assert not own_result(row, 5.0, "ss_cold").met
    assert not own_result(row, -10.0, "ss_cold").met


def test_stretch_miss_is_printed_not_counted():
    binding = Row("thd", "thd", "THD", "dBc", high=-72)
    stretch = Row("thd_typical", "thd", "THD at the typical corner", "dBc", high=-80, stretch=True)
    results = (Result(binding, "met", -78.0, "ss_cold"), Result(stretch, "missed", -78.0, "ss_cold"))
    run = Run("ss_cold", "thd", "vcm_shift=0.01", "2026-12-20 23:00", "abc1234", results)
    assert misses([run]) == []
    text = render([run], [], [], "make crossings")
    assert "missed (stretch)" in text
    assert "Every binding and project row was met" in text


def test_misses_in_run_order():
    first = Result(RON_ROW, "missed", 9.5, "ff_hot_low")
    second = Result(CORE_ROWS[0], "met", 70.0, "ff_hot_low")
    third = unread_run([CORE_ROWS[1]], "no files")[0]
    runs = [Run("ff_hot_low", "ron", "", "d", "c", (first,)),
            Run("ff_hot_low", "stb", "", "d", "c", (second, third))]
    assert misses(runs) == [(1, first), (2, third)]
    assert misses(list(reversed(runs))) == [(1, third), (2, first)]


# ----------------------------------------------------------------------------
# configuration
# ----------------------------------------------------------------------------

def test_config_with_include(tmp_path):
    (tmp_path / "limits.toml").write_text(
        'kind = "models"\n'
        '[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 3.3\ntemp = 27\n'
        '[[spec]]\nname = "pm_hold"\nfigure = "stb.pm_dm_deg"\nmin = 60\nunit = "deg"\n')
    (tmp_path / "project.toml").write_text(
        'include = "limits.toml"\n'
        '[[spec]]\nname = "cm_loop_sign"\nfigure = "stb.lf_phase_cm_deg"\n'
        'min = -45\nmax = 45\nunit = "deg"\n'
        '[[spec]]\nname = "gain_mid"\nfigure = "swing.gain_mid_db"\nmin = 80\nunit = "dB"\n')
    (tmp_path / "scratch.toml").write_text(
        'include = "project.toml"\n'
        '[[corner]]\nname = "ff_hot_low"\nprocess = "ff"\nvdd = 2.97\ntemp = 85\n')
    config = read_config("scratch.toml", tmp_path)
    assert config["kind"] == "models"
    assert [row.name for row in bench_rows(config, "stb")] == ["pm_hold", "cm_loop_sign"]
    assert bench_rows(config, "stb")[1].limit == "at least -45, at most 45"
    assert corner_of(config, "ff_hot_low")["vdd"] == 2.97
    assert corner_of(config, "tt")["temp"] == 27
    with pytest.raises(ValueError):
        bench_rows(config, "clkgen")
    with pytest.raises(ValueError):
        corner_of(config, "ss_hot")


def test_config_missing(tmp_path):
    with pytest.raises(ValueError):
        read_config("absent.toml", tmp_path)
    (tmp_path / "broken.toml").write_text('include = "absent.toml"\n')
    with pytest.raises(ValueError):
        read_config("broken.toml", tmp_path)


# ----------------------------------------------------------------------------
# missing or garbled files
# ----------------------------------------------------------------------------

def test_missing_files(tmp_path):
    with pytest.raises(ValueError):
        read_run(tmp_path, CORE_ROWS)
    (tmp_path / "spec").mkdir()
    shutil.copy(CASES / "crossings_core_values.csv", tmp_path / "spec" / "values.csv")
    with pytest.raises(ValueError):
        read_run(tmp_path, CORE_ROWS)


def test_garbled_table(tmp_path):
    text = core_text("crossings_core_table.md")
    for garbled in (text.replace("| Status |", "| State |", 1),
                    text.replace("|---|", "|===|", 1),
                    text.replace("| met on the schematic |", "| met |", 1),
                    text.replace("| 84.09 | deg |", "| 84.09 deg |", 1),
                    "",
                    text.replace("| OTA DC gain loss from mid-rail to 0.55 V", "| OTA gain loss", 1)):
        with pytest.raises(ValueError):
            read_run(core_folder(tmp_path, table=garbled), CORE_ROWS)


def test_garbled_values(tmp_path):
    text = core_text("crossings_core_values.csv")
    for garbled in (text.replace("row,where", "name,where", 1),
                    text.replace("84.09", "n/a", 1),
                    text.replace("84.09", "nan", 1),
                    text.replace("84.09,deg,schematic", "84.09,deg", 1),
                    text.replace("84.09,deg,schematic", "84.09,deg,", 1),
                    text.replace("84.09,deg", "84.09,mdeg", 1),
                    text.replace("pm_hold,", "pm_held,", 1),
                    text.replace("gain_mid,ff_hot_low,92.2755,dB,schematic\n", ""),
                    text + "gain_mid,ff_hot_low,92.2,dB,schematic\n"):
        with pytest.raises(ValueError):
            read_run(core_folder(tmp_path, values=garbled), CORE_ROWS)


def test_rows_out_of_order(tmp_path):
    with pytest.raises(ValueError):
        read_run(core_folder(tmp_path), list(reversed(CORE_ROWS)))
    with pytest.raises(ValueError):
        read_run(core_folder(tmp_path), CORE_ROWS[:-1])


def test_value_for_unmeasured_row(tmp_path):
    folder = run_folder(tmp_path, CASES / "crossings_unmeasured_table.md",
                        "row,where,value,unit,netlist\nron_flatness,ss_cold_bcs,3.2,ohm,schematic\n")
    with pytest.raises(ValueError):
        read_run(folder, [RON_ROW])


def test_vcm_record_missing_or_garbled(tmp_path):
    with pytest.raises(ValueError):
        vcm_shift_mv(tmp_path / "thd.dat", 2.97)
    path = tmp_path / "thd.dat"
    path.write_text("time v(clk)\n0 2.97\n1e-9 2.97\n")
    with pytest.raises(ValueError):
        vcm_shift_mv(path, 2.97)
    path.write_text("time v(clk) v(vcm)\n0 2.97 1.495\n1e-9 2.97 bad\n")
    with pytest.raises(ValueError):
        vcm_shift_mv(path, 2.97)
