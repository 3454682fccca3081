# ============================================================================
# settling.py   settling time of a step to a fractional band
# ============================================================================

import numpy as np

from pirsh.waveform import as_trace


def settling_time(t, v, t_start, t_end, fraction=2.5e-4):
    """Time from t_start after which v stays within the band around v(t_end).

    The band is fraction * |v(t_end) - v(t_start)|, both values interpolated.
    The result is the last time v comes back into the band, interpolated
    linearly, or 0 if v never leaves the band in [t_start, t_end].
    """
    t, v = as_trace(t, v)
    if not (np.isfinite(t_start) and np.isfinite(t_end)):
        raise ValueError("window limits must be finite")
    if t_end <= t_start:
        raise ValueError(f"window end {t_end:g} s is not after its start {t_start:g} s")
    if t_start < t[0] or t_end > t[-1]:
        raise ValueError(f"record [{t[0]:g}, {t[-1]:g}] s does not cover "
                         f"window [{t_start:g}, {t_end:g}] s")
    if not (np.isfinite(fraction) and fraction > 0):
        raise ValueError(f"band fraction must be positive, got {fraction}")

    # window and band
    inside = (t > t_start) & (t < t_end)
    times = np.concatenate(([t_start], t[inside], [t_end]))
    values = np.interp(times, t, v)
    v_final = values[-1]
    step = abs(v_final - values[0])
    if step == 0:
        raise ValueError(f"no step between {t_start:g} s and {t_end:g} s")
    band = fraction * step

    # last return into the band
    error = values - v_final
    outside = np.nonzero(np.abs(error) > band)[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    edge = np.copysign(band, error[last])
    share = (error[last] - edge) / (error[last] - error[last + 1])
    return float(times[last] + share * (times[last + 1] - times[last]) - t_start)


def worst_settling(t, v, windows, fraction=2.5e-4):
    """Largest settling time over several (t_start, t_end) step windows of one trace."""
    windows = list(windows)
    if not windows:
        raise ValueError("no step windows given")
    return max(settling_time(t, v, start, end, fraction) for start, end in windows)
