# ============================================================================
# test_spectra.py   4096-point model spectra
# ============================================================================

import math

import pytest

from pirsh import model, spectra
from tests.test_model import ideal


def test_ideal_macro_spectrum_is_set_by_its_noise():
    p = ideal(noise_ota_v=100e-6)
    values = spectra.figures(spectra.record(p))
    noise = math.hypot(p.noise_ota_v, p.ktc_v)
    assert values["sndr_db"] == pytest.approx(10 * math.log10(1.8 ** 2 / 2 / noise ** 2), abs=0.3)
    assert values["enob"] == pytest.approx((values["sndr_db"] - 1.76) / 6.02)
    # four times the noise power is 6 dB, not 3 or 12
    louder = spectra.figures(spectra.record(ideal(noise_ota_v=2 * noise, kelvin=1e-9)))
    assert values["sndr_db"] - louder["sndr_db"] == pytest.approx(6.02, abs=0.3)


def test_seed_fixes_the_record():
    p = ideal()
    assert (spectra.record(p) == spectra.record(p)).all()
    assert not (spectra.record(p, seed=2) == spectra.record(p)).all()


def test_missing_corner_fails(tmp_path):
    for corner in spectra.CORNERS[:-1]:
        folder = tmp_path / "spec" / "model" / corner
        folder.mkdir(parents=True)
        model.save(ideal(), folder / "model_params.json", corner)
    with pytest.raises(model.ModelError, match=spectra.CORNERS[-1]):
        spectra.corner_parameters(tmp_path)
