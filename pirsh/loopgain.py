# ============================================================================
# loopgain.py   loop gain and phase margin by double injection
# ============================================================================

"""Loop gain from Middlebrook's double injection at one break point.

The bench breaks the loop with a series source from the driving node o to
the loaded node l (v(l) - v(o) = 1 in the voltage run) and injects a unit
current into l in the current run. With Tv = -v(o)/v(l) and Ti = io/il,
where io is the injected current that flows into the driver through the
series source and il = 1 - io the part that flows into the load,

    T = (Tv Ti - 1) / (Tv + Ti + 2)

which holds whatever the impedances on either side of the break. T is
positive at low frequency for negative feedback.
"""

from dataclasses import dataclass

import numpy as np


@dataclass(frozen=True)
class Margin:
    crossover_hz: float
    phase_margin_deg: float
    low_phase_deg: float
    low_gain_db: float


def loop_gain(v_driver, v_load, i_driver):
    """Complex loop gain from the two injection runs, point by point."""
    v_driver = np.asarray(v_driver, dtype=complex)
    v_load = np.asarray(v_load, dtype=complex)
    i_driver = np.asarray(i_driver, dtype=complex)
    if not (v_driver.shape == v_load.shape == i_driver.shape) or v_driver.ndim != 1:
        raise ValueError("injection vectors must be 1-D of equal length")
    if not (np.all(np.isfinite(v_driver)) and np.all(np.isfinite(v_load))
            and np.all(np.isfinite(i_driver))):
        raise ValueError("injection vectors contain a non-finite value")
    if np.any(v_load == 0) or np.any(i_driver == 1):
        raise ValueError("degenerate injection: no signal reached the load side")
    t_voltage = -v_driver / v_load
    t_current = i_driver / (1 - i_driver)
    return (t_voltage * t_current - 1) / (t_voltage + t_current + 2)


def margin(frequency, gain):
    """Crossover, phase margin and low-frequency phase of a loop gain.

    The phase is unwrapped from the lowest frequency, where it is near 0 for
    negative feedback and near +-180 degrees for positive feedback. The
    margin is 180 degrees plus the phase at the first downward crossing of
    unity gain, so a positive-feedback loop gives a margin near 0 or below.
    """
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.ndim != 1 or gain.shape != frequency.shape or len(frequency) < 3:
        raise ValueError("frequency and gain must be 1-D of equal length, 3 points or more")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(gain))):
        raise ValueError("frequency or gain contains a non-finite value")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise ValueError("frequency must be positive and increasing")

    magnitude_db = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    below = np.nonzero((magnitude_db[:-1] >= 0) & (magnitude_db[1:] < 0))[0]
    if magnitude_db[0] < 0:
        raise ValueError(f"loop gain is below unity at the lowest frequency "
                         f"({magnitude_db[0]:.1f} dB)")
    if len(below) == 0:
        raise ValueError("loop gain never falls through unity in the swept range")

    # interpolate in log frequency
    k = below[0]
    fraction = magnitude_db[k] / (magnitude_db[k] - magnitude_db[k + 1])
    log_f = np.log10(frequency[k]) + fraction * (np.log10(frequency[k + 1]) - np.log10(frequency[k]))
    crossover_phase = phase[k] + fraction * (phase[k + 1] - phase[k])
    return Margin(crossover_hz=float(10 ** log_f),
                  phase_margin_deg=float(180 + crossover_phase),
                  low_phase_deg=float(phase[0]),
                  low_gain_db=float(magnitude_db[0]))


def injected(data, prefix):
    """Loop gain from the vectors that the stb control writes for one loop.

    data holds PREFIX_vo, PREFIX_vl and PREFIX_io, each as _re and _im.
    """
    part = lambda name: data[f"{prefix}_{name}_re"] + 1j * data[f"{prefix}_{name}_im"]
    return loop_gain(part("vo"), part("vl"), part("io"))
