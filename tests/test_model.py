# ============================================================================
# test_model.py   the behavioural model against answers known in closed form
# ============================================================================

import dataclasses
import json
import math

import numpy as np
import pytest

from pirsh import model
from pirsh.spectrum import fold_bin


def ideal(**changes):
    """Parameters of an ideal macro: no delay, gain of 400 dB, fast loop, no offset."""
    values = dict(
        track_level_v=(-1.0, 0.0, 1.0), track_delay_s=(0.0, 0.0, 0.0), ron_ohm=(0.0, 0.0, 0.0),
        gain_level_v=(-2.0, 0.0, 2.0), gain_db=(400.0, 400.0, 400.0),
        cs_f=4e-12, cf_f=4e-12, cp_f=1e-12, ugf_hz=1e12, pm_deg=90.0,
        slew_v_per_s=1e15, hold_s=234e-9, offset_zero_v=0.0, weights_v=(0.0,) * 6,
        noise_ota_v=100e-6, kelvin=300.0)
    values.update(changes)
    return model.Parameters(**values)


def harmonic_dbc(record, tone_bin, order):
    spectrum = np.abs(np.fft.rfft(record)) ** 2
    return 10 * np.log10(spectrum[fold_bin(order * tone_bin, len(record))] / spectrum[tone_bin])


# ----------------------------------------------------------------------------
# ideal macro
# ----------------------------------------------------------------------------

def test_infinite_gain_and_no_delay_return_the_input():
    p = ideal()
    vin = np.linspace(-1.8, 1.8, 37)
    out = model.held_sample(p, vin, slope=5e6 * np.ones_like(vin), code=0)
    assert np.max(np.abs(out - vin)) < 1e-12


def test_noise_draws_are_seeded_and_sized():
    p = ideal()
    first = model.held_sample(p, np.zeros(20000), np.zeros(20000), rng=np.random.default_rng(7))
    again = model.held_sample(p, np.zeros(20000), np.zeros(20000), rng=np.random.default_rng(7))
    assert np.array_equal(first, again)
    expected = math.hypot(p.ktc_v, p.noise_ota_v)
    assert abs(np.std(first) / expected - 1) < 0.02
    # 2 k T (Cs + Cf + Cp) / Cf^2 at 300 K with 4, 4 and 1 pF
    assert p.ktc_v == pytest.approx(math.sqrt(2 * 1.380649e-23 * 300 * 9e-12) / 4e-12)


# ----------------------------------------------------------------------------
# tracking
# ----------------------------------------------------------------------------

def test_tracking_delay_with_a_square_law_gives_the_analytic_hd3():
    # tau(x) = tau0 + d (x / 0.9)^2 on each side, so HD3 = omega d / 4
    levels = np.linspace(-0.9, 0.9, 181)
    d = 40e-12
    p = ideal(track_level_v=tuple(levels), track_delay_s=tuple(1.2e-9 + d * (levels / 0.9) ** 2),
              ron_ohm=tuple(np.zeros_like(levels)))
    record = model.tone_record(p, 64, 31)
    omega = 2 * math.pi * 31 * 2e6 / 64
    assert harmonic_dbc(record, 31, 3) == pytest.approx(20 * math.log10(omega * d / 4), abs=0.5)


def test_constant_delay_is_linear():
    p = ideal(track_delay_s=(1.2e-9,) * 3)
    record = model.tone_record(p, 64, 31)
    assert harmonic_dbc(record, 31, 3) < -200


# ----------------------------------------------------------------------------
# hold
# ----------------------------------------------------------------------------

def test_gain_with_a_cubic_term_gives_the_analytic_hd3():
    # 1 / A(u) = a0 + 3 c u^2, so e(v) = a0 v + c v^3 and HD3 = c a^2 / (4 beta)
    levels = np.linspace(-2.0, 2.0, 81)
    a0, c = 1e-4, 2e-4
    p = ideal(gain_level_v=tuple(levels), gain_db=tuple(-20 * np.log10(a0 + 3 * c * levels ** 2)))
    record = model.tone_record(p, 64, 31, amplitude=1.8)
    expected = 20 * math.log10(c * 1.8 ** 2 / (4 * p.beta))
    assert harmonic_dbc(record, 31, 3) == pytest.approx(expected, abs=0.5)


def test_finite_flat_gain_scales_the_output():
    p = ideal(gain_db=(60.0,) * 3)
    out = model.hold(p, np.array([1.0, -0.5]))
    assert out == pytest.approx(np.array([1.0, -0.5]) / (1 + 1e-3 / p.beta), rel=1e-9)


def test_output_beyond_the_gain_table_fails():
    with pytest.raises(model.ModelError, match="beyond"):
        model.input_error(ideal(), 4.5)


# ----------------------------------------------------------------------------
# settling
# ----------------------------------------------------------------------------

