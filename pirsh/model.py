# ============================================================================
# model.py   behavioural model of the pirsh sample-and-hold driver
# ============================================================================
#
# One held sample at a time, differential volts throughout:
#
#   tracking   vs   = vin(ts) - tau(vin/2) * dvin/dt(ts)
#              The charge on Cs lags the source by the delay tau of the whole
#              input path, which changes with the level on each side (the
#              input TG's Ron, its junctions and the well diode). ts is the
#              instant at which phi1e opens the summing nodes.
#   hold       vo + e(vo) / beta = (Cs / Cf) * vs,   e(v) = integral 0..v du / A(u)
#              Charge balance on the summing nodes, with e the OTA's input
#              that holds the output at vo and A its incremental DC gain
#              against output level. beta = Cf / (Cs + Cf + Cp).
#   settling   vo(T) = vo - sign(vo) * min(|vo|, SR tau_c) * r(T - t_slew)
#              The output slews at SR from the reset level until it is within
#              SR tau_c of its target (tau_c = 1 / wc), and then settles as the
#              closed hold loop with crossover wc and phase margin PM, whose
#              normalised step error is r(t). T is the hold window.
#   offset     vos(code) = vos(0) + sum over set bits k of w_k
#              The trim DAC is bit-additive, as the production procedure takes it.
#   noise      sampled kT/C, 2 k T (Cs + Cf + Cp) / Cf^2, and the OTA's hold
#              noise, each a seeded normal draw per held sample.
#
# Every parameter has a name, a unit and the block run it comes from. The
# model bench (bench/model_run.py) fits them at each corner and writes them
# as JSON, which load() reads back for the records too long for CI.

import json
import math
from dataclasses import dataclass, fields
from pathlib import Path

import numpy as np

from pirsh.trim import TRIM_BITS, code_bits

BOLTZMANN = 1.380649e-23
SAMPLE_RATE = 2e6


class ModelError(Exception):
    """A parameter of the model is missing, garbled or out of its range."""


# ----------------------------------------------------------------------------
# parameters
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Parameters:
    """Parameters of one corner. Tables are tuples over their level."""

    track_level_v:  tuple    # level of each side about vcm
    track_delay_s:  tuple    # delay of the sampled charge behind the source
    ron_ohm:        tuple    # input TG on-resistance at each level
    gain_level_v:   tuple    # held differential output
    gain_db:        tuple    # OTA incremental DC gain at that output
    cs_f:           float    # sampling capacitor, each side
    cf_f:           float    # feedback capacitor, each side
    cp_f:           float    # summing-node parasitic, each side
    ugf_hz:         float    # crossover of the differential hold loop
    pm_deg:         float    # its phase margin
    slew_v_per_s:   float    # differential slew rate of a full-scale step
    hold_s:         float    # hold window, phi2 rising to clk rising
    offset_zero_v:  float    # held output offset at trim code 0
    weights_v:      tuple    # offset step of each trim bit, bit 0 first
    noise_ota_v:    float    # OTA noise of the held output, rms
    kelvin:         float    # temperature

    # unit and block run of each parameter
    UNITS = {
        "track_level_v": ("V", "model_track"), "track_delay_s": ("s", "model_track"),
        "ron_ohm": ("ohm", "model_track"),
        "gain_level_v": ("V", "model_gain"), "gain_db": ("dB", "model_gain"),
        "cs_f": ("F", "noise"), "cf_f": ("F", "noise"), "cp_f": ("F", "noise"),
        "ugf_hz": ("Hz", "stb"), "pm_deg": ("deg", "stb"),
        "slew_v_per_s": ("V/s", "model_step"), "hold_s": ("s", "model_step"),
        "offset_zero_v": ("V", "model_step"), "weights_v": ("V", "model_step"),
        "noise_ota_v": ("V", "noise"), "kelvin": ("K", "noise"),
    }

    def __post_init__(self):
        for field in fields(self):
            value = getattr(self, field.name)
            values = value if isinstance(value, tuple) else (value,)
            try:
                ok = len(values) > 0 and all(math.isfinite(float(v)) for v in values)
            except (TypeError, ValueError):
                ok = False
            if not ok:
                raise ModelError(f"parameter {field.name} is not a finite number: {value!r}")
        for levels, values in (("track_level_v", "track_delay_s"), ("track_level_v", "ron_ohm"),
                               ("gain_level_v", "gain_db")):
            a, b = getattr(self, levels), getattr(self, values)
            if len(a) < 2 or len(a) != len(b):
                raise ModelError(f"{values} needs one value for each of at least two "
                                 f"{levels}, got {len(b)} for {len(a)}")
            if np.any(np.diff(a) <= 0):
                raise ModelError(f"{levels} must rise")
        if len(self.weights_v) != TRIM_BITS:
            raise ModelError(f"weights_v needs {TRIM_BITS} bits, got {len(self.weights_v)}")
        for name in ("cs_f", "cf_f", "ugf_hz", "slew_v_per_s", "hold_s", "kelvin"):
            if getattr(self, name) <= 0:
                raise ModelError(f"parameter {name} must be positive")
        if self.cp_f < 0 or self.noise_ota_v < 0 or min(self.track_delay_s) < 0:
            raise ModelError("cp_f, noise_ota_v and track_delay_s may not be negative")
        if not 0 < self.pm_deg <= 90:
            raise ModelError(f"pm_deg {self.pm_deg} outside 0..90")

    @property
    def beta(self):
        return self.cf_f / (self.cs_f + self.cf_f + self.cp_f)

    @property
    def ktc_v(self):
        """Sampled kT/C of the held differential output, rms."""
        return math.sqrt(2 * BOLTZMANN * self.kelvin * (self.cs_f + self.cf_f + self.cp_f)) / self.cf_f

    def listing(self):
        """(name, unit, block run, value) of each parameter."""
        return [(f.name, *self.UNITS[f.name], getattr(self, f.name)) for f in fields(self)]


