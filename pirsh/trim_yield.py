# ============================================================================
# trim_yield.py   trim yield of 1000 model parts with the trim bench's mismatch
# ============================================================================
#
# python3 -m pirsh.trim_yield RUN_FOLDER OUTPUT.rst OUTPUT.png SOURCE [--parameters PATH]
#
# Reads the weight session of every mismatch sample of the trim bench in a
# signoff run (RUN_FOLDER/spec/trim/tt_sample_*/session1.dat): the offset at
# code 0 and the six bit weights. Fits their mean and sample covariance, draws
# 1000 parts from that multivariate normal, trims each with the production
# procedure (pirsh.trim.trim) on a model tester, and reports how many parts
# end within the specification's limit on the trimmed offset.
#
# The model tester reads a code as the part's bit-additive offset plus the
# mean of 64 held samples of noise (kT/C and the OTA's hold noise of the tt
# model parameters), as a production tester averages 64 held samples per
# code. A part's result is its noise-free bit-additive offset at the code
# the trim wrote. A part the trim cannot serve (TrimError) is a miss.

import argparse
import dataclasses
import math
import os
import re
import sys
import textwrap
from pathlib import Path

import numpy as np

from pirsh import model
from pirsh.records import code_readings
from pirsh.trim import MID_CODE, TRIM_BITS, TrimError, trim, weight_codes

PARTS       = 1000
SEED        = 1             # draws of the parts
NOISE_SEED  = 2             # held-sample noise of the model tester
AVERAGES    = 64            # held samples the tester averages per code
LIMIT_V     = 0.6e-3        # specification's limit on the trimmed |offset|
VDD         = 3.3           # supply of the trim bench at tt
SESSION     = "session1.dat"
SAMPLE_NAME = re.compile(r"^tt_sample_(\d+)$")
NAMES       = ("offset_zero",) + tuple(f"w{bit}" for bit in range(TRIM_BITS))


class StudyError(ValueError):
    """The samples of the study are missing, too few or garbled."""


# ----------------------------------------------------------------------------
# samples of the trim bench
# ----------------------------------------------------------------------------

def read_session(path, vdd=VDD):
    """Offset at code 0 and the six bit weights (V) of one weight session record.

    The record is read as the trim bench reads it, one hold per code. A
    missing, garbled or short record raises StudyError.
    """
    codes = weight_codes()
    try:
        readings, _ = code_readings(path, vdd, len(codes))
    except ValueError as error:
        raise StudyError(f"{path}: {error}") from None
    if None in readings:
        raise StudyError(f"{path}: the record ends before the held samples of all "
                         f"{len(codes)} codes of the weight session")
    readings = np.asarray(readings, dtype=float)
    if not np.all(np.isfinite(readings)):
        raise StudyError(f"{path}: a reading of the weight session is not finite")
    return np.concatenate(([readings[0]], readings[1:] - readings[0]))


def sample_folders(run):
    """Folders of the tt mismatch samples of the trim bench, in sample order."""
    folder = Path(run) / "spec" / "trim"
    if not folder.is_dir():
        raise StudyError(f"no trim bench folder at {folder}")
    found = []
    for entry in folder.iterdir():
        match = SAMPLE_NAME.match(entry.name)
        if match and entry.is_dir():
            found.append((int(match.group(1)), entry))
    return [entry for _, entry in sorted(found)]


def read_samples(run, vdd=VDD):
    """Names and (offset_zero, w0..w5) of every sample, one row each.

    Fewer than two samples, or a sample without its weight session, raises.
    """
    folders = sample_folders(run)
    if len(folders) < 2:
        raise StudyError(f"{len(folders)} tt mismatch samples under {Path(run) / 'spec' / 'trim'}, "
                         "the fit needs at least 2")
    values = np.array([read_session(entry / SESSION, vdd) for entry in folders])
    return [entry.name for entry in folders], values


# ----------------------------------------------------------------------------
# fit and draws
# ----------------------------------------------------------------------------

