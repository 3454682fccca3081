# ============================================================================
# records.py   held samples and figures from transient records
# ============================================================================

import numpy as np

from pirsh.waveform import as_trace, crossings, read_wrdata, sample_at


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


def lead_in(data, name="v(lead)"):
    """Lead-in of a record in clock periods, from the vector the deck writes.

    The vector must be present, constant and a positive whole number, so a
    record from a deck without it, or a garbled one, raises.
    """
    if name not in data:
        raise ValueError(f"vector {name} missing from the record")
    values = np.asarray(data[name], dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError(f"vector {name} is empty or not finite")
    count = float(values[0])
    if np.any(np.abs(values - count) > 1e-6):
        raise ValueError(f"vector {name} is not constant")
    if count < 1 or abs(count - round(count)) > 1e-6:
        raise ValueError(f"lead-in of {count:g} periods is not a positive whole number")
    return int(round(count))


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


def phase_windows(t, opens, closes, threshold):
    """Windows from each fall of opens through threshold to the next fall of closes.

    A fall of opens with no later fall of closes in the record ends no
    window. Raises when no window is found.
    """
    starts = crossings(t, opens, threshold, "fall")
    ends = crossings(t, closes, threshold, "fall")
    windows = []
    for start in starts:
        later = ends[ends > start]
        if len(later) > 0:
            windows.append((float(start), float(later[0])))
    if not windows:
        raise ValueError("no fall of the opening phase is followed by a fall of the closing one")
    return windows


def rail_margin(t, v, start, end, low, high):
    """Least distance of v inside the rails low and high from start to end.

    The window's ends are interpolated. The answer is negative where v goes
    beyond a rail, by the largest excursion.
    """
    t, v = as_trace(t, v)
    if not (np.isfinite(start) and np.isfinite(end)):
        raise ValueError("window limits must be finite")
    if end <= start:
        raise ValueError(f"window end {end:g} s is not after its start {start:g} s")
    if start < t[0] or end > t[-1]:
        raise ValueError(f"record [{t[0]:g}, {t[-1]:g}] s does not cover "
                         f"window [{start:g}, {end:g}] s")
    if not high > low:
        raise ValueError(f"rail {high:g} V is not above rail {low:g} V")
    inside = (t > start) & (t < end)
    values = np.concatenate((np.interp([start], t, v), v[inside], np.interp([end], t, v)))
    return float(min(high - values.max(), values.min() - low))


def window_mean(t, v, start, end):
    """Time average of v from start to end, by the trapezoidal rule.

    The window's ends are interpolated.
    """
    t, v = as_trace(t, v)
    if not (np.isfinite(start) and np.isfinite(end)):
        raise ValueError("window limits must be finite")
    if end <= start:
        raise ValueError(f"window end {end:g} s is not after its start {start:g} s")
    if start < t[0] or end > t[-1]:
        raise ValueError(f"record [{t[0]:g}, {t[-1]:g}] s does not cover "
                         f"window [{start:g}, {end:g}] s")
    inside = (t > start) & (t < end)
    times = np.concatenate(([start], t[inside], [end]))
    values = np.interp(times, t, v)
    return float(np.sum((values[1:] + values[:-1]) * np.diff(times)) / 2 / (end - start))


STARTUP_VECTORS = ("v(clk)", "v(outp)", "v(outn)", "v(vcm)", "v(vdd)", "v(dif)", "i(vdd)")


def startup_figures(data, vdd, band):
    """Figures of a supply-ramp record holding at least STARTUP_VECTORS.

    ready is the time from the supply's 90 % point until every held output
    CM stays within band of vcm. common and level are the held CM error and
    the held differential output at the last rising clk edge, expected is
    the input level v(dif) at the fall of clk that began that hold, where
    the sample was taken, and supply is the mean current drawn from vdd over
    the clock period that ends at that edge.
    """
    missing = [name for name in STARTUP_VECTORS if name not in data]
    if missing:
        raise ValueError(f"vectors {missing} missing from the record")
    t = data["time"]
    ramped = crossings(t, data["v(vdd)"], 0.9 * vdd, "rise")
    if len(ramped) == 0:
        raise ValueError("the supply never reaches 90 %")
    common = (data["v(outp)"] + data["v(outn)"]) / 2 - data["v(vcm)"]
    edges, held = held_samples(t, data["v(clk)"], common, vdd / 2)
    if len(edges) < 2 or edges[-2] < ramped[0]:
        raise ValueError("no whole clock period after the supply ramp")
    sampled = crossings(t, data["v(clk)"], vdd / 2, "fall")
    sampled = sampled[(sampled > edges[-2]) & (sampled < edges[-1])]
    if len(sampled) != 1:
        raise ValueError("no single fall of clk in the last clock period")
    figures = {
        "common": float(held[-1]),
        "level": float(sample_at(t, data["v(outp)"] - data["v(outn)"], edges[-1:])[0]),
        "expected": float(sample_at(t, data["v(dif)"], sampled)[0]),
        "supply": window_mean(t, -data["i(vdd)"], edges[-2], edges[-1]),
    }

    # a CM that never settles still reports the rest
    try:
        figures["ready"] = ready_time(edges, held, band, ramped[0])
    except ValueError as error:
        raise ValueError(f"{error}; held {figures['level']:+.4f} V, "
                         f"supply {figures['supply'] * 1e6:.1f} uA") from None
    return figures


PLATE_VECTORS = ("v(clk)", "v(dif)", "v(vcm)", "v(xdut.phi1e)", "v(xdut.phi2)",
                 "v(xdut.xsamp.bottomp)", "v(xdut.xsamp.bottomn)", "v(xdut.sump)", "v(xdut.sumn)")


def plate_figures(data, vdd, full_scale):
    """Bottom-plate margins and OTA input CM of a record holding PLATE_VECTORS.

    Each window runs from a fall of phi1e to the next fall of phi2, and its
    sample must be at least full_scale in magnitude. Returns the least
    distance of either plate inside the rails over the windows of each sign
    of the input (keys 1 and -1), negative where a plate goes beyond a rail,
    and under "input_cm" the OTA input CM against vcm at the rising clk
    edge of each hold, the largest in magnitude with its sign. Also returns
    one (start, end, level, margins, common) tuple a window under "windows".
    """
    missing = [name for name in PLATE_VECTORS if name not in data]
    if missing:
        raise ValueError(f"vectors {missing} missing from the record")
    t = data["time"]
    windows = phase_windows(t, data["v(xdut.phi1e)"], data["v(xdut.phi2)"], vdd / 2)
    handed = crossings(t, data["v(clk)"], vdd / 2, "rise")

    figures = {"input_cm": 0.0, "windows": []}
    for start, end in windows:
        level = float(sample_at(t, data["v(dif)"], [start])[0])
        if abs(level) < full_scale:
            raise ValueError(f"input {level:+.3f} V at {start:g} s is not full scale")
        sign = 1 if level > 0 else -1
        margins = [rail_margin(t, data[plate], start, end, 0.0, vdd)
                   for plate in ("v(xdut.xsamp.bottomp)", "v(xdut.xsamp.bottomn)")]
        figures[sign] = min(figures.get(sign, float("inf")), *margins)

        # OTA input CM where the SAR takes the sample
        edge = handed[(handed > start) & (handed < end)]
        if len(edge) != 1:
            raise ValueError(f"no single rising clk edge in the hold ending at {end:g} s")
        sums = sample_at(t, data["v(xdut.sump)"], edge)[0] + sample_at(t, data["v(xdut.sumn)"], edge)[0]
        common = float(sums / 2 - sample_at(t, data["v(vcm)"], edge)[0])
        if abs(common) > abs(figures["input_cm"]):
            figures["input_cm"] = common
        figures["windows"].append((start, end, level, margins, common))
    if 1 not in figures or -1 not in figures:
        raise ValueError("the record needs a full-scale sample of each sign")
    return figures


def hold_windows(data, edges, vdd, period=500e-9):
    """Each hold phase as (phi2 rise, clk rise), one for each edge given.

    The hold starts where phi2 crosses vdd/2 at the switches and ends at the
    rising clk edge that reads the held sample. An edge with no phi2 rise
    within the period before it, or with two, raises.
    """
    if "v(xdut.phi2)" not in data:
        raise ValueError("vector v(xdut.phi2) missing from the record")
    starts = crossings(data["time"], data["v(xdut.phi2)"], vdd / 2, "rise")
    windows = []
    for end in edges:
        begun = starts[(starts < end) & (starts > end - period)]
        if len(begun) != 1:
            raise ValueError(f"no single phi2 rise before the edge at {end * 1e6:.3f} us")
        windows.append((float(begun[0]), float(end)))
    return windows


def code_readings(path, vdd, count, holds_per_code=1):
    """Held output at each of count codes applied in turn after the lead-in.

    Each code is read at the last of its holds_per_code holds. Returns the
    readings, None for a code whose hold the record does not reach, and the
    held CM error at the first hold after the lead-in.
    """
    data, _, held, held_common = held_record(path, vdd)
    first = lead_in(data)
    readings = []
    for index in range(count):
        sample = first + holds_per_code * index + holds_per_code - 1
        readings.append(float(held[sample]) if sample < len(held) else None)
    return readings, float(held_common[first])