def save(parameters, path, corner):
    """Write the parameters of one corner as JSON, each with its unit and run."""
    entries = {name: {"unit": unit, "run": run,
                      "value": list(value) if isinstance(value, tuple) else value}
               for name, unit, run, value in parameters.listing()}
    Path(path).write_text(json.dumps({"corner": corner, "parameters": entries}, indent=1) + "\n")


def load(path):
    """Parameters of one corner from save(); a missing or garbled entry raises."""
    try:
        data = json.loads(Path(path).read_text())
        entries = data["parameters"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise ModelError(f"{path}: no parameters ({error})") from None
    values = {}
    for field in fields(Parameters):
        entry = entries.get(field.name)
        if not isinstance(entry, dict) or "value" not in entry:
            raise ModelError(f"{path}: parameter {field.name} is missing")
        unit = Parameters.UNITS[field.name][0]
        if entry.get("unit") != unit:
            raise ModelError(f"{path}: {field.name} is in {entry.get('unit')!r}, not {unit}")
        value = entry["value"]
        if isinstance(value, list):
            value = tuple(value)
        values[field.name] = value
    return Parameters(**values), data.get("corner")


# ----------------------------------------------------------------------------
# tracking
# ----------------------------------------------------------------------------

def tracked(p, vin, slope):
    """Differential voltage sampled on Cs for input vin rising at slope (V/s)."""
    delay = np.interp(np.asarray(vin) / 2, p.track_level_v, p.track_delay_s)
    return vin - delay * slope


# ----------------------------------------------------------------------------
# hold
# ----------------------------------------------------------------------------

def input_error(p, vout):
    """OTA input e(vout) that holds the differential output at vout.

    e is the integral of 1 / A over the output level, with 1 / A interpolated
    linearly between the levels of the gain table and held at its ends.
    """
    grid = np.linspace(-2 * max(abs(p.gain_level_v[0]), abs(p.gain_level_v[-1])),
                       2 * max(abs(p.gain_level_v[0]), abs(p.gain_level_v[-1])), 4001)
    inverse = np.interp(grid, p.gain_level_v, 10 ** (-np.asarray(p.gain_db) / 20))
    integral = np.concatenate([[0], np.cumsum((inverse[1:] + inverse[:-1]) / 2 * np.diff(grid))])
    integral -= np.interp(0.0, grid, integral)
    vout = np.asarray(vout, dtype=float)
    if np.any(np.abs(vout) > grid[-1]):
        raise ModelError(f"output {np.max(np.abs(vout)):.3f} V beyond the gain table")
    return np.interp(vout, grid, integral)


def hold(p, sampled):
    """Held output that balances the charge of sampled on the summing nodes."""
    target = p.cs_f / p.cf_f * np.asarray(sampled, dtype=float)
    vout = target
    for _ in range(20):
        update = target - input_error(p, vout) / p.beta
        if np.all(np.abs(update - vout) < 1e-12):
            return update
        vout = update
    raise ModelError("the charge balance of the hold phase did not converge")


# ----------------------------------------------------------------------------
# settling
# ----------------------------------------------------------------------------

def step_error(p, t):
    """Normalised error of the closed hold loop at t after a linear step.

    The loop gain is wc' / s / (1 + s / p2), with p2 = wc tan(PM) and wc' set
    so that its crossover is at wc. At a margin of 90 deg it is one pole and
    the error is exp(-wc t).
    """
    t = np.maximum(np.asarray(t, dtype=float), 0.0)
    wc = 2 * math.pi * p.ugf_hz
    if p.pm_deg >= 90 - 1e-9:
        return np.exp(-wc * t)
    p2 = wc * math.tan(math.radians(p.pm_deg))
    k = wc * math.sqrt(1 + (wc / p2) ** 2)
    wn = math.sqrt(k * p2)
    zeta = p2 / (2 * wn)
    if abs(zeta - 1) < 1e-9:
        return np.exp(-wn * t) * (1 + wn * t)
    if zeta < 1:
        wd = wn * math.sqrt(1 - zeta ** 2)
        return np.exp(-zeta * wn * t) * (np.cos(wd * t) + zeta / math.sqrt(1 - zeta ** 2) * np.sin(wd * t))
    root = math.sqrt(zeta ** 2 - 1)
    s1, s2 = -wn * (zeta - root), -wn * (zeta + root)
    return (s2 * np.exp(s1 * t) - s1 * np.exp(s2 * t)) / (s2 - s1)


def slew_time(p, step):
    """Time spent slewing on a step from the reset level, and the error left then."""
    linear = p.slew_v_per_s / (2 * math.pi * p.ugf_hz)
    size = np.abs(np.asarray(step, dtype=float))
    return np.maximum(size - linear, 0) / p.slew_v_per_s, np.minimum(size, linear)


def settled(p, target, window=None):
    """Output at the end of the hold window, for a target reached from the reset level."""
    window = p.hold_s if window is None else window
    t_slew, left = slew_time(p, target)
    return target - np.sign(target) * left * step_error(p, window - t_slew)


def settling_time(p, step, tolerance):
    """Time from the start of the hold to settle within tolerance (a fraction of step)."""
    t_slew, left = slew_time(p, step)
    bound = tolerance * abs(step) / left
    grid = np.arange(0, 2e-6, 1e-11)
    outside = np.nonzero(np.abs(step_error(p, grid)) > bound)[0]
    linear = grid[outside[-1] + 1] if len(outside) else 0.0
    return float(t_slew + linear)


# ----------------------------------------------------------------------------
# offset and records
# ----------------------------------------------------------------------------

def trimmed_offset(p, code):
    """Held output offset at a trim code, from code 0 and the bit weights."""
    bits = code_bits(code)[::-1]                    # bit 0 first
    return p.offset_zero_v + sum(w for w, bit in zip(p.weights_v, bits) if bit)


def held_sample(p, vin, slope, code=32, rng=None):
    """Held differential output of one sample, noise drawn from rng when given."""
    sampled = tracked(p, vin, slope)
    out = settled(p, hold(p, sampled)) + trimmed_offset(p, code)
    if rng is not None:
        out = out + rng.normal(0, p.ktc_v, np.shape(out)) + rng.normal(0, p.noise_ota_v, np.shape(out))
    return out


def tone_record(p, points, tone_bin, amplitude=1.8, phase=0.3, code=32, rng=None):
    """Held samples of a coherent tone of amplitude (differential peak volts)."""
    if not 0 < tone_bin < points / 2:
        raise ModelError(f"tone bin {tone_bin} outside 1..{points // 2 - 1}")
    omega = 2 * math.pi * tone_bin * SAMPLE_RATE / points
    t = np.arange(points) / SAMPLE_RATE
    vin = amplitude * np.sin(omega * t + phase)
    slope = amplitude * omega * np.cos(omega * t + phase)
    return held_sample(p, vin, slope, code=code, rng=rng)
