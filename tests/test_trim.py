# ============================================================================
# test_trim.py   production trim against fake parts
# ============================================================================

import math

import pytest

from pirsh.trim import (
    CODE_COUNT, MID_CODE, TrimError, bits_code, code_bits, confirm_codes, predicted_offsets, trim,
    weight_codes,
)

MV = 1e-3


class FakePart:
    """Tester on a part whose offset is a function of the trim code."""

    def __init__(self, offset, broken=None):
        self.offset = offset
        self.broken = broken
        self.sessions = []
        self.written = []

    def measure(self, codes):
        self.sessions.append(list(codes))
        readings = [self.offset(code) for code in codes]
        if self.broken:
            readings = self.broken(len(self.sessions), codes, readings)
        return readings

    def write_code(self, code):
        self.written.append(code)


def linear(offset_mid, step):
    return lambda code: offset_mid + step * (code - MID_CODE)


def binary(offset_zero, weights, extra=None):
    """Bit-additive part with a per-code error that the trim model cannot see."""
    extra = extra or {}

    def offset(code):
        bits = [(code >> bit) & 1 for bit in range(6)]
        return offset_zero + sum(b * w for b, w in zip(bits, weights)) + extra.get(code, 0.0)
    return offset


# ----------------------------------------------------------------------------
# code and pins
# ----------------------------------------------------------------------------

def test_code_bits_order():
    assert code_bits(32) == [1, 0, 0, 0, 0, 0]
    assert code_bits(1) == [0, 0, 0, 0, 0, 1]
    assert code_bits(37) == [1, 0, 0, 1, 0, 1]
    assert bits_code([0, 1, 1, 0, 0, 0]) == 24


def test_code_bits_round_trip():
    for code in range(CODE_COUNT):
        assert bits_code(code_bits(code)) == code


@pytest.mark.parametrize("code", [-1, 64, 1.5, "3"])
def test_code_out_of_range_raises(code):
    with pytest.raises((ValueError, TypeError)):
        code_bits(code)


@pytest.mark.parametrize("bits", [[1, 0, 0, 0, 0], [1, 0, 0, 0, 0, 0, 0], [2, 0, 0, 0, 0, 0]])
def test_bad_bits_raise(bits):
    with pytest.raises(ValueError):
        bits_code(bits)


def test_weight_codes():
    assert weight_codes() == [0, 1, 2, 4, 8, 16, 32]


# ----------------------------------------------------------------------------
# linear parts
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("offset_mid, step, code", [
    (+5.6 * MV, -0.7 * MV, 40),
    (-3.5 * MV, +0.7 * MV, 37),
    (+5.6 * MV, +0.7 * MV, 24),
    (-3.5 * MV, -0.7 * MV, 27),
])
def test_linear_part(offset_mid, step, code):
    part = FakePart(linear(offset_mid, step))
    result = trim(part)
    assert result.code == code
    assert part.written == [code]
    assert abs(result.measured) < 1e-12
    assert abs(result.predicted) < 1e-12
    assert result.weights == pytest.approx([step * (1 << bit) for bit in range(6)])
    assert part.sessions == [weight_codes(), list(result.candidates)]


# ----------------------------------------------------------------------------
# mid-scale carry
# ----------------------------------------------------------------------------

# Bit 5 is 1.5 LSB short, so code 32 falls between codes 30 and 31 and code 33
# between 31 and 32. The per-code errors are put on codes 31 and 33 only,
# because a weight code reads the same in both sessions.
SHORT_WEIGHTS = [-0.7 * MV * (1 << bit) for bit in range(5)] + [-0.7 * MV * 30.5]


def test_short_msb_predicted_order():
    # 21.84 mV at code 0 predicts +0.14 mV at 31 and -0.21 mV at 33.
    assert confirm_codes(21.84 * MV, SHORT_WEIGHTS) == [31, 33]
    assert confirm_codes(21.91 * MV, SHORT_WEIGHTS) == [33, 31]


@pytest.mark.parametrize("offset_zero, extra, code", [
    (21.84 * MV, {},               31),
    (21.84 * MV, {31: +0.1 * MV},  33),
    (21.91 * MV, {},               33),
    (21.91 * MV, {33: -0.1 * MV},  31),
], ids=["31 first, as predicted", "31 first, reversed", "33 first, as predicted",
        "33 first, reversed"])
def test_short_msb_keeps_measured_better(offset_zero, extra, code):
    part = FakePart(binary(offset_zero, SHORT_WEIGHTS, extra))
    result = trim(part)
    assert sorted(result.candidates) == [31, 33]
    assert result.code == code
    assert part.written == [code]
    assert abs(result.measured) == min(abs(reading) for reading in result.readings)


def test_measured_tie_keeps_predicted_better():
    # Binary fractions keep every sum exact, so the two readings tie exactly.
    lsb = 2.0 ** -10
    part = FakePart(binary(40 * lsb, [-lsb * (1 << bit) for bit in range(6)], {40: lsb}))
    result = trim(part)
    assert result.candidates == (40, 39)
    assert result.readings == (lsb, lsb)
    assert part.written == [40]


def test_confirm_hook_runs_second_session():
    part = FakePart(linear(5.6 * MV, -0.7 * MV))
    hooked = []

    def confirm(codes):
        hooked.append(list(codes))
        return [part.offset(code) for code in codes]

    result = trim(part, confirm=confirm)
    assert part.sessions == [weight_codes()]
    assert hooked == [list(result.candidates)]
    assert part.written == [40]


def test_prediction_covers_every_code():
    weights = [-0.7 * MV * (1 << bit) for bit in range(6)]
    offsets = predicted_offsets(28 * MV, weights)
    assert len(offsets) == CODE_COUNT
    assert offsets[40] == pytest.approx(0.0, abs=1e-12)
    assert offsets[63] == pytest.approx(28 * MV - 63 * 0.7 * MV)


# ----------------------------------------------------------------------------
# failed readings
# ----------------------------------------------------------------------------

def spoil(session, index, value):
    """Replace one reading of one session."""
    def broken(number, codes, readings):
        if number == session:
            readings[index] = value
        return readings
    return broken


def drop(session):
    """Lose the last reading of one session."""
    def broken(number, codes, readings):
        return readings[:-1] if number == session else readings
    return broken


@pytest.mark.parametrize("broken", [
    spoil(1, 3, None),
    spoil(1, 0, math.nan),
    spoil(1, 6, math.inf),
    spoil(2, 1, None),
    spoil(2, 0, math.nan),
    drop(1),
    drop(2),
    lambda number, codes, readings: None,
], ids=[
    "weight none", "weight nan", "weight inf", "confirm none", "confirm nan",
    "weight short", "confirm short", "no list",
])
def test_missing_reading_raises_without_writing(broken):
    part = FakePart(linear(5.6 * MV, -0.7 * MV), broken)
    with pytest.raises(TrimError):
        trim(part)
    assert part.written == []
    assert len(part.sessions) <= 2


def test_flat_part_raises_without_writing():
    part = FakePart(lambda code: 3.0 * MV)
    with pytest.raises(TrimError, match="zero"):
        trim(part)
    assert part.written == []


# ----------------------------------------------------------------------------
# session count
# ----------------------------------------------------------------------------

def test_two_sessions_one_write():
    part = FakePart(binary(21.84 * MV, SHORT_WEIGHTS, {31: 0.1 * MV}))
    trim(part)
    assert len(part.sessions) == 2
    assert part.sessions[0] == weight_codes()
    assert len(part.sessions[1]) == 2
    assert len(part.written) == 1
