# ============================================================================
# model_run.py   block runs, fit and 64-point THD of the model at one corner
# ============================================================================
#
# The model bench. At each corner it simulates the blocks that set the
# model's parameters, each through the corner's header and the cells' netlist
# (the extracted core, the schematic sampler, clock generator and bias):
#
#   model_track   the sampler alone: tracking delay and TG Ron against level
#   model_gain    the static hold phase: OTA DC gain against output level
#   stb           the static hold phase: crossover and margin of the hold loop
#   noise         the static hold phase: OTA noise, Cs, Cf and Cp
#   model_step    the macro: full-scale steps and the trim weight session
#
# It writes the parameters to model_params.json, runs the model's 64-point
# record of the THD bench's tone and prints the model's figures. At tt it
# also runs the THD bench itself on the transistors, alongside the block
# runs, and prints thd_error_db, the magnitude of the model's THD minus the
# transistors'. The fit reads block runs only, never that THD record.

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np

from pirsh import model, session
from pirsh.loopgain import injected, margin
from pirsh.ramp_table import read_figures
from pirsh.records import held_record, hold_windows, lead_in
from pirsh.settling import worst_settling
from pirsh.spectrum import thd_dbc
from pirsh.trim import weight_codes
from pirsh.waveform import crossings, read_wrdata

POINTS = 64
TONE_BIN = 31
FULL_SCALE = 1.8            # differential step of the step run, V
STEP_HOLDS = 2              # holds of the step run before the weight session
TOLERANCE = 2.5e-4          # settling band, fraction of the step


class ModelRunError(Exception):
    """A block run gave no usable result."""


# ----------------------------------------------------------------------------
# reading the block runs
# ----------------------------------------------------------------------------

def table_lines(text, tag, columns, expected):
    """Rows of numbers printed as 'tag v1 v2 ...' by a block run."""
    rows = []
    for line in text.splitlines():
        words = line.split()
        if not words or words[0] != tag:
            continue
        if len(words) != columns + 1:
            raise ModelRunError(f"'{tag}' line with {len(words) - 1} values, {columns} expected: {line!r}")
        try:
            row = [float(word) for word in words[1:]]
        except ValueError:
            raise ModelRunError(f"'{tag}' line is not numbers: {line!r}") from None
        if not all(math.isfinite(value) for value in row):
            raise ModelRunError(f"'{tag}' line is not finite: {line!r}")
        rows.append(row)
    if len(rows) != expected:
        raise ModelRunError(f"{len(rows)} '{tag}' lines, {expected} expected")
    return np.array(rows)


def track_table(text):
    """Levels (V), delays (s) and Ron (ohm) of the model_track run."""
    rows = table_lines(text, "track", 4, 37)
    return rows[:, 0], rows[:, 1] * 1e-12, rows[:, 3]


def gain_table(text):
    """Held output levels (V) and OTA gain (dB) of the model_gain run."""
    rows = table_lines(text, "gain", 3, 7)
    return rows[:, 1], rows[:, 2]


def slew_rate(t, v, start, end, target):
    """Mean rate of the output between 20 % and 70 % of its way to target."""
    inside = (t >= start) & (t <= end)
    t, v = t[inside], v[inside] * np.sign(target)
    size = abs(target)
    low = crossings(t, v, 0.2 * size, "rise")
    high = crossings(t, v, 0.7 * size, "rise")
    if len(low) == 0 or len(high) == 0 or high[0] <= low[0]:
        raise ModelRunError(f"the step to {target:+.2f} V never passed 20 % and then 70 %")
    return 0.5 * size / (high[0] - low[0])


def step_figures(path, vdd):
    """Slew rate, hold window, transistor settling and weight-session offsets."""
    data, edges, held, _ = held_record(path, vdd)
    first = lead_in(data)
    codes = weight_codes()
    if len(held) < first + STEP_HOLDS + len(codes):
        raise ModelRunError(f"only {len(held)} held samples in the step run")
    t = data["time"]
    output = data["v(outp)"] - data["v(outn)"]
    windows = hold_windows(data, edges[first:first + STEP_HOLDS], vdd)
    rates = [slew_rate(t, output, start, end, held[first + index])
             for index, (start, end) in enumerate(windows)]
    readings = held[first + STEP_HOLDS:first + STEP_HOLDS + len(codes)]
    return {
        "slew": min(rates),
        "hold": min(end - start for start, end in windows),
        "settle": worst_settling(t, output, windows, TOLERANCE),
        "offset_zero": float(readings[0]),
        "weights": tuple(float(r - readings[0]) for r in readings[1:]),
    }


