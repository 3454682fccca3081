# ============================================================================
# test_trim_run.py   code sources of the trim bench
# ============================================================================

import importlib.util

spec = importlib.util.spec_from_file_location("trim_run", "bench/trim_run.py")
trim_run = importlib.util.module_from_spec(spec)
spec.loader.exec_module(trim_run)


def test_code_sources_follow_the_lead_in():
    tester = object.__new__(trim_run.SimulatedTester)
    tester.vdd = 3.0
    lines = tester.trim_sources([0, 32]).splitlines()
    # trim5 steps from 0 to vdd one period after the lead-in
    assert lines[10] == ("Vtrim5  t5  0  pwl(0 0 {(lead_in+1)*period+50n-1n} 0 "
                         "{(lead_in+1)*period+50n} 3)")
    assert lines[0].endswith("pwl(0 0 {(lead_in+1)*period+50n-1n} 0 {(lead_in+1)*period+50n} 0)")
