# ============================================================================
# test_loopgain.py   double-injection loop gain and phase margin
# ============================================================================

import numpy as np
import pytest

from pirsh.loopgain import loop_gain, margin


def two_pole(frequency, dc_gain, pole1, pole2):
    s = 1j * frequency
    return dc_gain / ((1 + s / pole1) * (1 + s / pole2))


def injections(gain, impedance_ratio):
    """Voltage and current run results for a loop gain T and a ratio Zo/Zl."""
    t_voltage = gain * (1 + impedance_ratio) + impedance_ratio
    t_current = gain * (1 + 1 / impedance_ratio) + 1 / impedance_ratio
    v_load = np.full_like(gain, 0.3 + 0.1j)
    v_driver = -t_voltage * v_load
    i_driver = t_current / (1 + t_current)
    return v_driver, v_load, i_driver


FREQUENCY = np.logspace(0, 9, 901)


@pytest.mark.parametrize("ratio", [10.0, 0.1, 2 - 3j])
def test_recovers_gain_for_any_impedance_ratio(ratio):
    gain = two_pole(FREQUENCY, 1e5, 100, 30e6)
    recovered = loop_gain(*injections(gain, ratio))
    assert np.allclose(recovered, gain, rtol=1e-9)


def test_known_margin():
    # unity crossing and phase of a two-pole loop, solved directly
    dc_gain, pole1, pole2 = 1e5, 100, 20e6
    gain = two_pole(FREQUENCY, dc_gain, pole1, pole2)
    result = margin(FREQUENCY, loop_gain(*injections(gain, 5.0)))
    fine = np.logspace(6, 9, 300001)
    crossing = fine[np.argmin(np.abs(np.abs(two_pole(fine, dc_gain, pole1, pole2)) - 1))]
    expected = 180 - np.degrees(np.arctan(crossing / pole1) + np.arctan(crossing / pole2))
    assert result.crossover_hz == pytest.approx(crossing, rel=5e-3)
    assert result.phase_margin_deg == pytest.approx(expected, abs=0.3)
    assert abs(result.low_phase_deg) < 1


def test_second_pole_halved_loses_margin():
    base = margin(FREQUENCY, two_pole(FREQUENCY, 1e5, 100, 20e6))
    worse = margin(FREQUENCY, two_pole(FREQUENCY, 1e5, 100, 10e6))
    assert worse.phase_margin_deg < base.phase_margin_deg - 10


def test_positive_feedback_shows_in_low_phase():
    gain = -two_pole(FREQUENCY, 1e5, 100, 20e6)
    result = margin(FREQUENCY, gain)
    assert abs(abs(result.low_phase_deg) - 180) < 1


def test_garbled_inputs_fail():
    gain = two_pole(FREQUENCY, 1e5, 100, 20e6)
    with pytest.raises(ValueError):
        margin(FREQUENCY[:-1], gain)
    with pytest.raises(ValueError):
        margin(FREQUENCY[::-1], gain)
    with pytest.raises(ValueError):
        margin(FREQUENCY, np.where(FREQUENCY > 1e6, np.nan, gain))
    with pytest.raises(ValueError):
        margin(FREQUENCY, two_pole(FREQUENCY, 0.5, 100, 20e6))
    with pytest.raises(ValueError):
        margin(FREQUENCY[:200], gain[:200])
    with pytest.raises(ValueError):
        loop_gain(np.ones(3), np.zeros(3), np.zeros(3))
