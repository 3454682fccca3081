# ============================================================================
# test_settling.py   settling time against known steps
# ============================================================================

import numpy as np
import pytest

from pirsh.settling import settling_time, worst_settling

FRACTION = 2.5e-4
T_STEP   = 20e-9
T_END    = 520e-9


def exponential(amplitude, tau, t_step=T_STEP, t_stop=T_END, dt=0.05e-9):
    t = np.arange(0.0, t_stop + dt / 2, dt)
    v = np.where(t > t_step, amplitude * (1 - np.exp(-(t - t_step) / tau)), 0.0)
    return t, v


def exact(tau, window=T_END - T_STEP):
    """Solve exp(-x/tau) - exp(-window/tau) = FRACTION * (1 - exp(-window/tau))."""
    tail = np.exp(-window / tau)
    return -tau * np.log(tail + FRACTION * (1 - tail))


# ----------------------------------------------------------------------------
# exponential steps
# ----------------------------------------------------------------------------

def test_exponential_step():
    t, v = exponential(1.8, 10e-9)
    assert exact(10e-9) == pytest.approx(82.94e-9, abs=0.01e-9)
    assert settling_time(t, v, T_STEP, T_END) == pytest.approx(exact(10e-9), abs=0.1e-9)


def test_negative_step_same_time():
    t, v = exponential(-1.8, 10e-9)
    assert settling_time(t, v, T_STEP, T_END) == pytest.approx(exact(10e-9), abs=0.1e-9)


def test_time_scales_with_tau():
    t, v = exponential(1.8, 10e-9)
    fast = settling_time(t, v, T_STEP, T_END)
    t, v = exponential(1.8, 20e-9)
    slow = settling_time(t, v, T_STEP, T_END)
    assert slow / fast == pytest.approx(2.0, rel=0.02)


def test_short_window_uses_value_at_end():
    # The band and the final value both come from v(t_end), 60 ns after the step.
    t, v = exponential(1.8, 10e-9)
    expected = exact(10e-9, window=60e-9)
    assert expected < 60e-9
    assert settling_time(t, v, T_STEP, T_STEP + 60e-9) == pytest.approx(expected, abs=0.1e-9)


def test_wide_band():
    t, v = exponential(1.8, 10e-9)
    expected = 10e-9 * np.log(2)
    assert settling_time(t, v, T_STEP, T_END, fraction=0.5) == pytest.approx(expected, abs=0.1e-9)


def test_band_wider_than_step_gives_zero():
    t, v = exponential(1.8, 10e-9)
    assert settling_time(t, v, T_STEP, T_END, fraction=1.5) == 0.0


# ----------------------------------------------------------------------------
# ringing steps, piecewise linear
# ----------------------------------------------------------------------------

RING_T = np.array([0.0, 10.0, 20.0, 30.0, 40.0, 50.0, 100.0]) * 1e-9
RING_V = np.array([0.0, 1.2,  0.9,  1.01, 0.999, 1.0, 1.0])


def test_ringing_last_excursion_below():
    # 0.999 is the last point outside +-2.5e-4, and the line to 1.0 at 50 ns
    # enters the band three quarters of the way along.
    assert settling_time(RING_T, RING_V, 0.0, 100e-9) == pytest.approx(47.5e-9, rel=1e-9)


def test_ringing_wide_band_crosses_from_below():
    # With a 0.02 band, 0.9 at 20 ns is the last point outside, and the line
    # to 1.01 at 30 ns enters the band at 1 - 0.02.
    expected = 20e-9 + 0.08 / 0.11 * 10e-9
    result = settling_time(RING_T, RING_V, 0.0, 100e-9, fraction=0.02)
    assert result == pytest.approx(expected, rel=1e-9)


def test_ringing_swings_through_band():
    # 1.01 at 30 ns and 0.99 at 40 ns are both outside, so the time is where
    # the line from 0.99 to 1.0 enters the band, not the earlier pass through it.
    t = np.array([0.0, 10.0, 30.0, 40.0, 50.0, 100.0]) * 1e-9
    v = np.array([0.0, 1.2,  1.01, 0.99, 1.0,  1.0])
    expected = 40e-9 + (0.01 - 2.5e-4) / 0.01 * 10e-9
    assert settling_time(t, v, 0.0, 100e-9) == pytest.approx(expected, rel=1e-9)


