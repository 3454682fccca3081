# ============================================================================
# crossings.py   results and table of the corner-crossing runs
# ============================================================================

import csv
import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from pirsh.waveform import read_wrdata

TABLE_HEADER  = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
NOT_MEASURED  = "not measured"


# ----------------------------------------------------------------------------
# configuration
# ----------------------------------------------------------------------------

def read_config(path, root="."):
    """A configuration with its included files, lists of tables joined.

    Include paths are taken from the project root, as signoff takes them.
    """
    path = Path(root) / path
    if not path.is_file():
        raise ValueError(f"{path}: no such configuration")
    with open(path, "rb") as handle:
        config = tomllib.load(handle)
    includes = config.pop("include", [])
    if isinstance(includes, str):
        includes = [includes]
    for include in includes:
        for key, value in read_config(include, root).items():
            if isinstance(value, list) and isinstance(config.get(key, []), list):
                config[key] = value + config.get(key, [])
            elif key not in config:
                config[key] = value
    return config


def limit_text(low, high):
    """A row's bounds in words, as signoff's table gives them."""
    bounds = []
    if low is not None:
        bounds.append(f"at least {low:g}")
    if high is not None:
        bounds.append(f"at most {high:g}")
    return ", ".join(bounds)


@dataclass(frozen=True)
class Row:
    name: str
    bench: str
    label: str
    unit: str
    low: float = None
    high: float = None
    stretch: bool = False

    @property
    def limit(self):
        return limit_text(self.low, self.high)


def bench_rows(config, bench):
    """Rows of the configuration whose figure the bench prints, in order."""
    rows = []
    for spec in config.get("spec", []):
        if spec["figure"].split(".")[0] != bench:
            continue
        rows.append(Row(name=spec["name"], bench=bench,
                        label=spec.get("about", spec["name"]),
                        unit=spec.get("unit", ""), low=spec.get("min"),
                        high=spec.get("max"), stretch=spec.get("stretch", False)))
    if not rows:
        raise ValueError(f"no row of the configuration reads bench {bench!r}")
    return rows


def corner_of(config, name):
    matches = [corner for corner in config.get("corner", []) if corner["name"] == name]
    if len(matches) != 1:
        raise ValueError(f"corner {name!r} is defined {len(matches)} times")
    return matches[0]


# ----------------------------------------------------------------------------
# signoff's result files
# ----------------------------------------------------------------------------

def read_values(path):
    """spec/values.csv as a dict from row name to its (where, value, unit, netlist)."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != VALUES_HEADER:
        raise ValueError(f"{path}: header is not {','.join(VALUES_HEADER)}")

    values = {}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(VALUES_HEADER):
            raise ValueError(f"{path}: line {number} has {len(fields)} fields")
        name, where, text, unit, netlist = fields
        try:
            value = float(text)
        except ValueError:
            raise ValueError(f"{path}: line {number} has no number ({text!r})") from None
        if not math.isfinite(value) or not netlist:
            raise ValueError(f"{path}: line {number} is incomplete")
        values.setdefault(name, []).append((where, value, unit, netlist))
    return values


def read_table(path):
    """spec/table.md as a list of dicts keyed by its column names."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    lines = [line.strip() for line in path.read_text().splitlines() if line.strip()]

    def cells(line, number):
        if not (line.startswith("|") and line.endswith("|")):
            raise ValueError(f"{path}: line {number} is not a table row")
        return [cell.strip() for cell in line[1:-1].split("|")]

    if len(lines) < 2 or cells(lines[0], 1) != TABLE_HEADER:
        raise ValueError(f"{path}: header is not {' | '.join(TABLE_HEADER)}")
    if set("".join(cells(lines[1], 2))) != {"-"}:
        raise ValueError(f"{path}: line 2 is not the header rule")

    table = []
    for number, line in enumerate(lines[2:], start=3):
        fields = cells(line, number)
        if len(fields) != len(TABLE_HEADER):
            raise ValueError(f"{path}: line {number} has {len(fields)} cells")
        table.append(dict(zip(TABLE_HEADER, fields)))
    return table


