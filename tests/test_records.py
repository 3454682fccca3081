# ============================================================================
# test_records.py   held samples, worst error and ready time
# ============================================================================

import numpy as np
import pytest

from pirsh.records import (code_readings, held_record, held_samples, hold_windows, lead_in,
                           phase_windows, plate_figures, rail_margin, ready_time, startup_figures,
                           window_mean, worst_error)


def square_clock(t, period=500e-9, high=3.3):
    return np.where((t % period) < period / 2, high, 0.0)


def test_held_samples_read_at_rising_edges():
    t = np.linspace(0, 2.1e-6, 21001)
    clock = square_clock(t - 1e-9)
    signal = 1e6 * t
    edges, values = held_samples(t, clock, signal, 1.65)
    assert np.allclose(edges, [0.001e-6, 0.501e-6, 1.001e-6, 1.501e-6, 2.001e-6], atol=2e-10)
    assert np.allclose(values, 1e6 * edges)


def test_held_samples_needs_an_edge():
    t = np.linspace(0, 1e-6, 101)
    with pytest.raises(ValueError):
        held_samples(t, np.zeros_like(t), t, 1.65)


def test_worst_error_either_order():
    measured = [1.0, 2.0, 3.0]
    assert worst_error(measured, [1.0, 2.5, 3.1]) == pytest.approx(0.5)
    assert worst_error([1.0, 2.5, 3.1], measured) == pytest.approx(0.5)
    assert worst_error([0.0, -0.004], [0.002, 0.0]) == pytest.approx(0.004)
    assert worst_error([-0.004, 0.0], [0.0, 0.002]) == pytest.approx(0.004)


def test_worst_error_garbled():
    with pytest.raises(ValueError):
        worst_error([1.0], [1.0, 2.0])
    with pytest.raises(ValueError):
        worst_error([], [])
    with pytest.raises(ValueError):
        worst_error([np.nan], [0.0])


def test_ready_time_known_answer():
    times = np.arange(10) * 0.5e-6
    errors = np.array([0.5, 0.2, 0.08, 0.003, 0.006, 0.004, 0.002, 0.001, 0.0, 0.0])
    # 0.006 at 2.0 us is the last excursion beyond 5 mV
    assert ready_time(times, errors, 0.005, 0.25e-6) == pytest.approx(2.5e-6 - 0.25e-6)
    assert ready_time(times, -errors, 0.005, 0.25e-6) == pytest.approx(2.25e-6)


def test_ready_time_at_once_and_never():
    times = np.arange(4) * 1.0
    assert ready_time(times, [0.0, 0.0, 0.0, 0.0], 0.005, 1.0) == 0.0
    with pytest.raises(ValueError):
        ready_time(times, [0.0, 0.0, 0.0, 0.01], 0.005, 0.0)
    with pytest.raises(ValueError):
        ready_time(times, [0.0, 0.0, 0.0, 0.0], 0.005, 5.0)
    with pytest.raises(ValueError):
        ready_time(times, [0.0, np.nan, 0.0, 0.0], 0.005, 0.0)


def write_record(path, t, columns):
    names = ["time", *columns]
    rows = [" ".join(f"{value:.12e}" for value in row)
            for row in zip(t, *columns.values())]
    path.write_text(" ".join(names) + "\n" + "\n".join(rows) + "\n")


def test_held_record_splits_differential_and_common(tmp_path):
    t = np.linspace(0, 1.1e-6, 11001)
    clock = square_clock(t - 1e-9)
    differential = 1e6 * t
    common = -2e3 * t
    vcm = np.full_like(t, 1.65)
    path = tmp_path / "record.dat"
    write_record(path, t, {"v(clk)": clock,
                           "v(outp)": vcm + common + differential / 2,
                           "v(outn)": vcm + common - differential / 2,
                           "v(vcm)": vcm})
    _, edges, held, held_common = held_record(path, 3.3)
    assert np.allclose(edges, [0.001e-6, 0.501e-6, 1.001e-6], atol=2e-10)
    assert np.allclose(held, 1e6 * edges, atol=1e-9)
    assert np.allclose(held_common, -2e3 * edges, atol=1e-9)


