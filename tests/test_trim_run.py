# ============================================================================
# test_trim_run.py   kit models and code sources of the trim bench
# ============================================================================

import importlib.util

import pytest

from pirsh.trim import TrimError

spec = importlib.util.spec_from_file_location("trim_run", "bench/trim_run.py")
trim_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(trim_run)


def test_kit_models_need_pdk_root():
    with pytest.raises(TrimError, match="PDK_ROOT"):
        trim_run.kit_models(None)
    with pytest.raises(TrimError, match="PDK_ROOT"):
        trim_run.kit_models("")


def test_kit_models_need_every_file(tmp_path):
    folder = tmp_path / "ihp-sg13g2/libs.tech/ngspice/osdi"
    folder.mkdir(parents=True)
    for name in trim_run.OSDI[:-1]:
        (folder / name).write_text("")
    with pytest.raises(TrimError, match=trim_run.OSDI[-1]):
        trim_run.kit_models(str(tmp_path))
    (folder / trim_run.OSDI[-1]).write_text("")
    assert [path.name for path in trim_run.kit_models(str(tmp_path))] == trim_run.OSDI


def test_code_sources_follow_the_lead_in():
    tester = object.__new__(trim_run.SimulatedTester)
    tester.vdd = 3.0
    lines = tester.trim_sources([0, 32]).splitlines()
    # trim5 steps from 0 to vdd one period after the lead-in
    assert lines[10] == ("Vtrim5  t5  0  pwl(0 0 {(lead_in+1)*period+50n-1n} 0 "
                         "{(lead_in+1)*period+50n} 3)")
    assert lines[0].endswith("pwl(0 0 {(lead_in+1)*period+50n-1n} 0 {(lead_in+1)*period+50n} 0)")