def fit(values):
    """Mean vector and sample covariance of the rows of values."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 2 or values.shape[1] != 1 + TRIM_BITS:
        raise StudyError(f"expected rows of {1 + TRIM_BITS} values, got shape {values.shape}")
    if values.shape[0] < 2:
        raise StudyError(f"{values.shape[0]} samples, the fit needs at least 2")
    if not np.all(np.isfinite(values)):
        raise StudyError("a sample value is not finite")
    return values.mean(axis=0), np.cov(values, rowvar=False, ddof=1)


def draw_parts(mean, covariance, count=PARTS, seed=SEED):
    """count parts (offset_zero, w0..w5) from the multivariate normal, seeded."""
    return np.random.default_rng(seed).multivariate_normal(mean, covariance, size=count)


# ----------------------------------------------------------------------------
# trim of the model parts
# ----------------------------------------------------------------------------

def part_parameters(parameters, part):
    """The model parameters with one part's offset at code 0 and bit weights."""
    return dataclasses.replace(parameters, offset_zero_v=float(part[0]),
                               weights_v=tuple(float(w) for w in part[1:]))


def noise_sigma(parameters):
    """rms noise of one held sample: sampled kT/C and the OTA's hold noise."""
    return math.hypot(parameters.ktc_v, parameters.noise_ota_v)


class ModelTester:
    """A tester on one model part, averaging AVERAGES noisy held samples per code."""

    def __init__(self, parameters, rng, averages=AVERAGES):
        self.parameters = parameters
        self.rng = rng
        self.averages = averages
        self.sigma = noise_sigma(parameters)
        self.code = None

    def measure(self, codes):
        return [model.trimmed_offset(self.parameters, code)
                + float(np.mean(self.rng.normal(0.0, self.sigma, self.averages)))
                for code in codes]

    def write_code(self, code):
        self.code = code


def trim_parts(parameters, parts, seed=NOISE_SEED, averages=AVERAGES):
    """Written code and true (noise-free) offset of each part; None for a TrimError.

    Returns (codes, offsets, errors): codes and offsets hold None where the
    trim could not serve the part, and errors lists (index, message) of those.
    """
    rng = np.random.default_rng(seed)
    codes, offsets, errors = [], [], []
    for index, part in enumerate(np.asarray(parts, dtype=float)):
        p = part_parameters(parameters, part)
        tester = ModelTester(p, rng, averages)
        try:
            trim(tester)
        except TrimError as error:
            codes.append(None)
            offsets.append(None)
            errors.append((index, str(error)))
            continue
        codes.append(tester.code)
        offsets.append(model.trimmed_offset(p, tester.code))
    return codes, offsets, errors


def offsets_at(parts, code):
    """Bit-additive offset of each part (offset_zero, w0..w5) at one code."""
    bits = np.array([(code >> bit) & 1 for bit in range(TRIM_BITS)], dtype=float)
    parts = np.asarray(parts, dtype=float)
    return parts[:, 0] + parts[:, 1:] @ bits


def hits_within(offsets, limit=LIMIT_V):
    """Parts with |offset| <= limit; a None (TrimError) part is a miss."""
    return sum(1 for value in offsets if value is not None and abs(value) <= limit)


def share_within(offsets, limit=LIMIT_V):
    """Share of parts with |offset| <= limit; a None (TrimError) part is a miss."""
    offsets = list(offsets)
    if not offsets:
        raise StudyError("no parts to count")
    return hits_within(offsets, limit) / len(offsets)


def figures(parts, offsets, limit=LIMIT_V):
    """Figures of the study, offsets in volts, from the parts and their trimmed offsets.

    A None offset is a part the trim could not serve: it is a miss, and the
    worst, mean and sigma of the trimmed offset are over the served parts.
    """
    parts = np.asarray(parts, dtype=float)
    offsets = list(offsets)
    if len(parts) != len(offsets):
        raise StudyError(f"{len(offsets)} trimmed offsets for {len(parts)} parts")
    trimmed = np.array([value for value in offsets if value is not None], dtype=float)
    untrimmed = offsets_at(parts, MID_CODE)
    failed = sum(1 for value in offsets if value is None)
    return {
        "parts": len(offsets),
        "share": share_within(offsets, limit),
        "misses": len(offsets) - hits_within(offsets, limit),
        "trim_errors": failed,
        "worst": float(np.max(np.abs(trimmed))) if trimmed.size else math.nan,
        "trimmed_mean": float(np.mean(trimmed)) if trimmed.size else math.nan,
        "trimmed_sigma": float(np.std(trimmed, ddof=1)) if trimmed.size > 1 else math.nan,
        "untrimmed_mean": float(np.mean(untrimmed)),
        "untrimmed_sigma": float(np.std(untrimmed, ddof=1)),
    }