def test_held_record_needs_vcm(tmp_path):
    t = np.linspace(0, 1e-6, 101)
    path = tmp_path / "record.dat"
    write_record(path, t, {"v(clk)": square_clock(t), "v(outp)": t, "v(outn)": t})
    with pytest.raises(ValueError):
        held_record(path, 3.3)


def test_phase_windows_pair_each_opening_with_the_next_close():
    t = np.linspace(0, 1.2e-6, 12001)
    # opens falls at 0.25 and 0.75 us, closes falls at 0.5 and 1.0 us
    opens = np.where((t % 500e-9) < 250e-9, 3.3, 0.0)
    closes = np.where(((t - 250e-9) % 500e-9) < 250e-9, 3.3, 0.0)
    closes[t < 250e-9] = 0.0
    windows = phase_windows(t, opens, closes, 1.65)
    assert np.allclose(windows, [(0.25e-6, 0.5e-6), (0.75e-6, 1.0e-6)], atol=2e-10)
    # swapped, each close is paired with the opening that follows it
    swapped = phase_windows(t, closes, opens, 1.65)
    assert np.allclose(swapped, [(0.5e-6, 0.75e-6)], atol=2e-10)


def test_phase_windows_needs_a_close():
    t = np.linspace(0, 1e-6, 1001)
    opens = np.where(t < 0.5e-6, 3.3, 0.0)
    with pytest.raises(ValueError):
        phase_windows(t, opens, np.full_like(t, 3.3), 1.65)
    with pytest.raises(ValueError):
        phase_windows(t, opens, opens[:10], 1.65)


def test_rail_margin_inside_and_beyond():
    t = np.linspace(0, 10e-9, 1001)
    # a plate kicked to 3.065 V at 4 ns, 95 mV above a 2.97 V rail
    plate = np.where(t < 4e-9, 2.385, 3.065)
    assert rail_margin(t, plate, 1e-9, 3e-9, 0.0, 2.97) == pytest.approx(0.585)
    assert rail_margin(t, plate, 1e-9, 9e-9, 0.0, 2.97) == pytest.approx(-0.095)
    # the mirror image goes below the low rail by as much
    assert rail_margin(t, 2.97 - plate, 1e-9, 9e-9, 0.0, 2.97) == pytest.approx(-0.095)


def test_rail_margin_takes_the_nearer_rail_in_either_order():
    t = np.linspace(0, 4e-9, 401)
    low_first = np.where(t < 2e-9, 0.1, 2.8)
    high_first = np.where(t < 2e-9, 2.8, 0.1)
    assert rail_margin(t, low_first, 0.5e-9, 3.5e-9, 0.0, 3.0) == pytest.approx(0.1)
    assert rail_margin(t, high_first, 0.5e-9, 3.5e-9, 0.0, 3.0) == pytest.approx(0.1)
    assert rail_margin(t, low_first + 0.15, 0.5e-9, 3.5e-9, 0.0, 3.0) == pytest.approx(0.05)


def test_rail_margin_interpolates_window_ends():
    t = np.array([0.0, 1e-9, 2e-9])
    v = np.array([0.0, 1.0, 2.0])
    assert rail_margin(t, v, 0.25e-9, 0.5e-9, 0.0, 3.0) == pytest.approx(0.25)