def status_of(text):
    """'met', 'missed' or NOT_MEASURED from a status cell of table.md."""
    text = text.removesuffix(" (stretch)")
    if text == NOT_MEASURED:
        return NOT_MEASURED
    for status in ("met", "missed"):
        if text.startswith(f"{status} on the "):
            return status
    raise ValueError(f"unknown status {text!r}")


# ----------------------------------------------------------------------------
# results of one run
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Result:
    row: Row
    status: str
    value: float = None
    where: str = ""
    netlist: str = ""
    note: str = ""

    @property
    def met(self):
        return self.status == "met"


def read_run(folder, rows):
    """Results of one signoff sim run folder for the expected rows.

    Each row must appear in table.md in the configuration's order, and a
    met or missed row must have exactly one value in values.csv.
    """
    folder = Path(folder)
    values = read_values(folder / "spec" / "values.csv")
    table = read_table(folder / "spec" / "table.md")

    labels = [entry["Row"] for entry in table]
    expected = [row.label for row in rows]
    if labels != expected:
        raise ValueError(f"{folder}: table.md rows {labels} are not the expected {expected}")
    unknown = set(values) - {row.name for row in rows}
    if unknown:
        raise ValueError(f"{folder}: values.csv holds rows {sorted(unknown)} of no expected row")

    results = []
    for row, entry in zip(rows, table):
        status = status_of(entry["Status"])
        found = values.get(row.name, [])
        if status == NOT_MEASURED:
            if found:
                raise ValueError(f"{folder}: row {row.name} is not measured but has values")
            results.append(Result(row, NOT_MEASURED, note="signoff measured no value"))
            continue
        if len(found) != 1:
            raise ValueError(f"{folder}: row {row.name} has {len(found)} values, one expected")
        where, value, unit, netlist = found[0]
        if unit != row.unit:
            raise ValueError(f"{folder}: row {row.name} is in {unit!r}, not {row.unit!r}")
        results.append(Result(row, status, value, where, netlist))
    return results


def unread_run(rows, reason):
    """Results of a run whose files could not be read, every row failed."""
    return [Result(row, NOT_MEASURED, note=reason) for row in rows]


def vcm_shift_mv(path, vdd):
    """Time average of v(vcm) above vdd/2 in a wrdata record, in mV."""
    data = read_wrdata(path, ["v(vcm)"])
    t, vcm = data["time"], data["v(vcm)"]
    average = np.sum((vcm[1:] + vcm[:-1]) / 2 * np.diff(t)) / (t[-1] - t[0])
    return float((average - vdd / 2) * 1e3)


def own_result(row, value, where, netlist="schematic"):
    """Result of a project check judged here, outside signoff."""
    inside = ((row.low is None or value >= row.low)
              and (row.high is None or value <= row.high))
    return Result(row, "met" if inside else "missed", value, where, netlist)


# ----------------------------------------------------------------------------
# document
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Run:
    corner: str
    bench: str
    settings: str
    date: str
    commit: str
    results: tuple


def figure_text(result):
    if result.value is None:
        return NOT_MEASURED
    return f"{result.value:.5g}"


def result_text(result):
    if result.status == NOT_MEASURED:
        text = "failed, not measured"
    else:
        text = result.status
    if result.row.stretch:
        text += " (stretch)"
    return text


def misses(runs):
    """Results of binding and project rows that were not met, by run."""
    return [(number, result) for number, run in enumerate(runs, start=1)
            for result in run.results if not result.met and not result.row.stretch]


def list_table(header, widths, rows):
    lines = [".. list-table::", "   :header-rows: 1",
             f"   :widths: {' '.join(str(width) for width in widths)}", ""]
    for cells in [header, *rows]:
        for index, cell in enumerate(cells):
            lines.append(f"   {'*' if index == 0 else ' '} - {cell}")
    return lines


