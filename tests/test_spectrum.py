# ============================================================================
# test_spectrum.py   THD against records of known content
# ============================================================================

import numpy as np
import pytest

from pirsh.spectrum import enob, floor_dbc, fold_bin, sndr_db, thd_dbc

POINTS    = 64
TONE_BIN  = 31
AMPLITUDE = 0.8


def record(harmonics=(), phase=0.3, offset=0.6):
    """Sine at TONE_BIN plus harmonics given as (order, amplitude relative to the tone)."""
    n = np.arange(POINTS)
    x = offset + AMPLITUDE * np.sin(2 * np.pi * TONE_BIN * n / POINTS + phase)
    for order, relative in harmonics:
        angle = 2 * np.pi * order * TONE_BIN * n / POINTS + 1.1 * order
        x += relative * AMPLITUDE * np.sin(angle)
    return x


def tone_with(tone, order, level_dbc, phase=0.0):
    """Unit sine at bin tone plus one cosine harmonic."""
    n = np.arange(POINTS)
    fundamental = np.sin(2 * np.pi * tone * n / POINTS)
    harmonic = 10 ** (level_dbc / 20) * np.cos(2 * np.pi * order * tone * n / POINTS + phase)
    return fundamental + harmonic


# ----------------------------------------------------------------------------
# known answers
# ----------------------------------------------------------------------------

def test_third_harmonic():
    assert thd_dbc(record([(3, 1e-4)]), TONE_BIN) == pytest.approx(-80.0, abs=0.01)


def test_second_harmonic():
    assert thd_dbc(record([(2, 1e-3)]), TONE_BIN) == pytest.approx(-60.0, abs=0.01)


def test_two_harmonics_add_in_power():
    x = record([(2, 1e-3), (3, 10 ** (-66 / 20))])
    assert thd_dbc(x, TONE_BIN) == pytest.approx(10 * np.log10(1e-6 + 10 ** -6.6), abs=0.01)


def test_harmonics_up_to_the_limit():
    x = record([(order, 1e-4) for order in range(2, 11)])
    assert thd_dbc(x, TONE_BIN) == pytest.approx(-80 + 10 * np.log10(8), abs=0.01)
    assert thd_dbc(x, TONE_BIN, harmonics=3) == pytest.approx(-80 + 10 * np.log10(2), abs=0.01)


def test_double_amplitude_adds_6db():
    single = thd_dbc(record([(3, 3e-4)]), TONE_BIN)
    double = thd_dbc(record([(3, 6e-4)]), TONE_BIN)
    assert double - single == pytest.approx(6.02, abs=0.01)


def test_inverted_harmonic_same_thd():
    upright = thd_dbc(record([(2, 1e-3)]), TONE_BIN)
    assert thd_dbc(record([(2, -1e-3)]), TONE_BIN) == pytest.approx(upright, abs=1e-9)


def test_fundamental_phase_no_effect():
    reference = thd_dbc(record([(3, 2e-4)], phase=0.0), TONE_BIN)
    for phase in (0.7, 2.0, np.pi):
        result = thd_dbc(record([(3, 2e-4)], phase=phase), TONE_BIN)
        assert result == pytest.approx(reference, abs=1e-6)


def test_dc_offset_no_effect():
    assert thd_dbc(record([(2, 1e-3)], offset=0.0), TONE_BIN) == pytest.approx(-60.0, abs=0.01)
    assert thd_dbc(record([(2, 1e-3)], offset=0.9), TONE_BIN) == pytest.approx(-60.0, abs=0.01)


def test_pure_tone_far_below():
    assert thd_dbc(record(), TONE_BIN) < -200


# ----------------------------------------------------------------------------
# folding
# ----------------------------------------------------------------------------

def test_fold_bin():
    assert [fold_bin(order * 31, 64) for order in range(2, 10)] == [2, 29, 4, 27, 6, 25, 8, 23]
    assert fold_bin(32, 64) == 32
    assert fold_bin(33, 64) == 31


def test_shared_bin_counted_once():
    # Tone at bin 4: HD7 (28) and HD9 (36) both land on bin 28.
    assert thd_dbc(tone_with(4, 7, -60), 4) == pytest.approx(-60.0, abs=0.01)


def test_harmonic_at_nyquist():
    # Tone at bin 4: HD8 lands on bin 32, where the sampled power follows the phase.
    assert thd_dbc(tone_with(4, 8, -60, np.pi / 4), 4) == pytest.approx(-60.0, abs=0.01)
    assert thd_dbc(tone_with(4, 8, -60), 4) == pytest.approx(-60 + 10 * np.log10(2), abs=0.01)


