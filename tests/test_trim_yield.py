# ============================================================================
# test_trim_yield.py   trim yield of model parts against known answers
# ============================================================================

import importlib.util
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from pirsh import model, trim_yield
from pirsh.trim import CODE_COUNT
from tests.test_model import ideal

MV = 1e-3
LSB = 0.625 * MV
BINARY = tuple(-LSB * 2 ** bit for bit in range(6))     # raising a bit lowers the offset
CASES = Path(__file__).parent / "cases"
RECORD = CASES / "trim_yield_session.txt"


def load_generator():
    spec = importlib.util.spec_from_file_location("trim_yield_session", CASES / "trim_yield_session.py")
    generator = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(generator)
    return generator


def silent():
    """Parameters whose held samples carry no noise at all."""
    p = ideal(noise_ota_v=0.0, kelvin=1e-300)
    assert trim_yield.noise_sigma(p) == 0.0
    return p


def part(offset_zero, weights=BINARY):
    return np.array([offset_zero, *weights])


# ----------------------------------------------------------------------------
# weight session records
# ----------------------------------------------------------------------------

def test_case_record_is_the_generators_output():
    assert RECORD.read_text() == load_generator().text()
    assert RECORD.stat().st_size < 8000


def test_weight_session_reads_back_its_readings():
    readings = load_generator().READINGS
    values = trim_yield.read_session(RECORD)
    expected = [readings[0]] + [r - readings[0] for r in readings[1:]]
    assert values == pytest.approx(expected, abs=1e-9)
    # the lead-in period's level is not a reading
    assert values[0] == pytest.approx(20.0 * MV, abs=1e-9)


def test_garbled_or_short_record_fails(tmp_path):
    lines = RECORD.read_text().splitlines()
    garbled = tmp_path / "garbled.dat"
    garbled.write_text("\n".join(lines[:10] + [lines[10].replace("e+00", "x+00", 1)] + lines[11:]) + "\n")
    with pytest.raises(trim_yield.StudyError, match="non-numeric"):
        trim_yield.read_session(garbled)
    # cut before the clk edge that ends the hold of code 8: four readings of seven
    short = tmp_path / "short.dat"
    short.write_text("\n".join(lines[:1 + 4 * 6]) + "\n")
    with pytest.raises(trim_yield.StudyError, match="held samples"):
        trim_yield.read_session(short)
    # a record from a deck without the lead-in vector
    unlead = tmp_path / "unlead.dat"
    unlead.write_text("\n".join(line.rsplit(None, 1)[0] for line in lines) + "\n")
    with pytest.raises(trim_yield.StudyError, match="lead"):
        trim_yield.read_session(unlead)
    with pytest.raises(trim_yield.StudyError, match="no such file"):
        trim_yield.read_session(tmp_path / "missing.dat")


def write_run(folder, offsets):
    """A run folder with one weight session record per offset at code 0."""
    generator = load_generator()
    readings = list(generator.READINGS)
    for number, offset in offsets.items():
        sample = folder / "spec" / "trim" / f"tt_sample_{number}"
        sample.mkdir(parents=True)
        generator.READINGS = [r + offset - readings[0] for r in readings]
        (sample / "session1.dat").write_text(generator.text())
    return folder


def test_samples_are_read_in_sample_order(tmp_path):
    run = write_run(tmp_path, {10: 30 * MV, 2: 10 * MV, 1: 5 * MV})
    (run / "spec" / "trim" / "tt_sample_x").mkdir()          # not a sample
    names, values = trim_yield.read_samples(run)
    assert names == ["tt_sample_1", "tt_sample_2", "tt_sample_10"]
    assert values[:, 0] == pytest.approx([5 * MV, 10 * MV, 30 * MV], abs=1e-9)
    assert values[:, 1:] == pytest.approx(np.tile(values[0, 1:], (3, 1)), abs=1e-9)


def test_missing_folder_too_few_samples_or_a_missing_session_fail(tmp_path):
    with pytest.raises(trim_yield.StudyError, match="no trim bench folder"):
        trim_yield.read_samples(tmp_path / "nothing")
    run = write_run(tmp_path / "one", {1: 5 * MV})
    with pytest.raises(trim_yield.StudyError, match="at least 2"):
        trim_yield.read_samples(run)
    run = write_run(tmp_path / "gap", {1: 5 * MV, 2: 6 * MV})
    (run / "spec" / "trim" / "tt_sample_3").mkdir()
    with pytest.raises(trim_yield.StudyError, match="tt_sample_3"):
        trim_yield.read_samples(run)


