# ============================================================================
# ramp_table.py   slow supply ramp result as a document table
# ============================================================================

import re
import sys
import textwrap
from pathlib import Path

# figure, description and unit, in the order of the table
ROWS = (
    ("ready_us", "time from 90 % of the ramp until the held output CM stays within 5 mV of vcm", "us"),
    ("cm_settled_32_mv", "held output CM error at the end of the record", "mV"),
    ("level_32_mv", "held differential output, input rising with the supply to +900 mV", "mV"),
    ("level_error_mv", "held output error against the input where it was sampled", "mV"),
    ("supply_ua", "supply current over the last clock period", "uA"),
)

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def read_figures(text):
    """Figures printed as "name = number", one a line, in a post log.

    A name printed twice, or a value that is not a finite number, raises.
    """
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise ValueError(f"figure {name} has no number: {value!r}") from None
        if number != number or number in (float("inf"), float("-inf")):
            raise ValueError(f"figure {name} is not finite: {value!r}")
        if name in figures:
            raise ValueError(f"figure {name} is printed twice")
        figures[name] = number
    return figures


def table(figures, run):
    """The document, from the figures and a sentence naming the run."""
    missing = [name for name, _, _ in ROWS if name not in figures]
    if missing:
        raise ValueError(f"figures {missing} missing from the run")
    width = max(len(text) for _, text, _ in ROWS)
    rule = f"{'=' * width}  {'=' * 10}  {'=' * 4}"
    lines = [
        "========================================",
        "pirsh start-up from a slow supply ramp",
        "========================================",
        "",
        "1. Slow ramp at tt",
        "==================",
        "",
    ]
    lines += textwrap.wrap(
        "The supply rises from zero to 3.3 V in 100 us at tt and 27 C, with vcm, the clock "
        "and the trim pins (code 32) following it through their source resistance and ibias "
        "present from the start. The held level and the supply current are read at the last "
        f"clock edge of the record, 10 us after the ramp passes 90 %. {run} The table below "
        "lists its figures, all from the schematics.", 76)
    lines += [
        "",
        rule,
        f"{'Figure':<{width}}  {'Value':>10}  Unit",
        rule,
    ]
    for name, text, unit in ROWS:
        lines.append(f"{text:<{width}}  {figures[name]:>10.3f}  {unit}")
    lines.append(rule)
    return "\n".join(lines) + "\n"


def failure(reason, run):
    """The document for a run that gave no figures."""
    lines = [
        "========================================",
        "pirsh start-up from a slow supply ramp",
        "========================================",
        "",
        "1. Slow ramp at tt",
        "==================",
        "",
    ]
    lines += textwrap.wrap(f"The slow supply ramp at tt gave no figures. {run} It failed "
                           f"with: {reason}", 76)
    return "\n".join(lines) + "\n"


def main(arguments):
    """Write the table, or the failure of the run, and fail with the run.

    The arguments are the post log, the output, the sentence naming the
    run, and optionally the log of the signoff command, whose verdict on the
    startup row explains a run that left no post log.
    """
    if len(arguments) not in (3, 4):
        raise SystemExit("usage: python3 -m pirsh.ramp_table POST_LOG OUTPUT RUN_SENTENCE [SIM_LOG]")
    log, output, run = (Path(arguments[0]), Path(arguments[1]), arguments[2])
    try:
        if not log.is_file():
            raise ValueError(f"no post log at {log}")
        text = table(read_figures(log.read_text()), run)
    except ValueError as error:
        reason = str(error)
        ending = log.read_text().strip().splitlines()[-1:] if log.is_file() else []
        if ending:
            reason += f" (the log ends with {ending[0].strip()})"
        if len(arguments) == 4 and Path(arguments[3]).is_file():
            verdicts = [line.strip() for line in Path(arguments[3]).read_text().splitlines()
                        if line.startswith("row startup,")]
            if verdicts:
                reason += f" ({verdicts[0]})"
        output.write_text(failure(reason, run))
        raise SystemExit(f"run recorded as failed: {reason}") from None
    output.write_text(text)


if __name__ == "__main__":
    main(sys.argv[1:])