# ----------------------------------------------------------------------------
# garbled input
# ----------------------------------------------------------------------------

def test_nan_raises():
    x = record([(3, 1e-4)])
    x[17] = np.nan
    with pytest.raises(ValueError, match="non-finite"):
        thd_dbc(x, TONE_BIN)


def test_short_record_raises():
    with pytest.raises(ValueError, match="at least 8"):
        thd_dbc(np.sin(2 * np.pi * np.arange(7) * 2 / 7), 2)
    with pytest.raises(ValueError, match="at least 8"):
        thd_dbc([], 1)


@pytest.mark.parametrize("tone", [0, 32, 33, -1, 64])
def test_tone_bin_out_of_range_raises(tone):
    with pytest.raises(ValueError, match="tone bin"):
        thd_dbc(record(), tone)


def test_harmonic_on_dc_raises():
    with pytest.raises(ValueError, match="harmonic 8 folds onto DC"):
        thd_dbc(tone_with(8, 2, -60), 8)


def test_harmonic_on_fundamental_raises():
    with pytest.raises(ValueError, match="harmonic 7 folds onto the fundamental"):
        thd_dbc(tone_with(8, 2, -60), 8, harmonics=7)


# ----------------------------------------------------------------------------
# SNDR and ENOB
# ----------------------------------------------------------------------------

def test_sndr_of_tone_and_white_noise():
    # A sine of peak 1 over noise of rms 1e-3 has SNDR 10 log10(0.5 / 1e-6) = 56.99 dB
    n = np.arange(4096)
    rng = np.random.default_rng(3)
    record = np.sin(2 * np.pi * 1983 * n / 4096 + 0.2) + rng.normal(0, 1e-3, 4096)
    assert sndr_db(record, 1983) == pytest.approx(56.99, abs=0.2)
    # half the noise gives 6 dB more, not 3 or 12
    record = np.sin(2 * np.pi * 1983 * n / 4096 + 0.2) + rng.normal(0, 0.5e-3, 4096)
    assert sndr_db(record, 1983) == pytest.approx(63.01, abs=0.2)


def test_sndr_counts_harmonics_and_enob_of_a_12_bit_quantiser():
    n = np.arange(4096)
    tone = np.sin(2 * np.pi * 1983 * n / 4096)
    record = tone + 1e-3 * np.sin(3 * 2 * np.pi * 1983 * n / 4096)
    assert sndr_db(record, 1983) == pytest.approx(60.0, abs=0.01)
    quantised = np.round(tone * 2047.5 - 0.5) + 0.5
    assert enob(sndr_db(quantised, 1983)) == pytest.approx(12.0, abs=0.05)


def test_sndr_garbled_record_raises():
    with pytest.raises(ValueError):
        sndr_db([0.0, 1.0, float("nan")] * 4, 1)
    with pytest.raises(ValueError):
        sndr_db(np.zeros(64), 40)


# ----------------------------------------------------------------------------
# numerical floor
# ----------------------------------------------------------------------------

def spur(x, bin_index, level_dbc, phase=0.4):
    """x plus a sine at bin_index, level_dbc below the AMPLITUDE tone."""
    n = np.arange(POINTS)
    return x + 10 ** (level_dbc / 20) * AMPLITUDE * np.sin(2 * np.pi * bin_index * n / POINTS + phase)


def test_floor_reads_a_spur_between_the_harmonics():
    x = spur(record(), 13, -100.0)
    assert floor_dbc(x, TONE_BIN) == pytest.approx(-100.0, abs=0.01)


def test_floor_ignores_the_harmonics_and_dc():
    # HD3 folds to bin 29 and HD2 to bin 2; both are far above the spur
    x = spur(record([(2, 1e-3), (3, 1e-3)], offset=1.5), 13, -110.0)
    assert floor_dbc(x, TONE_BIN) == pytest.approx(-110.0, abs=0.01)
    assert thd_dbc(x, TONE_BIN) == pytest.approx(-57.0, abs=0.05)


def test_floor_takes_the_larger_of_two_spurs_in_either_order():
    first = spur(spur(record(), 13, -104.0), 17, -98.0)
    second = spur(spur(record(), 13, -98.0), 17, -104.0)
    assert floor_dbc(first, TONE_BIN) == pytest.approx(-98.0, abs=0.01)
    assert floor_dbc(second, TONE_BIN) == pytest.approx(-98.0, abs=0.01)


def test_floor_of_a_garbled_record_fails():
    x = record()
    x[5] = np.nan
    with pytest.raises(ValueError):
        floor_dbc(x, TONE_BIN)
    with pytest.raises(ValueError):
        floor_dbc(np.zeros(POINTS), TONE_BIN)
