# ============================================================================
# datasheet.py   datasheet tables from a signoff run
# ============================================================================
#
# python3 -m pirsh.datasheet RUN_FOLDER OUTPUT_FOLDER SOURCE
#
# Writes the specification table (datasheet_spec.rst) and the model's
# parameters at each corner (datasheet_model.rst) from the figures of a
# signoff run, for the datasheet to include.

import csv
import math
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from pirsh.crossings import limit_text
from pirsh.ramp_table import read_figures

CONFIGS = ["signoff/pirsh.limits.toml", "signoff/pirsh.toml"]
CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold"]

# which netlist or method decides the figures of each bench
SOURCES = {
    "thd": "extracted", "settle": "extracted", "stb": "extracted", "trim": "extracted",
    "trimrange": "extracted", "power": "extracted", "function": "extracted",
    "startup": "extracted", "plates": "extracted", "swing": "extracted",
    "noise": "estimate", "model": "model", "ron": "extracted", "clkgen": "extracted",
}


class DatasheetError(ValueError):
    """A row, a figure or a run file is missing or garbled."""


@dataclass(frozen=True)
class Row:
    name: str
    figure: str
    about: str
    unit: str
    low: float | None
    high: float | None
    stretch: bool


# ----------------------------------------------------------------------------
# rows and figures
# ----------------------------------------------------------------------------