def render(runs, corners, blocks, script):
    """Text of the crossing document from the runs, in run order."""
    out = ["=======================",
           "pirsh corner crossings",
           "=======================",
           "",
           f"This document is written by ``{script}`` from the run folders under",
           "build/crossings. It is regenerated with the circuit, never edited by hand.",
           "",
           "1. Crossings",
           "============",
           "",
           "The corners of the locked limits pair slow process with low supply and",
           "wcs passives, and fast process with high supply and bcs passives. The",
           "crossings below take the other pairings that the specified ranges allow.",
           "They are not in the locked limits, so they are added to a scratch copy of",
           "the configuration for these runs only. hbt follows the process corner",
           "(wcs for ss, bcs for ff), and no HBT is used in the macro.",
           "",
           "The crossing corners are listed below.",
           ""]
    out += list_table(["Corner", "Process", "Supply (V)", "Temperature (C)", "res", "cap", "hbt"],
                      [20, 12, 14, 18, 12, 12, 12],
                      [[f"``{corner['name']}``", corner["process"], f"{corner['vdd']:g}",
                        f"{corner['temp']:g}", corner["res"], corner["cap"], corner["hbt"]]
                       for corner in corners])
    out += ["",
            "Each leaf block's shortest benches are run at every crossing, as listed",
            "below.",
            ""]
    out += list_table(["Block", "Benches", "Note"], [20, 20, 60],
                      [[block, ", ".join(benches) or "none", reason]
                       for block, benches, reason in blocks])
    out += ["",
            "One more run takes the THD bench at ss_cold with vcm 10 mV above vdd/2,",
            "which leaves the upper output swing the least headroom that the vcm",
            "tolerance allows. Its row vcm_shift is the average of vcm at the pin,",
            "read from the run's own record, so it shows that the source moved vcm.",
            "It is less than the source's 10 mV by the drop of the macro's vcm",
            "current across the 1 kohm source impedance.",
            "",
            "2. Runs",
            "=======",
            "",
            "Every figure below comes from one of these runs of ``signoff sim``.",
            ""]
    run_rows = []
    for number, run in enumerate(runs, start=1):
        netlists = sorted({result.netlist for result in run.results if result.netlist})
        run_rows.append([str(number), run.date, run.commit, f"``{run.corner}``", run.bench,
                         run.settings or "none", ", ".join(netlists) or "none read"])
    out += list_table(["Run", "Date (UTC)", "Commit", "Corner", "Bench", "Settings", "Netlist"],
                      [6, 18, 16, 16, 10, 18, 16], run_rows)
    out += ["",
            "3. Results",
            "==========",
            "",
            "Each row is judged by signoff against its limit, except vcm_shift,",
            "which is judged here. A row that sets a condition of its own keeps it at",
            "every crossing (the noise row runs at 85 C), and the Where column shows it.",
            "A figure that could not be measured is a failure.",
            ""]
    result_rows = []
    for number, run in enumerate(runs, start=1):
        for result in run.results:
            result_rows.append([str(number), result.row.name, result.row.limit,
                                figure_text(result), result.row.unit,
                                result.where or f"{run.corner} {run.settings}".strip(),
                                result_text(result)])
    out += list_table(["Run", "Row", "Limit", "Figure", "Unit", "Where", "Result"],
                      [5, 18, 16, 10, 6, 25, 20], result_rows)
    out += ["",
            "4. Misses",
            "=========",
            ""]
    missed = misses(runs)
    if not missed:
        out += ["Every binding and project row was met at every crossing."]
    else:
        out += ["The rows below were missed or could not be measured.", ""]
        out += list_table(["Run", "Corner", "Row", "Figure", "Limit", "Note"],
                          [5, 16, 18, 12, 16, 33],
                          [[str(number), f"``{runs[number - 1].corner}``", result.row.name,
                            figure_text(result) if result.value is None
                            else f"{figure_text(result)} {result.row.unit}".strip(),
                            result.row.limit, result.note or result.status]
                           for number, result in missed])
    return "\n".join(out) + "\n"