def test_rail_margin_garbled():
    t = np.linspace(0, 1e-9, 11)
    v = np.full_like(t, 1.0)
    with pytest.raises(ValueError):
        rail_margin(t, v, 0.8e-9, 0.2e-9, 0.0, 3.0)
    with pytest.raises(ValueError):
        rail_margin(t, v, 0.0, 2e-9, 0.0, 3.0)
    with pytest.raises(ValueError):
        rail_margin(t, v, 0.0, 1e-9, 3.0, 0.0)
    with pytest.raises(ValueError):
        rail_margin(t, np.where(t > 0.5e-9, np.nan, 1.0), 0.0, 1e-9, 0.0, 3.0)
    with pytest.raises(ValueError):
        rail_margin(t[:5], v, 0.0, 1e-9, 0.0, 3.0)


def test_window_mean_of_a_clocked_current():
    t = np.linspace(0, 1e-6, 10001)
    # 750 uA quiescent with a 2 mA spike lasting 10 ns in each 500 ns period
    current = 750e-6 + np.where((t % 500e-9) < 10e-9, 2e-3, 0.0)
    assert window_mean(t, current, 0.5e-6, 1.0e-6) == pytest.approx(790e-6, rel=1e-3)
    assert window_mean(t, current, 0.1e-6, 0.4e-6) == pytest.approx(750e-6)


def test_window_mean_interpolates_window_ends():
    t = np.array([0.0, 1.0, 2.0])
    v = np.array([0.0, 2.0, 4.0])
    assert window_mean(t, v, 0.5, 1.5) == pytest.approx(2.0)
    assert window_mean(t, v, 0.25, 0.75) == pytest.approx(1.0)


def test_window_mean_garbled():
    t = np.linspace(0, 1e-6, 11)
    v = np.ones_like(t)
    with pytest.raises(ValueError):
        window_mean(t, v, 0.6e-6, 0.4e-6)
    with pytest.raises(ValueError):
        window_mean(t, v, 0.0, 2e-6)
    with pytest.raises(ValueError):
        window_mean(t, np.where(t > 0.5e-6, np.inf, 1.0), 0.0, 1e-6)
    with pytest.raises(ValueError):
        window_mean(t, v[:4], 0.0, 1e-6)


def ramp_record(common_error, supply_sign=-1.0):
    """A 1 us supply ramp to 3.3 V with a 2 MHz clock that follows it.

    The held differential output is 0.9 V less 4 mV for an input of 0.9 V,
    and the supply draws 750 uA with a 2 mA spike of 10 ns each period.
    """
    t = np.linspace(0, 6.05e-6, 60501)
    supply = np.minimum(t / 1e-6, 1.0) * 3.3
    vcm = supply / 2
    clock = square_clock(t) * supply / 3.3
    current = 750e-6 + np.where((t % 500e-9) < 10e-9, 2e-3, 0.0)
    level = np.full_like(t, 0.9 - 4e-3)
    return {"time": t, "v(clk)": clock, "v(vdd)": supply, "v(vcm)": vcm,
            "v(outp)": vcm + common_error(t) + level / 2,
            "v(outn)": vcm + common_error(t) - level / 2,
            "v(dif)": np.full_like(t, 0.9), "i(vdd)": supply_sign * current}


def test_startup_figures_known_record():
    # CM error of 0.2 V decaying with 0.6 us, inside 5 mV from 2.21 us on
    figures = startup_figures(ramp_record(lambda t: 0.2 * np.exp(-t / 0.6e-6)), 3.3, 5e-3)
    # first held sample inside the band is the edge at 2.5 us, 0.9 us ramped
    assert figures["ready"] == pytest.approx(2.5e-6 - 0.9e-6, abs=2e-9)
    assert figures["common"] == pytest.approx(0.2 * np.exp(-6.0e-6 / 0.6e-6), abs=1e-6)
    assert figures["level"] == pytest.approx(0.896, abs=1e-6)
    assert figures["expected"] == pytest.approx(0.9)
    assert figures["supply"] == pytest.approx(790e-6, rel=2e-3)


