# ============================================================================
# plots.py   typical-curve plots of the datasheet
# ============================================================================

import math
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from pirsh import model, spectra
from pirsh.loopgain import injected, margin
from pirsh.noise import GROUPS, core_groups, group_powers
from pirsh.ramp_table import read_figures
from pirsh.records import code_readings, held_record, hold_windows, lead_in
from pirsh.settling import settling_time
from pirsh.trim import CODE_COUNT, REACH_CODES, REACH_HOLDS
from pirsh.waveform import raw_header, read_wrdata

CORNERS         = ["tt", "ss_hot", "ss_cold", "ff_cold"]
SPECTRUM_CORNER = "tt"
THD_LIMIT_DBC   = -72
SETTLE_CORNER   = "ss_hot"
SETTLE_LIMIT_S  = 200e-9
SETTLE_BAND     = 2.5e-4        # fraction of the step
NOISE_CORNER    = "tt_temp_85"
NOISE_FILE      = "noise_density.raw"

COLORS = {"tt": "#1f77b4", "ss_hot": "#d62728", "ss_cold": "#9467bd", "ff_cold": "#2ca02c"}
SIZE   = (6.4, 3.6)
DPI    = 100


class PlotError(Exception):
    """A run file that a plot needs is missing or garbled."""


# ----------------------------------------------------------------------------
# Run folders
# ----------------------------------------------------------------------------

def corner_folder(run, bench, corner):
    folder = Path(run) / "spec" / bench / corner
    if not folder.is_dir():
        raise PlotError(f"{folder}: no run of the {bench} bench at {corner}")
    return folder


def run_file(run, bench, corner, name):
    path = corner_folder(run, bench, corner) / name
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    return path


def located(path, error):
    """A PlotError naming path, unless the message names it already."""
    message = str(error)
    return PlotError(message if message.startswith(str(path)) else f"{path}: {message}")


def printed(path, name):
    """One figure printed as "name = number" in a log."""
    try:
        figures = read_figures(Path(path).read_text())
    except ValueError as error:
        raise located(path, error) from None
    if name not in figures:
        raise PlotError(f"{path}: no figure {name}")
    return figures[name]


def supply(folder):
    """Supply of a corner's run, from the .param vdd lines of its deck."""
    path = Path(folder) / "run.sp"
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    values = set(re.findall(r"^\.param\s+vdd\s*=\s*(\S+)\s*$", path.read_text(), re.M | re.I))
    if len(values) != 1:
        raise PlotError(f"{path}: expected one supply in .param vdd lines, found {sorted(values)}")
    try:
        vdd = float(values.pop())
    except ValueError:
        raise PlotError(f"{path}: supply is not a number") from None
    if not 0 < vdd < 10:
        raise PlotError(f"{path}: supply of {vdd} V")
    return vdd


def parameters(run, corner):
    path = run_file(run, "model", corner, "model_params.json")
    try:
        found, written = model.load(path)
    except model.ModelError as error:
        raise PlotError(str(error)) from None
    if written != corner:
        raise PlotError(f"{path}: parameters are of corner {written!r}, not {corner}")
    return found


# ----------------------------------------------------------------------------
# Readers
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Spectrum:
    frequency: np.ndarray       # Hz
    level_dbfs: np.ndarray
    figures: dict               # thd_dbc, sndr_db, enob


