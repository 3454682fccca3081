# ============================================================================
# test_ramp_table.py   slow-ramp table from a post log
# ============================================================================

import pytest

from pirsh.ramp_table import main, read_figures, table

LOG = """code 32: ready 0.600 us, settled CM -0.689 mV, held +0.89968 V for +0.90000 V
cm_settled_32_mv = 0.689
level_32_mv = 899.681
supply_ua = 759.05
level_error_mv = 0.319
ready_us = 0.600
"""

RUN = "It was made by make startup-slow at commit 0123abc."


def test_reads_every_figure():
    figures = read_figures(LOG)
    assert figures == {"cm_settled_32_mv": 0.689, "level_32_mv": 899.681,
                       "supply_ua": 759.05, "level_error_mv": 0.319, "ready_us": 0.6}


def test_table_rows_carry_their_own_values():
    text = table(read_figures(LOG), RUN)
    rows = {line.split("  ")[0].strip(): line.split() for line in text.splitlines()}
    ready = rows["time from 90 % of the ramp until the held output CM stays within 5 mV of vcm"]
    supply = rows["supply current over the last clock period"]
    assert ready[-2:] == ["0.600", "us"]
    assert supply[-2:] == ["759.050", "uA"]
    assert RUN in text.replace("\n", " ")


def test_garbled_logs_fail():
    with pytest.raises(ValueError):
        table(read_figures(LOG.replace("supply_ua = 759.05\n", "")), RUN)
    with pytest.raises(ValueError):
        read_figures(LOG + "supply_ua = 760.1\n")
    with pytest.raises(ValueError):
        read_figures(LOG.replace("0.319", "nan"))
    with pytest.raises(ValueError):
        read_figures(LOG.replace("0.319", "0.3.19"))


def test_main_writes_the_table(tmp_path):
    log = tmp_path / "post.log"
    log.write_text(LOG)
    output = tmp_path / "table.rst"
    main([str(log), str(output), RUN])
    assert "899.681" in output.read_text()
    with pytest.raises(SystemExit):
        main([str(log)])


def test_main_records_a_failed_run(tmp_path):
    output = tmp_path / "table.rst"
    with pytest.raises(SystemExit):
        main([str(tmp_path / "missing.log"), str(output), RUN])
    assert "gave no figures" in output.read_text()
    log = tmp_path / "post.log"
    log.write_text("ValueError: last sample is still outside +-0.005 (0.87)\n")
    with pytest.raises(SystemExit):
        main([str(log), str(output), RUN])
    text = output.read_text().replace("\n", " ")
    assert "ready_us" in text and "still outside" in text


def test_main_quotes_the_verdict_of_a_run_that_timed_out(tmp_path):
    output = tmp_path / "table.rst"
    sim = tmp_path / "sim.log"
    sim.write_text("row startup_level, not measured: 1 of 1 runs gave no value\n"
                   "row startup, not measured: ngspice had not finished after 60 minutes\n")
    with pytest.raises(SystemExit):
        main([str(tmp_path / "missing.log"), str(output), RUN, str(sim)])
    text = output.read_text().replace("\n", " ")
    assert "had not finished after 60 minutes" in text
    assert "startup_level" not in text