# ----------------------------------------------------------------------------
# fit and draws
# ----------------------------------------------------------------------------

def test_fit_gives_the_mean_and_sample_covariance():
    values = np.zeros((3, 7))
    values[:, 0] = [1.0, 2.0, 6.0]
    values[:, 1] = [0.0, 1.0, -1.0]
    mean, covariance = trim_yield.fit(values)
    assert mean[:2] == pytest.approx([3.0, 0.0])
    # deviations (-2, -1, 3) and (0, 1, -1), divided by n - 1 = 2
    assert covariance[0, 0] == pytest.approx(7.0)
    assert covariance[1, 1] == pytest.approx(1.0)
    assert covariance[0, 1] == pytest.approx(-2.0)
    with pytest.raises(trim_yield.StudyError):
        trim_yield.fit(values[:1])
    with pytest.raises(trim_yield.StudyError):
        trim_yield.fit(values[:, :6])


def test_draws_reproduce_the_fitted_mean_and_spread():
    mean = part(20 * MV, (-0.63 * MV, -1.26 * MV, -2.52 * MV, -5.04 * MV, -10.1 * MV, -20.2 * MV))
    sigma = np.array([3.0, 0.04, 0.08, 0.16, 0.3, 0.6, 1.2]) * MV
    correlation = np.full((7, 7), 0.5) + 0.5 * np.eye(7)
    covariance = correlation * np.outer(sigma, sigma)
    parts = trim_yield.draw_parts(mean, covariance)
    assert parts.shape == (1000, 7)
    assert np.array_equal(parts, trim_yield.draw_parts(mean, covariance))
    # four standard errors of the mean, a tenth of each weight or less
    assert np.all(np.abs(parts.mean(axis=0) - mean) < 4 * sigma / math.sqrt(1000))
    assert np.all(np.abs(parts.std(axis=0, ddof=1) / sigma - 1) < 0.1)


# ----------------------------------------------------------------------------
# trim of model parts
# ----------------------------------------------------------------------------

def test_tester_averages_64_held_samples():
    p = ideal(noise_ota_v=1 * MV, offset_zero_v=5 * MV, weights_v=BINARY)
    tester = trim_yield.ModelTester(p, np.random.default_rng(3))
    readings = np.array([tester.measure([0, 5]) for _ in range(4000)])
    assert readings.mean(axis=0) == pytest.approx([5 * MV, 5 * MV - 5 * LSB], abs=0.01 * MV)
    # sigma / 8, not sigma and not sigma / 64
    assert readings.std(axis=0) / (trim_yield.noise_sigma(p) / 8) == pytest.approx([1, 1], abs=0.05)


def test_binary_parts_in_reach_trim_to_half_an_lsb():
    offsets = np.linspace(0.2 * MV, 63 * LSB - 0.2 * MV, 96)      # no half-LSB ties
    parts = [part(offset) for offset in offsets]
    codes, trimmed, errors = trim_yield.trim_parts(silent(), parts)
    assert not errors
    best = np.clip(np.round(offsets / LSB), 0, CODE_COUNT - 1)
    assert codes == [int(code) for code in best]
    assert trimmed == pytest.approx(offsets - best * LSB, abs=1e-12)
    assert max(abs(value) for value in trimmed) <= LSB / 2

    # with the held-sample noise of ideal(), averaged over 64 samples
    p = ideal()
    reading = trim_yield.noise_sigma(p) / 8
    codes, trimmed, errors = trim_yield.trim_parts(p, parts)
    assert not errors
    assert max(abs(value) for value in trimmed) <= LSB / 2 + 6 * reading
    assert trim_yield.share_within(trimmed) == 1.0


def test_part_beyond_reach_is_a_miss_with_the_analytic_offset():
    codes, trimmed, errors = trim_yield.trim_parts(ideal(), [part(50 * MV), part(-3 * MV)])
    assert codes == [63, 0]
    assert trimmed == pytest.approx([50 * MV - 63 * LSB, -3 * MV], abs=1e-12)
    assert trim_yield.share_within(trimmed) == 0.0
    assert trim_yield.figures([part(50 * MV), part(-3 * MV)], trimmed)["misses"] == 2