def study(values, parameters, count=PARTS):
    """Fit, draws, trims and figures of the samples' values."""
    mean, covariance = fit(values)
    parts = draw_parts(mean, covariance, count)
    codes, offsets, errors = trim_parts(parameters, parts)
    return {"mean": mean, "covariance": covariance, "parts": parts, "codes": codes,
            "offsets": offsets, "errors": errors, "figures": figures(parts, offsets)}


# ----------------------------------------------------------------------------
# document and plot
# ----------------------------------------------------------------------------

def render(result, samples, parameters, source, image=None):
    """The reStructuredText document of a study."""
    f = result["figures"]
    mean = result["mean"]
    sigma = np.sqrt(np.diag(result["covariance"]))
    noise = noise_sigma(parameters)
    paragraphs = [
        "This file is generated by ``make yield`` from ``pirsh/trim_yield.py``. "
        f"Source run: {source}. Its figures come from the behavioural model of the "
        "macro at tt, with the mismatch of the transistor trim bench: the offset "
        "at code 0 and the six bit weights read from the weight session of each "
        f"of the run's {samples} tt mismatch samples.",

        f"The mean and sample covariance of those seven values give a multivariate "
        f"normal, from which {f['parts']} parts are drawn (numpy default_rng, seed "
        f"{SEED}). Each part is trimmed by the production procedure "
        "(``pirsh.trim.trim``: a weight session, the bit-additive prediction, a "
        "confirm session on the two best predicted codes) on a model tester. The "
        f"tester reads each code as the mean of {AVERAGES} held samples, as the "
        "production tester averages them: the part's bit-additive offset plus, on "
        f"each held sample, a normal draw of {noise * 1e6:.1f} uV rms (kT/C and the "
        f"OTA's hold noise of the tt model parameters, seed {NOISE_SEED}), so "
        f"{noise / math.sqrt(AVERAGES) * 1e6:.1f} uV rms on each reading. A part's "
        "result is its noise-free bit-additive offset at the code written. A part "
        "the trim cannot serve counts as a miss.",
    ]
    lines = []
    for paragraph in paragraphs:
        lines += textwrap.wrap(paragraph, 76, break_on_hyphens=False) + [""]

    rows = [
        ("parts drawn", f"{f['parts']}", ""),
        (f"parts with trimmed abs(offset) <= {LIMIT_V * 1e3:.1f} mV", f"{f['share'] * 100:.1f}", "%"),
        ("misses, beyond the limit or not served", f"{f['misses']}", ""),
        ("of which the trim could not serve (TrimError)", f"{f['trim_errors']}", ""),
        ("worst trimmed abs(offset)", f"{f['worst'] * 1e3:.3f}", "mV"),
        ("mean of the trimmed offset", f"{f['trimmed_mean'] * 1e3:+.3f}", "mV"),
        ("sigma of the trimmed offset", f"{f['trimmed_sigma'] * 1e3:.3f}", "mV"),
        (f"mean of the untrimmed offset at code {MID_CODE}", f"{f['untrimmed_mean'] * 1e3:+.3f}", "mV"),
        (f"sigma of the untrimmed offset at code {MID_CODE}", f"{f['untrimmed_sigma'] * 1e3:.3f}", "mV"),
    ]
    lines += ["The figures of the 1000 trimmed parts are listed below."
              if f["parts"] == 1000 else
              f"The figures of the {f['parts']} trimmed parts are listed below.", ""]
    lines += _table(("Figure", "Value", "Unit"), rows)
    lines += [""] + textwrap.wrap("The fitted mismatch of the samples, from which the parts "
                                  "are drawn, is listed below.", 76) + [""]
    fit_rows = [("offset at code 0" if name == "offset_zero" else f"weight of bit {name[1:]}",
                 f"{m * 1e3:+.3f}", f"{s * 1e3:.3f}") for name, m, s in zip(NAMES, mean, sigma)]
    lines += _table(("Value", "Mean (mV)", "Sigma (mV)"), fit_rows)
    if image:
        lines += ["", f".. image:: {image}",
                  f"   :alt: histogram of the trimmed offset of {f['parts']} model parts"]
    return "\n".join(lines) + "\n"


