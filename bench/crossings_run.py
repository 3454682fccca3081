# ============================================================================
# crossings_run.py   block benches at the corner crossings
# ============================================================================

import os
import subprocess
import sys
from datetime import datetime, timezone
from pathlib import Path

from pirsh.crossings import (Row, Run, bench_rows, corner_of, misses, own_result,
                             read_config, read_run, render, unread_run, vcm_shift_mv)

CONFIG   = "signoff/pirsh.toml"
BUILD    = Path("build/crossings")
SCRATCH  = BUILD / "pirsh.toml"
DOCUMENT = Path("doc/crossings.rst")
SIGNOFF  = os.environ.get("SIGNOFF", "signoff")

# ----------------------------------------------------------------------------
# Crossings and benches
# ----------------------------------------------------------------------------

CROSSINGS = [
    {"name": "ff_hot_low",  "process": "ff", "vdd": 2.97, "temp": 85,
     "res": "bcs", "cap": "bcs", "hbt": "bcs"},
    {"name": "ss_cold_bcs", "process": "ss", "vdd": 2.97, "temp": -20,
     "res": "bcs", "cap": "bcs", "hbt": "wcs"},
    {"name": "ff_cold_wcs", "process": "ff", "vdd": 3.63, "temp": -20,
     "res": "wcs", "cap": "wcs", "hbt": "bcs"},
]

BLOCKS = [
    ("pirsh_core", ["stb", "swing", "noise"],
     "The three static benches of the core take seconds each, so all are run "
     "rather than one."),
    ("pirsh_sampler", ["ron"], "Input TG on-resistance over the swing."),
    ("pirsh_clkgen", ["clkgen"], "Phase timing into the sampler's switches."),
    ("pirsh_bias", [], "No bench of its own. It biases the core in every core bench."),
]

# Only vcm moves, so the input common mode stays at vdd/2. The bottom-plate
# short in hold keeps the OTA input at vcm whatever the input common mode.
VCM_CORNER = "ss_cold"
VCM_SHIFT  = 0.01
VCM_ROW    = Row(name="vcm_shift", bench="thd", label="average of vcm above vdd/2 at the pin",
                 unit="mV", low=8, high=12)


def scratch_config():
    lines = ["# Scratch configuration of the crossing runs, written by",
             "# bench/crossings_run.py. CI never reads it.", "",
             f'include = "{CONFIG}"']
    for corner in CROSSINGS:
        lines += ["", "[[corner]]"]
        for key, value in corner.items():
            text = f'"{value}"' if isinstance(value, str) else f"{value:g}"
            lines.append(f"{key:<7} = {text}")
    SCRATCH.parent.mkdir(parents=True, exist_ok=True)
    SCRATCH.write_text("\n".join(lines) + "\n")
    subprocess.run([SIGNOFF, "validate", str(SCRATCH)], check=True)


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], check=True,
                          capture_output=True, text=True).stdout.strip()
    changed = subprocess.run(["git", "status", "--porcelain", "--", "circuit", "bench",
                              "signoff", "pirsh", "Makefile"],
                             check=True, capture_output=True, text=True).stdout.strip()
    return f"{head} with local changes" if changed else head


def now():
    return datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M")


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

class Sim:
    def __init__(self, corner, bench, folder, settings=""):
        self.corner, self.bench, self.settings = corner, bench, settings
        self.folder = BUILD / folder / bench
        self.log = BUILD / folder / f"{bench}.log"
        self.process = None

    def start(self):
        self.date = now()
        self.log.parent.mkdir(parents=True, exist_ok=True)
        command = [SIGNOFF, "sim", str(SCRATCH), self.bench, "--corner", self.corner,
                   "-j", "1", "--out", str(self.folder)]
        if self.settings:
            command += ["--at", self.settings]
        print(" ".join(command), flush=True)
        self.handle = open(self.log, "w")
        self.process = subprocess.Popen(command, stdout=self.handle, stderr=subprocess.STDOUT)

    def wait(self):
        code = self.process.wait()
        self.handle.close()
        if code:
            print(f"signoff sim exited with {code}, see {self.log}", flush=True)

    def results(self, config):
        rows = bench_rows(config, self.bench)
        try:
            return read_run(self.folder, rows)
        except ValueError as error:
            return unread_run(rows, f"results not read: {error}")


def vcm_result(sim, config):
    vdd = corner_of(config, sim.corner)["vdd"]
    records = sorted((sim.folder / "spec" / "thd").glob("*/thd.dat"))
    where = f"{sim.corner} {sim.settings}"
    if len(records) != 1:
        return unread_run([VCM_ROW], f"{len(records)} thd records found, one expected")[0]
    try:
        shift = vcm_shift_mv(records[0], vdd)
    except ValueError as error:
        return unread_run([VCM_ROW], f"record not read: {error}")[0]
    return own_result(VCM_ROW, shift, where)


def main():
    scratch_config()
    config = read_config(SCRATCH)
    revision = commit()

    # thd runs beside the static benches, so at most two ngspice runs at once
    vcm_high = Sim(VCM_CORNER, "thd", f"{VCM_CORNER}_vcm_high", f"vcm_shift={VCM_SHIFT:g}")
    vcm_high.start()
    static = [Sim(corner["name"], bench, corner["name"])
              for corner in CROSSINGS for block, benches, reason in BLOCKS for bench in benches]
    for sim in static:
        sim.start()
        sim.wait()
    vcm_high.wait()

    runs = []
    for sim in [*static, vcm_high]:
        results = sim.results(config)
        if sim is vcm_high:
            results.append(vcm_result(sim, config))
        runs.append(Run(sim.corner, sim.bench, sim.settings, sim.date, revision, tuple(results)))

    DOCUMENT.write_text(render(runs, CROSSINGS, BLOCKS, "make crossings"))
    missed = misses(runs)
    total = sum(1 for run in runs for result in run.results if not result.row.stretch)
    print(f"crossings: {len(missed)} of {total} rows missed or not measured, see {DOCUMENT}")
    for number, result in missed:
        print(f"  run {number} {runs[number - 1].corner} {result.row.name}: "
              f"{result.value} {result.row.unit} {result.note or result.status}")
    return 1 if missed else 0


if __name__ == "__main__":
    sys.exit(main())
