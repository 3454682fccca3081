# ============================================================================
# test_extracted.py   merging the fingers of an extracted netlist
# ============================================================================

import pytest

from pirsh.extracted import drop_small_capacitors, merge_fingers, open_gates, transistor

CASE = "tests/cases/fingers_extracted.spice"


def devices(text):
    found = {}
    for line in text.splitlines():
        parsed = transistor(line.strip()) if line[:1] in "xX" else None
        if parsed:
            found[parsed[0]] = parsed
    return found


def test_parallel_fingers_merge_with_their_sums():
    text, read, written = merge_fingers(open(CASE).read())
    assert (read, written) == (5, 3)
    merged = devices(text)["X0"]
    assert merged[1] == ["d", "g", "s", "s"]
    parameters = merged[3]
    assert float(parameters["w"]) == pytest.approx(20e-6)
    assert parameters["ng"] == "2"
    # X1 lies the other way round, so its drain area adds to the source
    assert float(parameters["ad"]) == pytest.approx(6e-12)
    assert float(parameters["as"]) == pytest.approx(5e-12)
    assert float(parameters["pd"]) == pytest.approx(16e-6)
    assert float(parameters["ps"]) == pytest.approx(14e-6)


def test_other_lengths_and_nets_stay_apart():
    found = devices(merge_fingers(open(CASE).read())[0])
    assert set(found) == {"X0", "X2", "X4"}
    assert found["X2"][3]["l"] == "1u" and found["X2"][3]["ng"] == "1"
    assert found["X4"][1] == ["d", "g", "vdd", "s"]


def test_shorted_dummy_dropped_and_the_rest_kept():
    text = merge_fingers(open(CASE).read())[0]
    assert "X3 " not in text
    assert "X5 d s cap_cmim l=16u w=16u" in text
    assert "Cw0 d g 1.5f" in text
    assert text.index("X0 ") < text.index(".ends cell")


def test_garbled_value_fails():
    text = open(CASE).read().replace("ad=3p", "ad=3q")
    with pytest.raises(ValueError, match="3q"):
        merge_fingers(text)


def test_missing_width_fails():
    text = open(CASE).read().replace(" w=10u l=1u", " l=1u")
    with pytest.raises(ValueError, match="no w"):
        merge_fingers(text)


def test_unclosed_subcircuit_fails():
    text = open(CASE).read().replace(".ends cell\n", "")
    with pytest.raises(ValueError, match=".ends"):
        merge_fingers(text)


# ----------------------------------------------------------------------------
# core opened at its input gates
# ----------------------------------------------------------------------------

OPEN_CASE = """* two cells
.subckt amp vdd vss sump sumn outp outn
X1 outp sump tail vdd sg13_hv_pmos w=4u l=0.5u ng=1
X2 outn sumn tail vdd sg13_hv_pmos w=4u l=0.5u ng=1
X3 sump sump vss vss sg13_hv_nmos w=1u l=1u ng=1
C1 outp sump 0.78f
C2 sumn vss 10f
.ends amp
.subckt other a b
X9 a sump b b sg13_hv_nmos w=1u l=1u ng=1
.ends other
"""


def test_only_gates_move_to_the_new_ports():
    text, moved = open_gates(OPEN_CASE, "amp", {"sump": "gatep", "sumn": "gaten"}, "amp_opened")
    assert moved == {"sump": 2, "sumn": 1}
    lines = text.splitlines()
    assert lines[0] == ".subckt amp_opened vdd vss sump sumn outp outn gatep gaten"
    assert lines[-1] == ".ends amp_opened"
    found = devices(text)
    assert found["X1"][1] == ["outp", "gatep", "tail", "vdd"]
    assert found["X2"][1] == ["outn", "gaten", "tail", "vdd"]
    # a drain on the net stays, the gate moves
    assert found["X3"][1] == ["sump", "gatep", "vss", "vss"]
    # wiring and the other cell are untouched or left out
    assert "C1 outp sump 0.78f" in lines and "C2 sumn vss 10f" in lines
    assert "X9" not in found


def test_net_without_a_gate_fails():
    with pytest.raises(ValueError, match="no gate on outp"):
        open_gates(OPEN_CASE, "amp", {"sump": "gatep", "outp": "gateo"}, "amp_opened")


def test_missing_or_unclosed_subcircuit_fails():
    with pytest.raises(ValueError, match="no subcircuit"):
        open_gates(OPEN_CASE, "core", {"sump": "gatep"}, "core_opened")
    with pytest.raises(ValueError, match="not closed"):
        open_gates(OPEN_CASE.replace(".ends amp\n", ""), "amp", {"sump": "gatep"}, "amp_opened")


# ----------------------------------------------------------------------------
# capacitors under the floor
# ----------------------------------------------------------------------------

SMALL_CASE = """.subckt cell a b
C1 a b 9.9e-18
C2 a vss 10.1e-18
C3 b vss 0.005f
C4 a b 2f
X1 a b cap_cmim w=1u l=1u
.ends cell
"""


def test_capacitors_under_ten_attofarad_go():
    text, dropped = drop_small_capacitors(SMALL_CASE)
    assert dropped == 2
    names = [line.split()[0] for line in text.splitlines() if line[:1] in "CX"]
    assert names == ["C2", "C4", "X1"]


def test_garbled_capacitor_value_fails():
    with pytest.raises(ValueError, match="not read"):
        drop_small_capacitors(SMALL_CASE.replace("2f", "2ff"))