def read_spectrum(run, corner=SPECTRUM_CORNER):
    """Output spectrum of the model's 4096-point tone record at one corner."""
    fitted = parameters(run, corner)
    try:
        samples = spectra.record(fitted)
        figures = spectra.figures(samples)
    except (model.ModelError, ValueError) as error:
        raise PlotError(f"model at {corner}: {error}") from None
    amplitude = 2 * np.abs(np.fft.rfft(samples - samples.mean())) / len(samples)
    amplitude = amplitude[1:len(samples) // 2]
    frequency = np.arange(1, len(samples) // 2) * model.SAMPLE_RATE / len(samples)
    level = 20 * np.log10(np.maximum(amplitude / spectra.AMPLITUDE, 1e-12))
    return Spectrum(frequency, level, figures)


def read_thd(run):
    """THD in dBc of the transistors and of the model, by corner."""
    found = {}
    for corner in CORNERS:
        transistors = printed(run_file(run, "thd", corner, "post.log"), "thd_dbc")
        modelled = printed(run_file(run, "model", corner, "command.log"), "thd_dbc")
        found[corner] = (transistors, modelled)
    return found


@dataclass(frozen=True)
class Hold:
    time: np.ndarray            # s from the phi2 rise
    error: np.ndarray           # V, output less the held value
    step: float                 # V
    settle: float               # s
    held: float                 # V


def read_settling(run, corner=SETTLE_CORNER):
    """The measured full-scale hold of the settle bench that settles last."""
    folder = corner_folder(run, "settle", corner)
    path = folder / "settle.dat"
    vdd = supply(folder)
    try:
        data, edges, _, _ = held_record(path, vdd)
        first = lead_in(data)
        t = data["time"]
        output = data["v(outp)"] - data["v(outn)"]
        windows = hold_windows(data, edges[first:], vdd)
        if len(windows) < 2:
            raise ValueError(f"only {len(windows)} measured hold phases")
        settles = [settling_time(t, output, start, end, SETTLE_BAND) for start, end in windows]
    except ValueError as error:
        raise located(path, error) from None

    worst = int(np.argmax(settles))
    start, end = windows[worst]
    inside = (t > start) & (t < end)
    time = np.concatenate(([start], t[inside], [end]))
    values = np.interp(time, t, output)
    return Hold(time=time - start, error=values - values[-1], step=abs(values[-1] - values[0]),
                settle=settles[worst], held=float(values[-1]))


@dataclass(frozen=True)
class Loop:
    frequency: np.ndarray       # Hz
    gain: np.ndarray            # complex
    phase_margin_deg: float
    crossover_hz: float


def read_loop_gain(run):
    """Differential hold-loop gain of the stb bench, by corner."""
    found = {}
    for corner in CORNERS:
        path = run_file(run, "stb", corner, "stb.dat")
        try:
            data = read_wrdata(path, scale="frequency")
            gain = injected(data, "dm")
            result = margin(data["frequency"], gain)
        except KeyError as error:
            raise PlotError(f"{path}: vector {error} missing") from None
        except ValueError as error:
            raise located(path, error) from None
        found[corner] = Loop(data["frequency"], gain, result.phase_margin_deg, result.crossover_hz)
    return found


def read_raw(path):
    """Vector names and values of an ngspice ASCII raw file of one real plot.

    Names are returned in file order with any repeats kept, and the values
    as an array with a row for each point and a column for each vector.
    """
    path = Path(path)
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    try:
        names, points, number = raw_header(lines, path)
    except ValueError as error:
        raise PlotError(str(error)) from None
    count = len(names)
    if number >= len(lines) or lines[number] != "Values:":
        raise PlotError(f"{path}: no Values section after {count} variables")

    # values, each point led by its index and followed by a blank line
    body = [(place + 1, line) for place, line in enumerate(lines) if place > number and line.strip()]
    if len(body) != count * points:
        raise PlotError(f"{path}: {len(body)} value lines, {count * points} expected")
    values = np.empty(count * points)
    for offset, (place, line) in enumerate(body):
        fields = line.split()
        if offset % count == 0:
            if len(fields) != 2 or fields[0] != str(offset // count):
                raise PlotError(f"{path}: line {place} does not start point {offset // count}: {line!r}")
            fields = fields[1:]
        if len(fields) != 1:
            raise PlotError(f"{path}: line {place} is not one value: {line!r}")
        try:
            values[offset] = float(fields[0])
        except ValueError:
            raise PlotError(f"{path}: line {place} has no number: {line!r}") from None
    if not np.all(np.isfinite(values)):
        raise PlotError(f"{path}: a value is not finite")
    return names, values.reshape(points, count)


def device_densities(names, values, tolerance=0.01):
    """Output noise power density of each device (V^2/Hz) against frequency.

    Sources are summed in power by device and device totals dropped, as
    pirsh.noise.device_powers does for the integrated noise. A source name
    printed twice (PSP gives two flicker sources one name) counts both. The
    sum must equal onoise_spectrum at every frequency within tolerance.
    """
    if names[0] != "frequency":
        raise PlotError(f"the first vector is {names[0]!r}, not frequency")
    frequency = values[:, 0]
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise PlotError("frequency is not positive and increasing")
    spectrum = [column for column, name in enumerate(names) if name == "onoise_spectrum"]
    if len(spectrum) != 1:
        raise PlotError(f"{len(spectrum)} onoise_spectrum vectors, one expected")
    total = values[:, spectrum[0]] ** 2

    # power of each source
    sources = {}
    for column, name in enumerate(names):
        if name.startswith("onoise_") and name != "onoise_spectrum":
            sources[name[7:]] = sources.get(name[7:], 0.0) + values[:, column] ** 2
    if not sources:
        raise PlotError("no noise source in the file")

    # owners by the longest name that prefixes a source before an underscore
    prefixes = {name[:index] for name in sources for index, letter in enumerate(name) if letter == "_"}
    devices = {}
    for name, power in sources.items():
        if name in prefixes:
            continue
        owners = [name[:index] for index, letter in enumerate(name)
                  if letter == "_" and name[:index] in sources]
        device = owners[-1] if owners else name
        devices[device] = devices.get(device, 0.0) + power

    summed = sum(devices.values())
    worst = int(np.argmax(np.abs(summed - total) / np.maximum(total, 1e-300)))
    if abs(summed[worst] - total[worst]) > tolerance * total[worst]:
        raise PlotError(f"sources sum to {summed[worst] ** 0.5:.4g} V/rtHz at "
                        f"{frequency[worst]:.4g} Hz, onoise_spectrum is {total[worst] ** 0.5:.4g}")
    return frequency, total, devices


@dataclass(frozen=True)
class Noise:
    frequency: np.ndarray       # Hz
    total: np.ndarray           # V/rtHz
    groups: dict                # group: V/rtHz


def read_noise_density(run, corner=NOISE_CORNER):
    """Output noise density of the noise bench by device group at one corner.

    Devices are grouped by the rules of pirsh.noise, the extracted
    core's by the nets of its devices.
    """
    path = run_file(run, "noise", corner, NOISE_FILE)
    cells = run_file(run, "noise", corner, "cells.spice")
    names, values = read_raw(path)
    try:
        frequency, total, devices = device_densities(names, values)
    except PlotError as error:
        raise located(path, error) from None
    try:
        known = core_groups(devices, cells.read_text())
    except ValueError as error:
        raise PlotError(f"{cells}: {error}") from None
    powers = group_powers(devices, GROUPS, known=known)
    groups = {name: np.sqrt(np.broadcast_to(power, frequency.shape)) for name, power in powers.items()}
    return Noise(frequency, np.sqrt(total), groups)


@dataclass(frozen=True)
class Offsets:
    modelled: np.ndarray        # V at codes 0 to 63
    measured: dict              # code: V


def read_offsets(run):
    """Held output offset against trim code, model and transistors, by corner."""
    found = {}
    for corner in CORNERS:
        fitted = parameters(run, corner)
        modelled = np.array([model.trimmed_offset(fitted, code)
                             for code in range(CODE_COUNT)])

        folder = corner_folder(run, "trimrange", corner)
        path = folder / "trimrange.dat"
        try:
            readings, _ = code_readings(path, supply(folder), len(REACH_CODES), REACH_HOLDS)
        except ValueError as error:
            raise located(path, error) from None
        if None in readings:
            read = sum(reading is not None for reading in readings)
            raise PlotError(f"{path}: only {read} held samples of the {len(REACH_CODES)} codes")
        measured = dict(zip(REACH_CODES, readings))
        found[corner] = Offsets(modelled, measured)
    return found


# ----------------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------------

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({
        "font.size": 8, "axes.titlesize": 9, "axes.labelsize": 8, "legend.fontsize": 7,
        "axes.grid": True, "grid.color": "0.88", "grid.linewidth": 0.6,
        "lines.linewidth": 1.2, "axes.spines.top": False, "axes.spines.right": False,
        "legend.frameon": False,
    })
    return plt


def figure(rows=1, sharex=False):
    plt = pyplot()
    return plt, *plt.subplots(rows, 1, figsize=SIZE, dpi=DPI, sharex=sharex, layout="constrained")


def save(plt, fig, path):
    fig.savefig(path, dpi=DPI)
    plt.close(fig)


def plot_spectrum(spectrum, path):
    plt, fig, axes = figure()
    axes.plot(spectrum.frequency / 1e3, spectrum.level_dbfs, color=COLORS["tt"], linewidth=0.7)
    axes.set_xlim(0, spectrum.frequency[-1] / 1e3)
    axes.set_ylim(-160, 5)
    axes.set_xlabel("Frequency (kHz)")
    axes.set_ylabel("Output (dBFS)")
    axes.set_title(f"Model output spectrum at {SPECTRUM_CORNER}, "
                   f"{spectra.POINTS} points, {model.SAMPLE_RATE / 1e6:g} MS/s")
    figures = spectrum.figures
    axes.text(0.02, 0.96, f"THD {figures['thd_dbc']:.1f} dBc\nSNDR {figures['sndr_db']:.1f} dB\n"
              f"ENOB {figures['enob']:.2f} bits", transform=axes.transAxes, va="top",
              bbox={"facecolor": "white", "edgecolor": "0.7", "linewidth": 0.6})
    save(plt, fig, path)


def plot_thd(thd, path):
    plt, fig, axes = figure()
    position = np.arange(len(CORNERS))
    axes.plot(position - 0.08, [thd[corner][0] for corner in CORNERS], "o",
              color="#1f77b4", label="Transistors, extracted core")
    axes.plot(position + 0.08, [thd[corner][1] for corner in CORNERS], "s",
              color="#ff7f0e", fillstyle="none", label="Model")
    axes.axhline(THD_LIMIT_DBC, color="0.3", linestyle="--", linewidth=1)
    axes.text(len(CORNERS) - 0.55, THD_LIMIT_DBC + 1, f"limit {THD_LIMIT_DBC} dBc",
              ha="right", va="bottom", color="0.3")
    values = [value for pair in thd.values() for value in pair] + [THD_LIMIT_DBC]
    axes.set_ylim(math.floor(min(values) / 10) * 10 - 5, math.ceil(max(values) / 10) * 10 + 5)
    axes.set_xticks(position, CORNERS)
    axes.set_xlim(-0.5, len(CORNERS) - 0.5)
    axes.set_xlabel("Corner")
    axes.set_ylabel("THD (dBc)")
    axes.set_title("THD, 3.6 Vpp differential, tone at bin 31 of a 64-point record at 2 MS/s")
    axes.legend(loc="upper left")
    save(plt, fig, path)


def plot_settling(hold, path):
    plt, fig, axes = figure()
    relative = np.maximum(np.abs(hold.error) / hold.step * 100, 1e-5)
    axes.semilogy(hold.time * 1e9, relative, color=COLORS[SETTLE_CORNER])
    axes.axhline(SETTLE_BAND * 100, color="0.3", linestyle="--", linewidth=1)
    axes.text(hold.time[-1] * 1e9, SETTLE_BAND * 100 * 1.3, f"band {SETTLE_BAND * 100:g} %",
              ha="right", va="bottom", color="0.3")
    axes.axvline(SETTLE_LIMIT_S * 1e9, color="0.3", linestyle="--", linewidth=1)
    axes.text(SETTLE_LIMIT_S * 1e9 + 2, 30, f"limit {SETTLE_LIMIT_S * 1e9:.0f} ns",
              ha="left", va="top", color="0.3")
    axes.axvline(hold.settle * 1e9, color=COLORS[SETTLE_CORNER], linestyle=":", linewidth=1)
    axes.text(hold.settle * 1e9 - 2, 30, f"settled at {hold.settle * 1e9:.1f} ns",
              ha="right", va="top", color=COLORS[SETTLE_CORNER])
    axes.set_xlim(0, hold.time[-1] * 1e9)
    axes.set_ylim(1e-4, max(200, 2 * relative.max()))
    axes.set_xlabel("Time from phi2 rise (ns)")
    axes.set_ylabel("|Error| (% of step)")
    axes.set_title(f"Hold of a full-scale sample ({hold.held:+.3f} V), extracted core at {SETTLE_CORNER}")
    save(plt, fig, path)


def plot_loop_gain(loops, path):
    plt, fig, (magnitude, phase) = figure(rows=2, sharex=True)
    for corner in CORNERS:
        loop = loops[corner]
        label = f"{corner}, PM {loop.phase_margin_deg:.1f} deg"
        magnitude.semilogx(loop.frequency, 20 * np.log10(np.abs(loop.gain)),
                           color=COLORS[corner], label=label)
        phase.semilogx(loop.frequency, np.degrees(np.unwrap(np.angle(loop.gain))),
                       color=COLORS[corner])
    magnitude.axhline(0, color="0.3", linewidth=0.8)
    phase.axhline(-180, color="0.3", linewidth=0.8)
    magnitude.set_ylabel("Loop gain (dB)")
    phase.set_ylabel("Phase (deg)")
    phase.set_xlabel("Frequency (Hz)")
    phase.set_yticks([0, -90, -180, -270])
    magnitude.set_title("Differential hold-loop gain")
    magnitude.legend(loc="lower left", ncols=2)
    save(plt, fig, path)


def plot_noise_density(noise, path, share=0.01):
    """Total and the groups that carry at least share of the integrated power."""
    plt, fig, axes = figure()
    widths = np.diff(noise.frequency)
    integrated = {name: float(np.sum((density[1:] ** 2 + density[:-1] ** 2) / 2 * widths))
                  for name, density in noise.groups.items()}
    whole = sum(integrated.values())
    shown = sorted((name for name in integrated if integrated[name] >= share * whole),
                   key=lambda name: -integrated[name])
    axes.loglog(noise.frequency, noise.total * 1e9, color="black", linewidth=1.6, label="total")
    for name in shown:
        axes.loglog(noise.frequency, noise.groups[name] * 1e9, linewidth=1,
                    label=name.replace("_", " "))
    axes.set_xlim(noise.frequency[0], noise.frequency[-1])
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Output noise (nV/$\\sqrt{Hz}$)")
    corner, _, temperature = NOISE_CORNER.partition("_temp_")
    axes.set_title(f"Differential output noise in hold by device group, {corner} at {temperature} C")
    axes.legend(loc="upper left", bbox_to_anchor=(1.0, 1.0), title=f"{share * 100:g} % or more",
                title_fontsize=7)
    save(plt, fig, path)


def plot_offsets(offsets, path):
    plt, fig, axes = figure()
    codes = np.arange(CODE_COUNT)
    for corner in CORNERS:
        found = offsets[corner]
        axes.plot(codes, found.modelled * 1e3, color=COLORS[corner], linewidth=1, label=corner)
        measured = sorted(found.measured)
        axes.plot(measured, [found.measured[code] * 1e3 for code in measured], "o",
                  color=COLORS[corner], fillstyle="none", markersize=6)
    axes.plot([], [], "o", color="0.3", fillstyle="none", label="transistors")
    axes.axhline(0, color="0.3", linewidth=0.8)
    axes.set_xlim(-1, CODE_COUNT)
    axes.set_xticks([0, 8, 16, 24, 32, 40, 48, 56, 63])
    axes.set_xlabel("Trim code")
    axes.set_ylabel("Held output offset (mV)")
    axes.set_title("Held output offset against trim code, model (lines) and transistors (circles)")
    axes.legend(loc="upper right", ncols=5)
    save(plt, fig, path)


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

PLOTS = [
    ("spectrum.png",      read_spectrum,      plot_spectrum),
    ("thd_corners.png",   read_thd,           plot_thd),
    ("settling.png",      read_settling,      plot_settling),
    ("loop_gain.png",     read_loop_gain,     plot_loop_gain),
    ("noise_density.png", read_noise_density, plot_noise_density),
    ("offset_code.png",   read_offsets,       plot_offsets),
]


def main(arguments):
    if len(arguments) != 2:
        raise SystemExit("usage: python3 -m pirsh.plots RUN_FOLDER OUTPUT_FOLDER")
    run, output = Path(arguments[0]), Path(arguments[1])
    if not (run / "spec").is_dir():
        raise SystemExit(f"plots: {run} holds no signoff run (no spec folder)")
    output.mkdir(parents=True, exist_ok=True)

    # A plot that cannot be made is removed, so no plot of an older run is left beside the new ones.
    failed = []
    for name, reader, plotter in PLOTS:
        try:
            plotter(reader(run), output / name)
        except PlotError as error:
            (output / name).unlink(missing_ok=True)
            failed.append(name)
            print(f"plots: {name} not made: {error}", file=sys.stderr)
        else:
            print(f"wrote {output / name}")
    if failed:
        raise SystemExit(f"plots: {len(failed)} of {len(PLOTS)} plots not made ({', '.join(failed)})")


if __name__ == "__main__":
    main(sys.argv[1:])