def test_single_pole_gives_the_analytic_settling_error():
    tau = 5e-9
    p = ideal(ugf_hz=1 / (2 * math.pi * tau), slew_v_per_s=1e12)
    step = 0.1                                  # below SR tau, so no slewing
    error = step - model.settled(p, step, window=40e-9)
    assert error == pytest.approx(step * math.exp(-8), rel=1e-9)
    # a falling step also stops short of its target, towards the reset level
    shortfall = model.settled(p, -step, window=20e-9) - (-step)
    assert shortfall == pytest.approx(step * math.exp(-4), rel=1e-9)


def test_slew_limited_step_gives_the_analytic_time():
    tau, rate, step, tolerance = 5e-9, 25e6, 1.8, 2.5e-4
    p = ideal(ugf_hz=1 / (2 * math.pi * tau), slew_v_per_s=rate)
    expected = (step - rate * tau) / rate + tau * math.log(rate * tau / (tolerance * step))
    assert model.settling_time(p, step, tolerance) == pytest.approx(expected, rel=1e-3)
    # twice the rate takes the slewing time down by about half
    faster = model.settling_time(dataclasses.replace(p, slew_v_per_s=2 * rate), step, tolerance)
    assert faster < expected - 0.4 * (step / rate)


def test_two_pole_loop_has_its_crossover_and_margin():
    p = ideal(ugf_hz=20e6, pm_deg=65.0)
    wc = 2 * math.pi * 20e6
    p2 = wc * math.tan(math.radians(65))
    k = wc * math.sqrt(1 + (wc / p2) ** 2)
    loop = k / (1j * wc) / (1 + 1j * wc / p2)
    assert abs(loop) == pytest.approx(1, rel=1e-12)
    assert 180 + math.degrees(np.angle(loop)) == pytest.approx(65, abs=1e-9)
    # overshoot of the second-order step, exp(-pi zeta / sqrt(1 - zeta^2))
    wn = math.sqrt(k * p2)
    zeta = p2 / (2 * wn)
    t = np.linspace(0, 200e-9, 200001)
    overshoot = -np.min(model.step_error(p, t))
    assert overshoot == pytest.approx(math.exp(-math.pi * zeta / math.sqrt(1 - zeta ** 2)), rel=1e-4)
    assert model.step_error(p, 0.0) == pytest.approx(1.0)


# ----------------------------------------------------------------------------
# offset
# ----------------------------------------------------------------------------

def test_trimmed_offset_adds_the_set_bits():
    weights = (0.7e-3, 1.4e-3, 2.9e-3, 5.6e-3, 11.3e-3, 22.4e-3)
    p = ideal(offset_zero_v=-20e-3, weights_v=weights)
    assert model.trimmed_offset(p, 0) == pytest.approx(-20e-3)
    assert model.trimmed_offset(p, 1) == pytest.approx(-20e-3 + 0.7e-3)
    assert model.trimmed_offset(p, 32) == pytest.approx(-20e-3 + 22.4e-3)
    assert model.trimmed_offset(p, 33) == pytest.approx(-20e-3 + 22.4e-3 + 0.7e-3)
    assert model.trimmed_offset(p, 63) == pytest.approx(-20e-3 + sum(weights))


# ----------------------------------------------------------------------------
# parameters
# ----------------------------------------------------------------------------

def test_parameters_round_trip(tmp_path):
    p = ideal(offset_zero_v=1e-3)
    model.save(p, tmp_path / "p.json", "tt")
    loaded, corner = model.load(tmp_path / "p.json")
    assert loaded == p and corner == "tt"


@pytest.mark.parametrize("garble", [
    lambda entries: entries.pop("ugf_hz"),
    lambda entries: entries["pm_deg"].update(value="sixty"),
    lambda entries: entries["pm_deg"].update(value=None),
    lambda entries: entries["slew_v_per_s"].update(unit="V/us"),
    lambda entries: entries["gain_db"].update(value=[100.0, 100.0]),
    lambda entries: entries["weights_v"].update(value=[1e-3] * 5),
    lambda entries: entries["track_delay_s"].update(value=[1e-9, float("nan"), 1e-9]),
    lambda entries: entries["track_level_v"].update(value=[0.0, -1.0, 1.0]),
    lambda entries: entries["ugf_hz"].update(value=-1.0),
])
def test_missing_or_garbled_parameter_fails(tmp_path, garble):
    model.save(ideal(), tmp_path / "p.json", "tt")
    data = json.loads((tmp_path / "p.json").read_text())
    garble(data["parameters"])
    (tmp_path / "p.json").write_text(json.dumps(data))
    with pytest.raises(model.ModelError):
        model.load(tmp_path / "p.json")


def test_missing_or_unreadable_file_fails(tmp_path):
    with pytest.raises(model.ModelError):
        model.load(tmp_path / "none.json")
    (tmp_path / "bad.json").write_text("{not json")
    with pytest.raises(model.ModelError):
        model.load(tmp_path / "bad.json")