def test_late_glitch_counts():
    t = np.array([0.0, 10.0, 20.0, 70.0, 71.0, 72.0, 100.0]) * 1e-9
    v = np.array([0.0, 1.0,  1.0,  1.0,  1.01, 1.0,  1.0])
    expected = 71e-9 + (0.01 - 2.5e-4) / 0.01 * 1e-9
    assert settling_time(t, v, 0.0, 100e-9) == pytest.approx(expected, rel=1e-9)


def test_window_inside_record():
    # Start 5 ns into the trace, where v is 0.6 by interpolation.
    t = np.array([0.0, 10.0, 20.0, 30.0, 100.0]) * 1e-9
    v = np.array([0.0, 1.2,  1.0,  1.0,  1.0])
    expected = 10e-9 + (0.2 - 2.5e-4 * 0.4) / 0.2 * 10e-9
    assert settling_time(t, v, 5e-9, 100e-9) == pytest.approx(expected - 5e-9, rel=1e-9)


# ----------------------------------------------------------------------------
# worst of several steps
# ----------------------------------------------------------------------------

def step_train():
    """Rise with tau 10 ns at 20 ns, fall with tau 20 ns at 520 ns."""
    t = np.arange(0.0, 1020e-9 + 0.025e-9, 0.05e-9)
    rise = np.where(t > 20e-9, 1 - np.exp(-(t - 20e-9) / 10e-9), 0.0)
    fall = np.where(t > 520e-9, 1 - np.exp(-(t - 520e-9) / 20e-9), 0.0)
    return t, 1.8 * (rise - fall)


def test_worst_is_larger_in_either_order():
    t, v = step_train()
    fast = (20e-9, 520e-9)
    slow = (520e-9, 1020e-9)
    slow_time = settling_time(t, v, *slow)
    assert slow_time > 1.5 * settling_time(t, v, *fast)
    assert worst_settling(t, v, [fast, slow]) == slow_time
    assert worst_settling(t, v, [slow, fast]) == slow_time


def test_worst_of_nothing_raises():
    t, v = step_train()
    with pytest.raises(ValueError, match="no step"):
        worst_settling(t, v, [])


# ----------------------------------------------------------------------------
# garbled input
# ----------------------------------------------------------------------------

def test_empty_arrays_raise():
    with pytest.raises(ValueError):
        settling_time([], [], 0.0, 1e-9)


def test_nan_raises():
    t, v = exponential(1.8, 10e-9)
    v[100] = np.nan
    with pytest.raises(ValueError, match="non-finite"):
        settling_time(t, v, T_STEP, T_END)


def test_unequal_lengths_raise():
    t, v = exponential(1.8, 10e-9)
    with pytest.raises(ValueError):
        settling_time(t, v[:-1], T_STEP, T_END)


@pytest.mark.parametrize("window", [(T_END, T_STEP), (T_STEP, T_STEP)])
def test_end_not_after_start_raises(window):
    t, v = exponential(1.8, 10e-9)
    with pytest.raises(ValueError, match="not after"):
        settling_time(t, v, *window)


@pytest.mark.parametrize("window", [(-1e-9, T_END), (T_STEP, T_END + 1e-9)])
def test_record_not_covering_window_raises(window):
    t, v = exponential(1.8, 10e-9)
    with pytest.raises(ValueError, match="does not cover"):
        settling_time(t, v, *window)


def test_zero_step_raises():
    t = np.linspace(0.0, 100e-9, 11)
    with pytest.raises(ValueError, match="no step"):
        settling_time(t, np.full_like(t, 0.9), 0.0, 100e-9)


@pytest.mark.parametrize("fraction", [0.0, -1e-3, np.nan])
def test_bad_fraction_raises(fraction):
    t, v = exponential(1.8, 10e-9)
    with pytest.raises(ValueError, match="fraction"):
        settling_time(t, v, T_STEP, T_END, fraction)