def test_a_part_the_trim_cannot_serve_is_a_miss():
    parts = [part(0.1 * MV), part(0.1 * MV, (0.0,) * 6), part(-0.2 * MV)]
    codes, trimmed, errors = trim_yield.trim_parts(silent(), parts)
    assert codes[1] is None and trimmed[1] is None
    assert [index for index, _ in errors] == [1]
    assert "zero" in errors[0][1]
    figures = trim_yield.figures(parts, trimmed)
    assert figures["share"] == pytest.approx(2 / 3)
    assert (figures["misses"], figures["trim_errors"], figures["parts"]) == (1, 1, 3)
    assert figures["worst"] == pytest.approx(0.2 * MV)


def test_share_is_counted_in_either_order():
    values = [0.1 * MV, -0.59 * MV, 0.6 * MV, -0.61 * MV, 2.0 * MV, -0.3 * MV, None, 7.0 * MV]
    assert trim_yield.share_within(values) == pytest.approx(4 / 8)
    assert trim_yield.share_within(values[::-1]) == pytest.approx(4 / 8)
    assert trim_yield.share_within(sorted(v for v in values if v is not None)) == pytest.approx(4 / 7)
    assert trim_yield.share_within(values, limit=0.1 * MV) == pytest.approx(1 / 8)
    with pytest.raises(trim_yield.StudyError):
        trim_yield.share_within([])


def test_figures_of_known_offsets():
    parts = np.array([part(20 * MV), part(22 * MV), part(18 * MV)])
    offsets = [0.3 * MV, -0.1 * MV, -0.7 * MV]
    figures = trim_yield.figures(parts, offsets)
    assert figures["worst"] == pytest.approx(0.7 * MV)
    assert figures["trimmed_mean"] == pytest.approx(-0.5 * MV / 3)
    assert figures["trimmed_sigma"] == pytest.approx(np.std(offsets, ddof=1))
    # code 32 sets bit 5 alone
    assert figures["untrimmed_mean"] == pytest.approx(20 * MV - 32 * LSB)
    assert figures["untrimmed_sigma"] == pytest.approx(2 * MV)
    assert figures["misses"] == 1


# ----------------------------------------------------------------------------
# document and command line
# ----------------------------------------------------------------------------

def small_study():
    values = np.array([part(19 * MV), part(21 * MV), part(20 * MV, [w * 1.02 for w in BINARY])])
    return trim_yield.study(values, ideal(), count=50)


def test_document_names_its_source_and_figures():
    result = small_study()
    text = trim_yield.render(result, 3, ideal(), "development run, to be regenerated",
                             image="plots/trim_yield.png")
    first = text.split("\n\n")[0].replace("\n", " ")
    assert "generated by ``make yield`` from ``pirsh/trim_yield.py``" in first
    assert "development run, to be regenerated" in first
    assert "trim bench" in first and "model" in first
    flat = text.replace("\n", " ")
    assert "64 held samples" in flat
    assert f"{result['figures']['share'] * 100:.1f}" in text
    assert ".. image:: plots/trim_yield.png" in text


def test_module_imports_without_matplotlib():
    code = "import sys; sys.modules['matplotlib'] = None; import pirsh.trim_yield"
    subprocess.run([sys.executable, "-c", code], check=True, cwd=Path(__file__).parents[1])


def test_main_fails_clearly_without_samples_or_parameters(tmp_path, capsys):
    out = [str(tmp_path / "y.rst"), str(tmp_path / "y.png"), "test run"]
    with pytest.raises(SystemExit, match="no trim bench folder"):
        trim_yield.main([str(tmp_path / "nothing"), *out])
    run = write_run(tmp_path / "run", {1: 19 * MV, 2: 21 * MV})
    with pytest.raises(SystemExit, match="model_params.json.*model bench"):
        trim_yield.main([str(run), *out])
    with pytest.raises(SystemExit, match="model bench"):
        trim_yield.main([str(run), *out, "--parameters", str(tmp_path / "none.json")])
    assert not (tmp_path / "y.rst").exists()


def test_main_writes_the_document(tmp_path, monkeypatch):
    run = write_run(tmp_path / "run", {1: 19 * MV, 2: 21 * MV, 3: 20 * MV})
    folder = run / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    model.save(ideal(), folder / "model_params.json", "tt")
    plotted = []
    monkeypatch.setattr(trim_yield, "plot", lambda result, path: plotted.append(path))
    (tmp_path / "doc" / "plots").mkdir(parents=True)
    rst, png = tmp_path / "doc" / "y.rst", tmp_path / "doc" / "plots" / "y.png"
    trim_yield.main([str(run), str(rst), str(png), "test run"])
    assert plotted == [str(png)]
    text = rst.read_text()
    assert ".. image:: plots/y.png" in text
    assert "Source run: test run." in text.replace("\n", " ")
