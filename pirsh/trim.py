# ============================================================================
# trim.py   production offset trim of the 6-bit current DAC
# ============================================================================

import math
import operator
from dataclasses import dataclass
from typing import Callable, Protocol, Sequence

import numpy as np

TRIM_BITS  = 6
CODE_COUNT = 1 << TRIM_BITS
MID_CODE   = 32

# codes of the trim-range bench in order, each held for two periods and
# read at the second
REACH_CODES = (32, 63, 0)
REACH_HOLDS = 2


class TrimError(Exception):
    """The trim could not choose a code, and none was written."""


class Tester(Protocol):
    def measure(self, codes: Sequence[int]) -> list[float | None]:
        """Run one session, applying codes in order, and return the offset (V) at each."""

    def write_code(self, code: int) -> None:
        """Write the chosen code to the trim pins."""


Session = Callable[[list[int]], list[float | None]]


@dataclass(frozen=True)
class TrimResult:
    """Outcome of one trim, offsets in volts."""

    code:        int
    measured:    float
    predicted:   float
    offset_zero: float
    weights:     tuple[float, ...]    # bit 0 first
    candidates:  tuple[int, int]
    readings:    tuple[float, float]


# ----------------------------------------------------------------------------
# codes
# ----------------------------------------------------------------------------

def code_bits(code):
    """Pin levels [trim5, ..., trim0] of a trim code."""
    code = operator.index(code)
    if not 0 <= code < CODE_COUNT:
        raise ValueError(f"trim code {code} outside 0..{CODE_COUNT - 1}")
    return [(code >> bit) & 1 for bit in reversed(range(TRIM_BITS))]


def bits_code(bits):
    """Trim code of pin levels [trim5, ..., trim0]."""
    bits = [operator.index(bit) for bit in bits]
    if len(bits) != TRIM_BITS or any(bit not in (0, 1) for bit in bits):
        raise ValueError(f"expected {TRIM_BITS} bits of 0 or 1, got {bits}")
    return sum(bit << position for position, bit in enumerate(reversed(bits)))


def weight_codes():
    """Codes of the weight session: all bits off, then each bit alone."""
    return [0] + [1 << bit for bit in range(TRIM_BITS)]


def predicted_offsets(offset_zero, weights):
    """Offset of every code from the bit-additive model."""
    codes = np.arange(CODE_COUNT)
    set_bits = (codes[:, None] >> np.arange(TRIM_BITS)) & 1
    return offset_zero + set_bits @ np.asarray(weights, dtype=float)


def confirm_codes(offset_zero, weights):
    """Codes of the confirm session: the two smallest predicted |offset|, best first."""
    order = np.argsort(np.abs(predicted_offsets(offset_zero, weights)), kind="stable")
    return [int(code) for code in order[:2]]


# ----------------------------------------------------------------------------
# procedure
# ----------------------------------------------------------------------------

def _checked(readings, codes, session):
    try:
        readings = list(readings)
    except TypeError:
        raise TrimError(f"{session} session returned no list of readings") from None
    if len(readings) != len(codes):
        raise TrimError(f"{session} session returned {len(readings)} readings "
                        f"for {len(codes)} codes")
    values = []
    for code, reading in zip(codes, readings):
        try:
            value = float(reading)
        except (TypeError, ValueError):
            value = math.nan
        if not math.isfinite(value):
            raise TrimError(f"{session} session has no valid reading at code {code}: {reading!r}")
        values.append(value)
    return values


def trim(tester: Tester, confirm: Session | None = None) -> TrimResult:
    """Choose the trim code of one part and write it.

    The weight session reads code 0 and each bit alone, which gives the
    bit-additive model. The confirm session reads the two best predicted codes,
    and the one with the smaller measured |offset| is written (on a tie, the
    predicted-better one). confirm replaces tester.measure for that session.
    """
    confirm = confirm or tester.measure

    # weight session
    codes = weight_codes()
    readings = _checked(tester.measure(codes), codes, "weight")
    offset_zero = readings[0]
    weights = tuple(reading - offset_zero for reading in readings[1:])
    if not any(weights):
        raise TrimError("all trim bit weights are zero")

    # confirm session
    candidates = confirm_codes(offset_zero, weights)
    measured = _checked(confirm(candidates), candidates, "confirm")
    pick = 1 if abs(measured[1]) < abs(measured[0]) else 0

    code = candidates[pick]
    tester.write_code(code)
    return TrimResult(
        code=code,
        measured=measured[pick],
        predicted=float(predicted_offsets(offset_zero, weights)[code]),
        offset_zero=offset_zero,
        weights=weights,
        candidates=tuple(candidates),
        readings=tuple(measured),
    )