def test_startup_figures_read_the_input_where_it_was_sampled():
    record = ramp_record(lambda t: 0.2 * np.exp(-t / 0.6e-6))
    # an input still rising at 0.1 V/us is sampled at the clk fall at 5.75 us
    record["v(dif)"] = 0.1e6 * record["time"]
    figures = startup_figures(record, 3.3, 5e-3)
    assert figures["expected"] == pytest.approx(0.575, abs=1e-4)


def test_startup_figures_signs():
    figures = startup_figures(ramp_record(lambda t: -0.2 * np.exp(-t / 0.5e-6)), 3.3, 5e-3)
    assert figures["common"] < 0
    # a supply current read with the source's own sign comes out negative
    reversed_current = startup_figures(
        ramp_record(lambda t: 0.0 * t, supply_sign=1.0), 3.3, 5e-3)
    assert reversed_current["supply"] == pytest.approx(-790e-6, rel=2e-3)


def test_startup_figures_garbled():
    record = ramp_record(lambda t: 0.0 * t)
    del record["i(vdd)"]
    with pytest.raises(ValueError):
        startup_figures(record, 3.3, 5e-3)
    # a supply that stops at 3.3 V never reaches 90 % of 4 V
    with pytest.raises(ValueError):
        startup_figures(ramp_record(lambda t: 0.0 * t), 4.0, 5e-3)
    # a CM that never settles is not ready
    with pytest.raises(ValueError):
        startup_figures(ramp_record(lambda t: 0.1 + 0.0 * t), 3.3, 5e-3)


def test_lead_in_from_record():
    assert lead_in({"v(lead)": np.full(5, 8.0)}) == 8
    assert lead_in({"v(lead)": np.full(5, 16.0)}) == 16


@pytest.mark.parametrize("values", [[8.0, 8.0, 9.0], [0.0, 0.0], [7.5, 7.5], [np.nan], []])
def test_lead_in_garbled(values):
    with pytest.raises(ValueError):
        lead_in({"v(lead)": np.array(values)})


def test_lead_in_missing():
    with pytest.raises(ValueError, match="missing"):
        lead_in({"v(clk)": np.zeros(3)})