def _table(header, rows):
    widths = [max(len(str(row[column])) for row in [header, *rows]) for column in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    def line(row):
        cells = [f"{row[0]:<{widths[0]}}"] + [f"{cell:>{width}}" for cell, width in zip(row[1:], widths[1:])]
        return "  ".join(cells).rstrip()
    return [rule, line(header), rule, *[line(row) for row in rows], rule]


def plot(result, path):
    """Histogram of the trimmed offsets (mV) with the limit, and the untrimmed spread."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    parts = result["parts"]
    trimmed = np.array([value for value in result["offsets"] if value is not None]) * 1e3
    untrimmed = offsets_at(parts, MID_CODE) * 1e3
    limit = LIMIT_V * 1e3

    figure, (left, right) = plt.subplots(1, 2, figsize=(6.4, 3.6), dpi=100,
                                         gridspec_kw={"width_ratios": [1, 1]})
    span = max(np.max(np.abs(untrimmed)), limit) * 1.05
    left.hist(untrimmed, bins=np.linspace(-span, span, 41), color="0.6")
    left.axvspan(-limit, limit, color="tab:red", alpha=0.25, lw=0, label=f"\u00b1{limit:.1f} mV")
    left.legend(fontsize=8, loc="upper right", frameon=False)
    left.set_title(f"untrimmed, code {MID_CODE}, {len(parts)} parts", fontsize=9)
    left.set_xlabel("offset (mV)", fontsize=9)
    left.set_ylabel("parts", fontsize=9)

    edge = max(1.0, np.max(np.abs(trimmed)) * 1.1) if trimmed.size else 1.0
    right.hist(trimmed, bins=np.linspace(-edge, edge, 41), color="tab:blue")
    for x in (-limit, limit):
        right.axvline(x, color="tab:red", lw=1.2, ls="--")
    right.text(limit, right.get_ylim()[1] * 0.97, f" \u00b1{limit:.1f} mV", color="tab:red",
               fontsize=8, va="top")
    right.set_title(f"trimmed, {result['figures']['share'] * 100:.1f} % within "
                    f"\u00b1{limit:.1f} mV", fontsize=9)
    right.set_xlabel("offset (mV)", fontsize=9)
    for axis in (left, right):
        axis.tick_params(labelsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


# ----------------------------------------------------------------------------
# command line
# ----------------------------------------------------------------------------

def main(arguments):
    parser = argparse.ArgumentParser(
        prog="python3 -m pirsh.trim_yield",
        description="Trim yield of model parts with the trim bench's mismatch.")
    parser.add_argument("run", help="signoff run folder, e.g. build/signoff/pirsh")
    parser.add_argument("output_rst")
    parser.add_argument("output_png")
    parser.add_argument("source", help="sentence part naming the run, quoted in the document")
    parser.add_argument("--parameters", help="model parameters at tt "
                        "(default RUN/spec/model/tt/model_params.json)")
    args = parser.parse_args(arguments)

    try:
        names, values = read_samples(args.run)
    except StudyError as error:
        raise SystemExit(f"trim_yield: {error}; run the trim bench first (make signoff)") from None
    path = args.parameters or Path(args.run) / "spec" / "model" / "tt" / "model_params.json"
    try:
        parameters, corner = model.load(path)
    except model.ModelError as error:
        raise SystemExit(f"trim_yield: {error}; run the model bench first (make signoff)") from None
    if corner not in (None, "tt"):
        raise SystemExit(f"trim_yield: {path} holds corner {corner!r}, the study needs tt")

    result = study(values, parameters)
    for output in (args.output_rst, args.output_png):
        Path(output).parent.mkdir(parents=True, exist_ok=True)
    image = os.path.relpath(Path(args.output_png).resolve(), Path(args.output_rst).resolve().parent)
    plot(result, args.output_png)
    Path(args.output_rst).write_text(render(result, len(names), parameters, args.source,
                                            image=Path(image).as_posix()))
    f = result["figures"]
    print(f"{len(names)} samples, {f['parts']} parts: {f['share'] * 100:.1f} % within "
          f"{LIMIT_V * 1e3:.1f} mV, {f['misses']} misses ({f['trim_errors']} trim errors), "
          f"worst {f['worst'] * 1e3:.3f} mV, trimmed {f['trimmed_mean'] * 1e3:+.3f} "
          f"+- {f['trimmed_sigma'] * 1e3:.3f} mV, untrimmed at code {MID_CODE} "
          f"sigma {f['untrimmed_sigma'] * 1e3:.3f} mV")


if __name__ == "__main__":
    main(sys.argv[1:])
