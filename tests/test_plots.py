# ============================================================================
# test_plots.py   readers of the datasheet plots
# ============================================================================

import json
import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from pirsh import plots, spectra
from pirsh.plots import PlotError

CASES = Path("tests/cases")


# ----------------------------------------------------------------------------
# Run folders made of the cases
# ----------------------------------------------------------------------------

def place(run, bench, corner, files):
    folder = run / "spec" / bench / corner
    folder.mkdir(parents=True, exist_ok=True)
    for name, source in files.items():
        shutil.copy(CASES / source, folder / name)
    return folder


def model_corner(run, corner):
    folder = place(run, "model", corner, {})
    data = json.loads((CASES / "plots_model_params.json").read_text())
    data["corner"] = corner
    (folder / "model_params.json").write_text(json.dumps(data))
    return folder


def replace(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


# ----------------------------------------------------------------------------
# Spectrum
# ----------------------------------------------------------------------------

def test_spectrum_puts_the_full_scale_tone_at_0_dbfs(tmp_path):
    model_corner(tmp_path, "tt")
    spectrum = plots.read_spectrum(tmp_path)
    tone = spectra.TONE_BIN - 1
    assert spectrum.frequency[tone] == pytest.approx(spectra.TONE_BIN * 2e6 / spectra.POINTS)
    assert spectrum.level_dbfs[tone] == pytest.approx(0.0, abs=0.01)
    assert len(spectrum.frequency) == spectra.POINTS // 2 - 1
    # only noise elsewhere, 100 uV OTA and kT/C of 9 pF over 4 pF against 1.8 V
    assert np.max(np.delete(spectrum.level_dbfs, tone)) < -90
    assert spectrum.figures["enob"] == pytest.approx((spectrum.figures["sndr_db"] - 1.76) / 6.02)


def test_spectrum_needs_parameters_of_its_own_corner(tmp_path):
    with pytest.raises(PlotError, match="no run of the model bench at tt"):
        plots.read_spectrum(tmp_path)
    folder = model_corner(tmp_path, "ss_hot")
    folder.rename(folder.parent / "tt")
    with pytest.raises(PlotError, match="corner 'ss_hot', not tt"):
        plots.read_spectrum(tmp_path)


def test_garbled_parameters_raise(tmp_path):
    folder = model_corner(tmp_path, "tt")
    replace(folder / "model_params.json", '"unit": "F"', '"unit": "pF"')
    with pytest.raises(PlotError, match="cs_f is in 'pF'"):
        plots.read_spectrum(tmp_path)


# ----------------------------------------------------------------------------
# THD
# ----------------------------------------------------------------------------

def thd_run(run):
    for number, corner in enumerate(plots.CORNERS):
        (place(run, "thd", corner, {}) / "post.log").write_text(
            f"thd_dbc = {-90 - number:.2f}\npeak_v = 1.7986\ncm_error_mv = 1.968\n")
        (model_corner(run, corner) / "command.log").write_text(
            f"model of corner {corner}, fitted to the block runs of this corner\n"
            f"thd_dbc = {-80 - number:.2f}\nsettle_ns = 76.57\n")


def test_thd_of_each_corner_reads_back(tmp_path):
    thd_run(tmp_path)
    thd = plots.read_thd(tmp_path)
    assert list(thd) == plots.CORNERS
    assert thd["tt"] == (-90.0, -80.0)
    assert thd["ff_cold"] == (-93.0, -83.0)


def test_thd_of_a_missing_model_corner_raises(tmp_path):
    thd_run(tmp_path)
    shutil.rmtree(tmp_path / "spec" / "model" / "ss_cold")
    with pytest.raises(PlotError, match="model bench at ss_cold"):
        plots.read_thd(tmp_path)


@pytest.mark.parametrize("log, message", [
    ("thd_dbc = -9o.1\n", "has no number"),
    ("thd_dbc = -90\nthd_dbc = -91\n", "printed twice"),
    ("thd_dbc =\n", "no figure thd_dbc"),
])
def test_garbled_thd_raises(tmp_path, log, message):
    thd_run(tmp_path)
    (tmp_path / "spec" / "thd" / "ss_hot" / "post.log").write_text(log)
    with pytest.raises(PlotError, match=message):
        plots.read_thd(tmp_path)


# ----------------------------------------------------------------------------
# Settling
# ----------------------------------------------------------------------------

def settle_run(run, record="plots_settle.dat"):
    return place(run, "settle", "ss_hot", {"settle.dat": record, "run.sp": "plots_run.sp"})


@pytest.mark.parametrize("record, held", [("plots_settle.dat", 1.8), ("plots_settle_late.dat", -1.8)])
def test_settling_picks_the_hold_that_settles_last(tmp_path, record, held):
    # One hold overshoots by 1 % and comes back linearly in 40 ns, the other
    # ramps straight there in 50 ns, so the worst settles at
    # 40 ns + 40 ns (1 - 0.025 % of 1.8 V / 36 mV) = 79.5 ns from phi2.
    settle_run(tmp_path, record)
    hold = plots.read_settling(tmp_path)
    assert hold.settle == pytest.approx(79.5e-9, abs=1e-13)
    assert hold.held == pytest.approx(held)
    assert hold.step == pytest.approx(1.8)
    assert hold.time[0] == 0
    assert hold.time[-1] == pytest.approx(240e-9)
    assert hold.error[-1] == 0


def test_settling_of_a_missing_corner_raises(tmp_path):
    place(tmp_path, "settle", "tt", {"settle.dat": "plots_settle.dat", "run.sp": "plots_run.sp"})
    with pytest.raises(PlotError, match="settle bench at ss_hot"):
        plots.read_settling(tmp_path)


def test_garbled_settle_record_raises(tmp_path):
    folder = settle_run(tmp_path)
    replace(folder / "settle.dat", "1.650000000e+00", "1.65000O000e+00")
    with pytest.raises(PlotError, match="non-numeric"):
        plots.read_settling(tmp_path)


def test_settling_needs_one_supply(tmp_path):
    folder = settle_run(tmp_path)
    (folder / "run.sp").write_text(".param vdd=3.3\n.param vdd=2.97\n")
    with pytest.raises(PlotError, match="one supply"):
        plots.read_settling(tmp_path)
    (folder / "run.sp").unlink()
    with pytest.raises(PlotError, match="run.sp: no such file"):
        plots.read_settling(tmp_path)


# ----------------------------------------------------------------------------
# Loop gain
# ----------------------------------------------------------------------------

def stb_run(run):
    for corner in plots.CORNERS:
        place(run, "stb", corner, {"stb.dat": "plots_stb.dat"})


def test_loop_gain_margin_of_two_poles(tmp_path):
    # T = 1e4 / ((1 + jf / 1 kHz)(1 + jf / 20 MHz)) crosses unity at 9.10 MHz
    # with 65.54 deg, read here from five points a decade.
    stb_run(tmp_path)
    loops = plots.read_loop_gain(tmp_path)
    assert list(loops) == plots.CORNERS
    loop = loops["ss_cold"]
    assert loop.phase_margin_deg == pytest.approx(65.54, abs=0.3)
    assert loop.crossover_hz == pytest.approx(9.10e6, rel=0.01)
    assert 20 * math.log10(abs(loop.gain[0])) == pytest.approx(80.0, abs=1e-4)
    assert loop.frequency[0] == 1 and loop.frequency[-1] == pytest.approx(1e9)


def test_loop_gain_of_a_missing_corner_raises(tmp_path):
    stb_run(tmp_path)
    (tmp_path / "spec" / "stb" / "ff_cold" / "stb.dat").unlink()
    with pytest.raises(PlotError, match="ff_cold/stb.dat: no such file"):
        plots.read_loop_gain(tmp_path)


def test_garbled_loop_gain_raises(tmp_path):
    stb_run(tmp_path)
    path = tmp_path / "spec" / "stb" / "tt" / "stb.dat"
    text = path.read_text()
    lines = text.splitlines()
    lines[5] = lines[5].rsplit(" ", 1)[0]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(PlotError, match="data row 5 has 6 columns"):
        plots.read_loop_gain(tmp_path)
    path.write_text(text.replace("dm_io_im", "dm_iq_im"))
    with pytest.raises(PlotError, match="dm_io_im"):
        plots.read_loop_gain(tmp_path)


# ----------------------------------------------------------------------------
# Noise density
# ----------------------------------------------------------------------------

def noise_run(run):
    return place(run, "noise", "tt_temp_85", {"noise_density.raw": "plots_noise_density.raw",
                                              "cells.spice": "plots_noise_cells.spice"})


def test_noise_density_by_group(tmp_path):
    noise_run(tmp_path)
    noise = plots.read_noise_density(tmp_path)
    assert list(noise.frequency) == [1e3, 1e6, 1e9]
    groups = noise.groups
    # both flicker sources of x0 count, 3 and 0 nV, beside its 4 nV of idid
    assert groups["input_pair"] == pytest.approx([5e-9, math.hypot(0.3e-9, 4e-9), 1e-9])
    assert groups["folding_sinks"] == pytest.approx([2e-9, 2e-9, 0.5e-9])
    assert groups["sampler"] == pytest.approx([1e-9, 1e-9, 0.2e-9])
    assert groups["other"] == pytest.approx([2e-9, 1e-9, 1e-9])
    assert groups["tail"] == pytest.approx([0, 0, 0])
    assert noise.total == pytest.approx(np.sqrt(sum(density ** 2 for density in groups.values())))
    assert noise.total[0] == pytest.approx(math.sqrt(34) * 1e-9)


def test_noise_density_of_a_missing_corner_raises(tmp_path):
    with pytest.raises(PlotError, match="noise bench at tt_temp_85"):
        plots.read_noise_density(tmp_path)
    folder = noise_run(tmp_path)
    (folder / "noise_density.raw").unlink()
    with pytest.raises(PlotError, match="noise_density.raw: no such file"):
        plots.read_noise_density(tmp_path)


@pytest.mark.parametrize("old, new, message", [
    ("\t2.000000e-09\n", "\t2.0000x0e-09\n", "has no number"),
    ("\t2.000000e-09\n", "\t2.0e-09 1.0e-09\n", "is not one value"),
    (" 1\t1.000000e+06", " 2\t1.000000e+06", "does not start point 1"),
    ("\t5.000000e-09\n", "\t5.000000e-09\n\t1.0e-09\n", "value lines, 42 expected"),
    ("No. Points: 3", "No. Points: three", "no variable or point count"),
    ("Flags: real", "Flags: complex", "a real plot is expected"),
    ("\t6\tonoise_n", "\t7\tonoise_n", "is not variable 6"),
    ("\t13\tonoise_spectrum", "\t13\tonoise_total", "0 onoise_spectrum vectors"),
])
def test_garbled_noise_density_raises(tmp_path, old, new, message):
    folder = noise_run(tmp_path)
    replace(folder / "noise_density.raw", old, new)
    with pytest.raises(PlotError, match=message):
        plots.read_noise_density(tmp_path)


def test_noise_sources_must_sum_to_the_spectrum(tmp_path):
    folder = noise_run(tmp_path)
    replace(folder / "noise_density.raw", "\t4.000000e-09\n", "\t4.500000e-09\n")
    with pytest.raises(PlotError, match="sources sum to"):
        plots.read_noise_density(tmp_path)


# ----------------------------------------------------------------------------
# Offset against trim code
# ----------------------------------------------------------------------------

def offset_run(run):
    for corner in plots.CORNERS:
        model_corner(run, corner)
        place(run, "trimrange", corner, {"trimrange.dat": "plots_trimrange.dat", "run.sp": "plots_run.sp"})


def test_offsets_of_model_and_transistors(tmp_path):
    offset_run(tmp_path)
    offsets = plots.read_offsets(tmp_path)
    assert list(offsets) == plots.CORNERS
    found = offsets["ss_hot"]
    # 19.7 mV at code 0 and -0.625 mV a code
    assert found.modelled == pytest.approx(19.7e-3 - 0.625e-3 * np.arange(64))
    assert found.measured == pytest.approx({32: -0.3e-3, 63: -19.7e-3, 0: 19.6e-3})


def test_offsets_of_a_missing_corner_raise(tmp_path):
    offset_run(tmp_path)
    shutil.rmtree(tmp_path / "spec" / "trimrange" / "ff_cold")
    with pytest.raises(PlotError, match="trimrange bench at ff_cold"):
        plots.read_offsets(tmp_path)
    offset_run(tmp_path)
    (tmp_path / "spec" / "model" / "tt" / "model_params.json").unlink()
    with pytest.raises(PlotError, match="tt/model_params.json: no such file"):
        plots.read_offsets(tmp_path)


def test_short_or_garbled_trim_record_raises(tmp_path):
    offset_run(tmp_path)
    path = tmp_path / "spec" / "trimrange" / "tt" / "trimrange.dat"
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-8]) + "\n")
    with pytest.raises(PlotError, match=r"only \d held samples"):
        plots.read_offsets(tmp_path)
    path.write_text("\n".join(lines[:3] + [lines[3].replace("e-07", "e-0T")] + lines[4:]) + "\n")
    with pytest.raises(PlotError, match="non-numeric"):
        plots.read_offsets(tmp_path)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def test_readers_load_without_matplotlib():
    code = "import sys, pirsh.plots; sys.exit('matplotlib' in sys.modules)"
    assert subprocess.run([sys.executable, "-c", code]).returncode == 0


def test_plots_not_made_fail_and_leave_no_old_file(tmp_path, capsys):
    (tmp_path / "run" / "spec").mkdir(parents=True)
    output = tmp_path / "plots"
    output.mkdir()
    (output / "loop_gain.png").write_bytes(b"an older plot")
    with pytest.raises(SystemExit, match="6 of 6 plots not made"):
        plots.main([str(tmp_path / "run"), str(output)])
    assert not (output / "loop_gain.png").exists()
    assert "loop_gain.png not made" in capsys.readouterr().err


def test_run_folder_without_spec_fails(tmp_path):
    with pytest.raises(SystemExit, match="no signoff run"):
        plots.main([str(tmp_path), str(tmp_path / "plots")])