def plate_record(kicks, offsets=(0.02, -0.03, 0.01)):
    """Three sampled periods of a 2.97 V macro, +1.8 V, -1.8 V and +1.8 V.

    phi1e falls at 250 ns into each period and phi2 at 500 ns, and the
    plate that held the high side is kicked by kicks[k] V in the gap before
    hold k. The summing nodes sit offsets[k] V from vcm in hold k.
    """
    t = np.linspace(0, 1.55e-6, 15501)
    phase = t % 500e-9
    period = np.minimum((t // 500e-9).astype(int), 2)
    sign = np.where(period == 1, -1.0, 1.0)
    early = np.where(phase < 250e-9, 2.97, 0.0)
    hold = np.where((phase >= 255e-9) | ((phase < 2e-9) & (t > 1e-9)), 2.97, 0.0)
    clock = np.where(phase < 250e-9, 2.97, 0.0)
    vcm = np.full_like(t, 1.485)
    kicked = 2.385 + np.array(kicks)[period]
    high = np.where(phase < 250e-9, 2.385, np.where(phase < 255e-9, kicked, 1.485))
    low = np.where(phase < 250e-9, 0.585, 1.485)
    held = np.clip(((t - 250e-9) // 500e-9).astype(int), 0, 2)
    offset = np.array(offsets)[held]
    return {"time": t, "v(clk)": clock, "v(dif)": 1.8 * sign, "v(vcm)": vcm,
            "v(xdut.phi1e)": early, "v(xdut.phi2)": hold,
            "v(xdut.xsamp.bottomp)": np.where(sign > 0, high, low),
            "v(xdut.xsamp.bottomn)": np.where(sign > 0, low, high),
            "v(xdut.sump)": vcm + offset, "v(xdut.sumn)": vcm + offset}


def test_plate_figures_known_record():
    # 0.68 V kicks the high plate 95 mV above the 2.97 V rail in the first hold
    figures = plate_figures(plate_record([0.68, 0.3, 0.1]), 2.97, 1.7)
    assert figures[1] == pytest.approx(-0.095, abs=1e-6)
    assert figures[-1] == pytest.approx(2.97 - 2.385 - 0.3, abs=1e-6)
    assert figures["input_cm"] == pytest.approx(-0.03, abs=1e-6)
    assert len(figures["windows"]) == 3


def test_plate_figures_worst_in_either_order():
    first = plate_figures(plate_record([0.68, 0.3, 0.1]), 2.97, 1.7)
    last = plate_figures(plate_record([0.1, 0.3, 0.68]), 2.97, 1.7)
    assert first[1] == pytest.approx(last[1])
    assert last[1] == pytest.approx(-0.095, abs=1e-6)
    rising = plate_figures(plate_record([0.1, 0.1, 0.1], (0.01, -0.02, 0.04)), 2.97, 1.7)
    assert rising["input_cm"] == pytest.approx(0.04, abs=1e-6)
    falling = plate_figures(plate_record([0.1, 0.1, 0.1], (0.04, -0.02, 0.01)), 2.97, 1.7)
    assert falling["input_cm"] == pytest.approx(0.04, abs=1e-6)


def test_plate_figures_garbled():
    record = plate_record([0.1, 0.1, 0.1])
    del record["v(xdut.sumn)"]
    with pytest.raises(ValueError):
        plate_figures(record, 2.97, 1.7)
    # a sample short of full scale
    record = plate_record([0.1, 0.1, 0.1])
    record["v(dif)"] = record["v(dif)"] / 2
    with pytest.raises(ValueError):
        plate_figures(record, 2.97, 1.7)
    # one sign only
    record = plate_record([0.1, 0.1, 0.1])
    record["v(dif)"] = np.abs(record["v(dif)"])
    with pytest.raises(ValueError):
        plate_figures(record, 2.97, 1.7)


def test_code_readings_of_a_known_session():
    record = "tests/cases/trim_yield_session.txt"
    # lead-in of one period, then seven codes whose held outputs are known
    readings, common = code_readings(record, 3.3, 7)
    assert readings == pytest.approx([20.0e-3, 19.37e-3, 18.74e-3, 17.48e-3, 14.95e-3, 9.9e-3, -0.3e-3],
                                     abs=1e-9)
    assert common == pytest.approx(2e-3, abs=1e-9)
    # two holds per code read the second of each pair, and a code past the end reads None
    paired, _ = code_readings(record, 3.3, 4, holds_per_code=2)
    assert paired[:3] == pytest.approx([19.37e-3, 17.48e-3, 9.9e-3], abs=1e-9)
    assert paired[3] is None


def test_code_readings_of_a_missing_record_fail(tmp_path):
    with pytest.raises((ValueError, OSError)):
        code_readings(tmp_path / "none.dat", 3.3, 7)


def test_hold_windows_pair_each_edge_with_its_phi2_rise():
    t = np.linspace(0, 1.5e-6, 15001)
    # phi2 high from 260 ns to 498 ns of each 500 ns period
    phi2 = np.where(((t % 500e-9) > 260e-9) & ((t % 500e-9) < 498e-9), 3.3, 0.0)
    windows = hold_windows({"time": t, "v(xdut.phi2)": phi2}, [500e-9, 1000e-9], 3.3)
    assert windows[0] == pytest.approx((260e-9, 500e-9), abs=0.2e-9)
    assert windows[1] == pytest.approx((760e-9, 1000e-9), abs=0.2e-9)
    with pytest.raises(ValueError, match="no single phi2 rise"):
        hold_windows({"time": t, "v(xdut.phi2)": np.zeros_like(t)}, [500e-9], 3.3)
    with pytest.raises(ValueError, match="phi2"):
        hold_windows({"time": t}, [500e-9], 3.3)
