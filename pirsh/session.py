# ============================================================================
# session.py   ngspice runs of a command bench, in its own folder
# ============================================================================
#
# A command bench (the trim procedure, the model's block runs) writes its own
# decks. Each deck includes the corner's header and the cells' netlist that
# signoff hands over, and then the text of a bench deck or the bench's own
# lines. ngspice runs in the bench's folder, finds the project's include files
# through its source path and loads the kit's compiled device models.

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]

# ngspice's error lines, not figures such as stb_cm_error_mv
ERROR = re.compile(r"^\s*error\b|\berror:|simulation\(s\) aborted", re.IGNORECASE | re.MULTILINE)


class SessionError(Exception):
    """An ngspice run of a command bench could not be made or failed."""


def kit_models(pdk_root):
    """The kit's compiled device models that every run loads."""
    if not pdk_root:
        raise SessionError("PDK_ROOT is not set, so the kit's compiled models cannot be found")
    folder = Path(pdk_root) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    missing = [name for name in OSDI if not (folder / name).is_file()]
    if missing:
        raise SessionError(f"{folder} lacks {', '.join(missing)}")
    return [folder / name for name in OSDI]


def prepare(folder):
    """Make folder ready for runs: models to load and the project on the source path."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    lines = [f"osdi {path}" for path in kit_models(os.environ.get("PDK_ROOT"))]
    lines.append(f"setcs sourcepath = ( $sourcepath '{ROOT}' )")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
    return folder


def compose(title, header, netlist, body):
    """A deck: its title, the corner's header, the cells, then the bench's lines."""
    return f"{title}\n.include {header}\n.include {netlist}\n{body.rstrip()}\n"


def bench_deck(path, header, netlist):
    """A bench deck of the project, its title kept, with header and cells included."""
    lines = Path(path).read_text().splitlines()
    if not lines or not lines[0].strip():
        raise SessionError(f"{path} has no title line")
    return compose(lines[0], header, netlist, "\n".join(lines[1:]))


def run(folder, name, deck):
    """Run one deck in folder as NAME.sp and return what ngspice printed.

    The printed text is also kept in NAME.log. A non-zero exit or an error
    line raises, so a failed run never yields figures.
    """
    folder = Path(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder,
                            capture_output=True, text=True)
    text = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(text)
    if result.returncode != 0 or ERROR.search(result.stdout):
        raise SessionError(f"run {name} failed in ngspice, see {folder / name}.log")
    return text


def start(folder, name, deck):
    """Start one deck in the background; finish() waits for it."""
    folder = Path(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    out = open(folder / f"{name}.log", "w")
    err = open(folder / f"{name}.err", "w")
    process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder,
                               stdout=out, stderr=err, text=True)
    return process, (out, err), folder / name


def stop(started):
    """End a run from start() that is no longer wanted."""
    process, files, _ = started
    process.kill()
    process.wait()
    for handle in files:
        handle.close()


def finish(started):
    """Wait for a run from start() and return what it printed, or raise.

    As in run(), a non-zero exit or an error line on its output raises.
    """
    process, files, stem = started
    code = process.wait()
    for handle in files:
        handle.close()
    printed = stem.with_suffix(".log").read_text()
    if code != 0 or ERROR.search(printed):
        raise SessionError(f"run {stem.name} failed in ngspice, see {stem}.log and {stem}.err")
    return printed + stem.with_suffix(".err").read_text()
