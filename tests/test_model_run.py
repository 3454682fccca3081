# ============================================================================
# test_model_run.py   readers of the model bench's block runs
# ============================================================================

import importlib.util

import numpy as np
import pytest

spec = importlib.util.spec_from_file_location("model_run", "bench/model_run.py")
model_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model_run)


def track_lines(count=37):
    levels = np.linspace(-0.9, 0.9, count)
    return "".join(f"track {x:g} {1200 + 10 * x * x:.3f} -34.8 {14 + x:.3f}\n" for x in levels)


def test_track_table_reads_levels_delays_and_ron():
    text = "Circuit: pirsh\n" + track_lines() + "No. of Data Rows : 1\n"
    levels, delays, ron = model_run.track_table(text)
    assert levels[0] == -0.9 and levels[-1] == 0.9
    assert delays[18] == pytest.approx(1200e-12)
    assert delays[0] == pytest.approx(1208.1e-12)
    assert ron[-1] == pytest.approx(14.9)


@pytest.mark.parametrize("text", [
    track_lines(36),
    track_lines().replace("track 0 ", "track 0 x", 1),
    track_lines().replace("-34.8 ", "", 1),
    track_lines().replace("track 0.9 1208.100", "track 0.9 nan", 1),
])
def test_track_table_fails_on_missing_or_garbled_lines(text):
    with pytest.raises(model_run.ModelRunError):
        model_run.track_table(text)


def test_gain_table_needs_seven_levels():
    lines = "".join(f"gain {v:g} {v + 1e-4:.6f} {108 - abs(v):.3f}\n" for v in np.linspace(-1.8, 1.8, 7))
    outputs, gains = model_run.gain_table(lines)
    assert outputs[0] == pytest.approx(-1.8 + 1e-4) and gains[0] == pytest.approx(106.2)
    with pytest.raises(model_run.ModelRunError):
        model_run.gain_table(lines.split("\n", 1)[1])


@pytest.mark.parametrize("sign", [1, -1])
def test_slew_rate_of_a_ramp_either_way(sign):
    t = np.linspace(0, 200e-9, 20001)
    rate = 30e6
    v = sign * np.clip((t - 20e-9) * rate, 0, 1.8)
    assert model_run.slew_rate(t, v, 10e-9, 190e-9, sign * 1.8) == pytest.approx(rate, rel=1e-3)
    # a ramp that starts the wrong way by 0.2 V, as after the bottom-plate short, keeps its rate
    kicked = v - sign * 0.2 * np.exp(-((t - 15e-9) / 3e-9) ** 2)
    assert model_run.slew_rate(t, kicked, 10e-9, 190e-9, sign * 1.8) == pytest.approx(rate, rel=1e-2)


def test_slew_rate_fails_when_the_step_never_arrives():
    t = np.linspace(0, 200e-9, 2001)
    v = np.clip((t - 20e-9) * 30e6, 0, 1.0)
    with pytest.raises(model_run.ModelRunError):
        model_run.slew_rate(t, v, 10e-9, 190e-9, 1.8)