def read_rows(paths):
    """Every [[spec]] row of the configurations, in order."""
    rows = []
    for path in paths:
        try:
            data = tomllib.loads(Path(path).read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise DatasheetError(f"{path}: {error}") from None
        for spec in data.get("spec", []):
            if "min" not in spec and "max" not in spec:
                raise DatasheetError(f"{path}: row {spec.get('name')} has no bound")
            rows.append(Row(name=spec["name"], figure=spec["figure"], about=spec.get("about", ""),
                            unit=spec.get("unit", ""), low=spec.get("min"), high=spec.get("max"),
                            stretch=bool(spec.get("stretch", False))))
    return rows


def read_values(path):
    """Figures of each row of a signoff run as (where, value) pairs."""
    values = {}
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
                raise DatasheetError(f"{path}: no row, where and value columns")
            for line in reader:
                try:
                    value = float(line["value"])
                except (TypeError, ValueError):
                    raise DatasheetError(f"{path}: row {line['row']} at {line['where']} "
                                         f"has no number: {line['value']!r}") from None
                if not math.isfinite(value):
                    raise DatasheetError(f"{path}: row {line['row']} is not finite")
                values.setdefault(line["row"], []).append((line["where"], value))
    except OSError as error:
        raise DatasheetError(f"{path}: {error}") from None
    return values


def margin(row, value):
    """Distance of value inside its nearer bound; negative when missed."""
    distances = []
    if row.low is not None:
        distances.append(value - row.low)
    if row.high is not None:
        distances.append(row.high - value)
    return min(distances)


def worst(row, found):
    """The (where, value) with the least margin."""
    if not found:
        return None
    return min(found, key=lambda item: margin(row, item[1]))


# ----------------------------------------------------------------------------
# tables
# ----------------------------------------------------------------------------

def list_table(header, lines, widths):
    text = [".. list-table::", "   :header-rows: 1", f"   :widths: {' '.join(map(str, widths))}", ""]
    for cells in [header] + lines:
        text.append(f"   * - {cells[0]}")
        text.extend(f"     - {cell}" for cell in cells[1:])
    return "\n".join(text) + "\n"


def spec_table(rows, values):
    """The specification table: limit, worst figure, where, margin and source."""
    lines = []
    for row in rows:
        bench = row.figure.split(".")[0]
        source = SOURCES.get(bench)
        if source is None:
            raise DatasheetError(f"row {row.name}: no source known for bench {bench}")
        pick = worst(row, values.get(row.name, []))
        name = f"{row.name} (stretch)" if row.stretch else row.name
        if pick is None:
            lines.append([name, limit_text(row.low, row.high), "not measured", "", "", row.unit, source])
            continue
        where, value = pick
        lines.append([name, limit_text(row.low, row.high), f"{value:g}", where, f"{margin(row, value):.3g}",
                      row.unit, source])
    return list_table(["Row", "Limit", "Worst", "Where", "Margin", "Unit", "Source"], lines,
                      [22, 18, 10, 14, 9, 7, 10])


MODEL_FIGURES = [
    ("thd_dbc",             "THD, 64-point record, noise off",           "dBc"),
    ("thd_transistors_dbc", "THD of the transistors, same record",       "dBc"),
    ("thd_error_db",        "model THD less transistor THD, magnitude",  "dB"),
    ("settle_ns",           "settling of a 1.8 V step to 0.025 %",       "ns"),
    ("step_settle_ns",      "the same, transistors (model_step run)",    "ns"),
    ("track_delay_mid_ps",  "tracking delay at vcm",                     "ps"),
    ("track_delay_span_ps", "its span over the swing",                   "ps"),
    ("ron_mid_ohm",         "input TG Ron at vcm",                       "ohm"),
    ("ron_span_ohm",        "its span over the swing",                   "ohm"),
    ("gain_mid_db",         "OTA gain at 0 V output",                    "dB"),
    ("gain_full_scale_db",  "OTA gain at +-1.8 V output",                "dB"),
    ("beta",                "feedback factor Cf / (Cs + Cf + Cp)",       ""),
    ("ugf_mhz",             "hold-loop crossover",                       "MHz"),
    ("pm_deg",              "hold-loop phase margin",                    "deg"),
    ("slew_v_per_us",       "slew rate, 20 to 70 % of a 1.8 V step",     "V/us"),
    ("hold_ns",             "hold window",                               "ns"),
    ("offset_zero_mv",      "offset at trim code 0",                     "mV"),
    ("weight0_mv",          "trim bit 0 weight",                         "mV"),
    ("weight5_mv",          "trim bit 5 weight",                         "mV"),
    ("offset_mid_mv",       "offset at code 32",                         "mV"),
    ("noise_ota_uv",        "OTA hold noise, corner temperature",        "uV"),
    ("noise_ktc_uv",        "sampled kT/C",                              "uV"),
]


def model_table(run):
    """Model figures and parameters at each corner, from the model bench's logs."""
    figures = {}
    for corner in CORNERS:
        path = Path(run) / "spec" / "model" / corner / "command.log"
        try:
            figures[corner] = read_figures(path.read_text())
        except (OSError, ValueError) as error:
            raise DatasheetError(f"{path}: {error}") from None
    lines = []
    for name, words, unit in MODEL_FIGURES:
        cells = []
        for corner in CORNERS:
            if name in figures[corner]:
                cells.append(f"{figures[corner][name]:g}")
            elif name.startswith(("thd_transistors", "thd_error")) and corner != "tt":
                cells.append("")
            else:
                raise DatasheetError(f"model bench at {corner} printed no {name}")
        lines.append([words, unit] + cells)
    return list_table(["Figure", "Unit"] + CORNERS, lines, [40, 8, 10, 10, 10, 10])


def main(arguments):
    if len(arguments) != 3:
        raise SystemExit("usage: python3 -m pirsh.datasheet RUN_FOLDER OUTPUT_FOLDER SOURCE")
    run, output, source = arguments
    note = f".. Generated by make datasheet (pirsh/datasheet.py) from the {source}.\n\n"
    try:
        spec = spec_table(read_rows(CONFIGS), read_values(Path(run) / "spec" / "values.csv"))
        parameters = model_table(run)
    except DatasheetError as error:
        raise SystemExit(f"datasheet: {error}") from None
    Path(output, "datasheet_spec.rst").write_text(note + spec)
    Path(output, "datasheet_model.rst").write_text(note + parameters)


if __name__ == "__main__":
    main(sys.argv[1:])