def post(script, folder, vdd):
    """Figures of a bench's post script run on a block run's folder."""
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD=str(vdd),
               PYTHONPATH=str(session.ROOT))
    result = subprocess.run([sys.executable, str(session.ROOT / script)], env=env,
                            capture_output=True, text=True, cwd=session.ROOT)
    (Path(folder) / "post.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise ModelRunError(f"{script} failed on {folder}: {result.stdout + result.stderr}")
    return read_figures(result.stdout)


# ----------------------------------------------------------------------------
# runs
# ----------------------------------------------------------------------------

class Runs:
    """The block runs of one corner, each in a folder of its own."""

    def __init__(self, folder, header, netlist, vdd):
        self.folder = Path(folder)
        self.header = str(Path(header).resolve())
        self.netlist = str(Path(netlist).resolve())
        self.vdd = vdd

    def place(self, name):
        folder = session.prepare(self.folder / name)
        link = folder / "cells.spice"
        if not link.exists():
            link.symlink_to(self.netlist)
        return folder

    def deck(self, bench):
        return session.bench_deck(session.ROOT / "bench" / f"{bench}.sp", self.header, self.netlist)

    def run(self, bench):
        folder = self.place(bench)
        text = session.run(folder, "run", self.deck(bench))
        return folder, text

    def start(self, bench):
        folder = self.place(bench)
        return folder, session.start(folder, "run", self.deck(bench))


def fit(runs):
    """Parameters of the model from the block runs of one corner."""
    _, text = runs.run("model_track")
    levels, delays, ron = track_table(text)

    _, text = runs.run("model_gain")
    outputs, gains = gain_table(text)

    folder, _ = runs.run("stb")
    data = read_wrdata(folder / "stb.dat", scale="frequency")
    loop = margin(data["frequency"], injected(data, "dm"))

    folder, text = runs.run("noise")
    noise = read_figures(text)
    noise.update(post("bench/noise_post.py", folder, runs.vdd))

    folder, _ = runs.run("model_step")
    step = step_figures(folder / "model_step.dat", runs.vdd)

    parameters = model.Parameters(
        track_level_v=tuple(levels), track_delay_s=tuple(delays), ron_ohm=tuple(ron),
        gain_level_v=tuple(outputs), gain_db=tuple(gains),
        cs_f=noise["cs_pf"] * 1e-12, cf_f=noise["cf_pf"] * 1e-12, cp_f=noise["cp_pf"] * 1e-12,
        ugf_hz=loop.crossover_hz, pm_deg=min(loop.phase_margin_deg, 90.0),
        slew_v_per_s=step["slew"], hold_s=step["hold"],
        offset_zero_v=step["offset_zero"], weights_v=step["weights"],
        noise_ota_v=noise["noise_ota_uv"] * 1e-6, kelvin=noise["kelvin"])
    return parameters, step, noise


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ["SIGNOFF_CORNER"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    runs = Runs(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], vdd)

    # the transistors' THD record at tt runs alongside the block runs
    transistors = runs.start("thd") if corner == "tt" else None

    try:
        p, step, noise = fit(runs)
    except BaseException:
        if transistors is not None:
            session.stop(transistors[1])
        raise
    model.save(p, folder / "model_params.json", corner)
    record = model.tone_record(p, POINTS, TONE_BIN)
    thd = thd_dbc(record, TONE_BIN)

    print(f"model of corner {corner}, fitted to the block runs of this corner "
          f"(parameters in model_params.json)")
    print("figures from the model, noise draws off as in the transistors' transient:")
    print(f"thd_dbc = {thd:.2f}")
    print(f"settle_ns = {model.settling_time(p, FULL_SCALE, TOLERANCE) * 1e9:.2f}")
    print(f"offset_mid_mv = {model.trimmed_offset(p, 32) * 1e3:.4f}")
    print(f"noise_uv = {math.hypot(p.noise_ota_v, p.ktc_v) * 1e6:.2f}")
    print("parameters of the model, each from the block run named:")
    delay = np.asarray(p.track_delay_s)
    print(f"track_delay_mid_ps = {np.interp(0, p.track_level_v, delay) * 1e12:.2f}")
    print(f"track_delay_span_ps = {(delay.max() - delay.min()) * 1e12:.3f}")
    print(f"ron_mid_ohm = {np.interp(0, p.track_level_v, p.ron_ohm):.3f}")
    print(f"ron_span_ohm = {max(p.ron_ohm) - min(p.ron_ohm):.3f}")
    print(f"gain_mid_db = {np.interp(0, p.gain_level_v, p.gain_db):.2f}")
    print(f"gain_full_scale_db = {min(p.gain_db[0], p.gain_db[-1]):.2f}")
    print(f"beta = {p.beta:.4f}")
    print(f"ugf_mhz = {p.ugf_hz / 1e6:.3f}")
    print(f"pm_deg = {p.pm_deg:.2f}")
    print(f"slew_v_per_us = {p.slew_v_per_s / 1e6:.2f}")
    print(f"hold_ns = {p.hold_s * 1e9:.2f}")
    print(f"offset_zero_mv = {p.offset_zero_v * 1e3:.4f}")
    for bit, weight in enumerate(p.weights_v):
        print(f"weight{bit}_mv = {weight * 1e3:.4f}")
    print(f"noise_ota_uv = {p.noise_ota_v * 1e6:.2f}")
    print(f"noise_ktc_uv = {p.ktc_v * 1e6:.2f}")
    print("figures of the transistors' block runs, for comparison:")
    print(f"step_settle_ns = {step['settle'] * 1e9:.2f}")

    if transistors is not None:
        thd_folder, started = transistors
        session.finish(started)
        measured = post("bench/thd_post.py", thd_folder, vdd)["thd_dbc"]
        print("THD of the transistors (the thd bench's deck and record at this corner):")
        print(f"thd_transistors_dbc = {measured:.2f}")
        print(f"thd_error_db = {abs(thd - measured):.2f}")


if __name__ == "__main__":
    try:
        main()
    except (ModelRunError, model.ModelError, session.SessionError, ValueError, KeyError) as error:
        sys.exit(f"model bench: {error}")
