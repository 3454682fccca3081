# ============================================================================
# spectrum.py   coherent THD of a sampled record
# ============================================================================

import operator

import numpy as np


def fold_bin(bin_index, points):
    """Bin of the first Nyquist zone that bin_index aliases to in an N-point record."""
    folded = bin_index % points
    return points - folded if folded > points // 2 else folded


def checked(samples, tone_bin):
    """A record as a float array and its tone bin, or ValueError."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or len(samples) < 8:
        raise ValueError(f"record must be 1-D with at least 8 points, got shape {samples.shape}")
    if not np.all(np.isfinite(samples)):
        raise ValueError("record contains a non-finite value")
    points = len(samples)
    tone_bin = operator.index(tone_bin)
    if not 1 <= tone_bin < points / 2:
        raise ValueError(f"tone bin {tone_bin} outside 1..{(points - 1) // 2} for {points} points")
    return samples, tone_bin


def thd_dbc(samples, tone_bin, harmonics=9):
    """THD in dBc of a coherently sampled record, with no window.

    Harmonics 2 to harmonics are folded into the first Nyquist zone and their
    powers summed. Where two harmonics fold onto the same bin, that bin is
    counted once, because its power cannot be split between them. A harmonic
    on bin N/2 is counted at its sampled power, which depends on its phase.
    A harmonic that folds onto DC or onto the fundamental raises ValueError.
    """
    samples, tone_bin = checked(samples, tone_bin)
    bins = harmonic_bins(len(samples), tone_bin, harmonics)
    power = one_sided_power(samples)
    p_harmonics = sum(power[b] for b in bins)
    p_fundamental = power[tone_bin]
    if p_fundamental == 0:
        raise ValueError(f"no power at the tone bin {tone_bin}")
    if p_harmonics == 0:
        return float("-inf")
    return float(10 * np.log10(p_harmonics / p_fundamental))


def harmonic_bins(points, tone_bin, harmonics):
    """Bins of harmonics 2 to harmonics, folded into the first Nyquist zone."""
    if operator.index(harmonics) < 2:
        raise ValueError(f"harmonics must be at least 2, got {harmonics}")
    folded = {order: fold_bin(order * tone_bin, points) for order in range(2, harmonics + 1)}
    for order, bin_index in folded.items():
        if bin_index == 0:
            raise ValueError(f"harmonic {order} folds onto DC")
    for order, bin_index in folded.items():
        if bin_index == tone_bin:
            raise ValueError(f"harmonic {order} folds onto the fundamental (bin {tone_bin})")
    return set(folded.values())


def one_sided_power(samples):
    """Power of bins 0 to N/2 of a record less its mean."""
    points = len(samples)
    power = np.abs(np.fft.rfft(samples - samples.mean())) ** 2
    power[1:(points + 1) // 2] *= 2
    return power


def floor_dbc(samples, tone_bin, harmonics=9):
    """Numerical floor of a THD record in dBc: its largest bin that holds
    neither DC, the tone nor one of the harmonics that thd_dbc counts.

    A THD close to this floor is set by the simulator's error, not by the
    circuit.
    """
    samples, tone_bin = checked(samples, tone_bin)
    power = one_sided_power(samples)
    if power[tone_bin] == 0:
        raise ValueError(f"no power at the tone bin {tone_bin}")
    taken = harmonic_bins(len(samples), tone_bin, harmonics) | {0, tone_bin}
    rest = [power[b] for b in range(len(power)) if b not in taken]
    if not rest:
        raise ValueError("every bin holds the tone or a harmonic")
    largest = max(rest)
    if largest == 0:
        return float("-inf")
    return float(10 * np.log10(largest / power[tone_bin]))


def sndr_db(samples, tone_bin):
    """SNDR in dB of a coherently sampled record, with no window.

    The power of every bin from 1 to N/2 other than the tone, harmonics and
    noise alike, against the tone's power. DC is left out.
    """
    samples, tone_bin = checked(samples, tone_bin)
    power = one_sided_power(samples)
    rest = power[1:].sum() - power[tone_bin]
    if power[tone_bin] == 0:
        raise ValueError(f"no power at the tone bin {tone_bin}")
    if rest == 0:
        return float("inf")
    return float(10 * np.log10(power[tone_bin] / rest))


def enob(sndr):
    """Effective number of bits of an SNDR in dB."""
    return (sndr - 1.76) / 6.02
