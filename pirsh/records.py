# ============================================================================
# records.py   held samples and figures from transient records
# ============================================================================

import numpy as np

from pirsh.waveform import crossings, read_wrdata, sample_at


def held_samples(t, clock, signal, threshold):
    """Edges where the clock rises through threshold, and the signal there.

    The hold phase ends at the rising clk edge, so this reads each held
    sample at the instant the SAR takes it.
    """
    edges = crossings(t, clock, threshold, "rise")
    edges = edges[edges > t[0]]
    if len(edges) == 0:
        raise ValueError("no rising clock edge in the record")
    return edges, sample_at(t, signal, edges)


RECORD_VECTORS = ("v(clk)", "v(outp)", "v(outn)", "v(vcm)")


def held_record(path, vdd):
    """Held differential and CM samples of a macro record written by wrdata.

    The record holds at least RECORD_VECTORS. Returns all its vectors,
    the rising clk edges, the held differential output and the held output
    CM error against vcm, each read at those edges.
    """
    data = read_wrdata(path)
    missing = [name for name in RECORD_VECTORS if name not in data]
    if missing:
        raise ValueError(f"{path}: vectors {missing} missing from the record")
    t, clock = data["time"], data["v(clk)"]
    output = data["v(outp)"] - data["v(outn)"]
    common = (data["v(outp)"] + data["v(outn)"]) / 2 - data["v(vcm)"]
    edges, held = held_samples(t, clock, output, vdd / 2)
    return data, edges, held, sample_at(t, common, edges)


def worst_error(measured, expected):
    """Largest magnitude of measured minus expected, element by element."""
    measured = np.asarray(measured, dtype=float)
    expected = np.asarray(expected, dtype=float)
    if measured.shape != expected.shape or measured.size == 0:
        raise ValueError(f"cannot compare {measured.shape} values with {expected.shape}")
    if not (np.all(np.isfinite(measured)) and np.all(np.isfinite(expected))):
        raise ValueError("a value is not finite")
    return float(np.max(np.abs(measured - expected)))


def ready_time(times, errors, band, start):
    """Time from start until every later error stays within +-band.

    The answer is the time of the first sample of the final run of samples
    inside the band. A record whose last sample is outside, or that has no
    sample after start, is not ready and raises.
    """
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if times.shape != errors.shape or times.ndim != 1:
        raise ValueError("times and errors must be 1-D of equal length")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(errors))):
        raise ValueError("a time or error is not finite")
    after = times >= start
    times, errors = times[after], errors[after]
    if len(times) == 0:
        raise ValueError("no sample after the start time")
    outside = np.nonzero(np.abs(errors) > band)[0]
    if len(outside) == 0:
        return float(times[0] - start)
    if outside[-1] == len(times) - 1:
        raise ValueError(f"last sample is still outside +-{band:g} ({errors[-1]:g})")
    return float(times[outside[-1] + 1] - start)
