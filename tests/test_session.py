# ============================================================================
# test_session.py   decks and kit models of the command benches
# ============================================================================

import pytest

from pirsh import session


def test_kit_models_need_pdk_root():
    with pytest.raises(session.SessionError, match="PDK_ROOT"):
        session.kit_models(None)
    with pytest.raises(session.SessionError, match="PDK_ROOT"):
        session.kit_models("")


def test_kit_models_need_every_file(tmp_path):
    folder = tmp_path / "ihp-sg13g2/libs.tech/ngspice/osdi"
    folder.mkdir(parents=True)
    for name in session.OSDI[:-1]:
        (folder / name).write_text("")
    with pytest.raises(session.SessionError, match=session.OSDI[-1]):
        session.kit_models(str(tmp_path))
    (folder / session.OSDI[-1]).write_text("")
    assert [path.name for path in session.kit_models(str(tmp_path))] == session.OSDI


def test_bench_deck_keeps_title_and_includes_first(tmp_path):
    deck = tmp_path / "b.sp"
    deck.write_text("my bench\nVdd vdd 0 1\n.end\n")
    text = session.bench_deck(deck, "/h.spice", "/c.spice").splitlines()
    assert text == ["my bench", ".include /h.spice", ".include /c.spice", "Vdd vdd 0 1", ".end"]


def test_bench_deck_needs_a_title(tmp_path):
    deck = tmp_path / "b.sp"
    deck.write_text("\nVdd vdd 0 1\n")
    with pytest.raises(session.SessionError, match="title"):
        session.bench_deck(deck, "/h.spice", "/c.spice")


@pytest.mark.parametrize("text, failed", [
    ("stb_cm_error_mv = 0.15\nnoise_ota_uv = 112\n", False),
    ("Error: no such vector v(x)\n", True),
    ("doAnalyses: TRAN:  Timestep too small\nrun simulation(s) aborted\n", True),
    ("  error on line 12 : unknown model\n", True),
    ("Warning: singular matrix: check node x, Error: bad\n", True),
])
def test_error_lines_are_told_from_figures(text, failed):
    assert bool(session.ERROR.search(text)) == failed


def test_a_started_run_can_be_stopped(tmp_path, monkeypatch):
    # a stand-in for ngspice that would run for a minute
    fake = tmp_path / "bin"
    fake.mkdir()
    (fake / "ngspice").write_text("#!/bin/sh\nsleep 60\n")
    (fake / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake}:/usr/bin:/bin")
    started = session.start(tmp_path, "long", "title\n.end\n")
    session.stop(started)
    assert started[0].returncode is not None
