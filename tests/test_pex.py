import json
from pathlib import Path

import pytest

from dumpling_bias import pex
from dumpling_bias.errors import DesignError

CASES = Path(__file__).parent / "cases" / "pex"


def merge(name, tmp_path):
    target = tmp_path / f"{name}.spice"
    counts = pex.run(CASES / f"{name}.spice", target)
    return target.read_text().splitlines(), counts


def instance(lines, name):
    found = [line.split() for line in lines if line.split()[:1] == [name]]
    assert len(found) == 1, f"{name} written {len(found)} times"
    words = found[0]
    return words[1:6], dict(word.split("=") for word in words[6:])


def numbers(parameters):
    return {key: pex.number(value) for key, value in parameters.items()}


# ORIENTATION
def test_tie_keeps_the_first_finger_orientation(tmp_path):
    lines, _ = merge("orientation", tmp_path)
    nets, parameters = instance(lines, "XA1")
    assert nets == ["a", "g", "b", "vss", "sky130_fd_pr__nfet_01v8"]
    assert numbers(parameters) == pytest.approx({"ad": 9, "pd": 90, "as": 6, "ps": 60, "w": 10, "l": 1, "nf": 2})


def test_tie_with_the_swapped_finger_first(tmp_path):
    lines, _ = merge("orientation", tmp_path)
    nets, parameters = instance(lines, "XB1")
    assert nets == ["b", "g", "a", "vdd", "sky130_fd_pr__pfet_01v8"]
    assert numbers(parameters) == pytest.approx({"ad": 9, "pd": 90, "as": 6, "ps": 60, "w": 4, "l": 0.5, "nf": 2})


def test_majority_after_a_swapped_first_finger(tmp_path):
    lines, _ = merge("orientation", tmp_path)
    nets, parameters = instance(lines, "XC1")
    assert nets == ["a", "vss", "b", "vss", "sky130_fd_pr__nfet_01v8"]
    assert numbers(parameters) == pytest.approx({"ad": 4.25, "pd": 25.5, "as": 6.5, "ps": 39, "w": 3, "l": 2, "nf": 3})


def test_majority_before_a_swapped_last_finger(tmp_path):
    lines, _ = merge("orientation", tmp_path)
    nets, parameters = instance(lines, "XD1")
    assert nets == ["a", "vdd", "b", "vdd", "sky130_fd_pr__pfet_01v8"]
    assert numbers(parameters) == pytest.approx({"ad": 4.25, "pd": 25.5, "as": 6.5, "ps": 39, "w": 3, "l": 2, "nf": 3})


def test_merged_instance_stands_where_its_first_finger_stood(tmp_path):
    lines, counts = merge("orientation", tmp_path)
    assert [line.split()[0] for line in lines] == [
        "*", ".subckt", "*", "XA1", "*", "XB1", "*", "XC1", "*", "XD1", ".ends"]
    assert counts == (10, 4, 0, 0)


# FINGERS THAT STAY APART
def test_unequal_fingers_are_not_merged(tmp_path):
    lines, counts = merge("unequal", tmp_path)
    assert lines == (CASES / "unequal.spice").read_text().splitlines()
    assert counts == (12, 12, 0, 0)


def test_fingers_of_two_subcircuits_are_not_merged(tmp_path):
    lines, counts = merge("passthrough", tmp_path)
    assert counts == (4, 2, 3, 0)
    assert [line for line in lines if line.startswith("XN")] == [
        "XN1 top bot vss vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=5.16 as=0.58 ps=5.16 w=2 l=1 nf=2"] * 2


# DUMMIES
def test_shorted_dummies_merge(tmp_path):
    lines, counts = merge("dummies", tmp_path)
    nets, parameters = instance(lines, "XD1")
    assert nets == ["vss", "vss", "vss", "vss", "sky130_fd_pr__nfet_01v8"]
    assert numbers(parameters) == pytest.approx(
        {"ad": 2.465, "pd": 18.45, "as": 139.78, "ps": 1030.12, "w": 15, "l": 8, "nf": 3})
    nets, parameters = instance(lines, "XE1")
    assert nets == ["vdd", "vdd", "vdd", "vdd", "sky130_fd_pr__pfet_01v8"]
    assert numbers(parameters) == pytest.approx(
        {"ad": 0.58, "pd": 5.16, "as": 60.9, "ps": 453.64001, "w": 2, "l": 2, "nf": 2})
    assert "XF1 a vss vss vss sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=1.45 ps=10.58 w=5 l=8" in lines
    assert counts == (6, 3, 0, 0)


# CONTINUATION LINES
def test_continuation_lines_are_joined(tmp_path):
    lines, counts = merge("continuation", tmp_path)
    assert lines == [
        "* statements split over several lines",
        ".subckt continuation a b g vss",
        "XK1 a g b vss sky130_fd_pr__nfet_01v8 ad=2 pd=4 as=6 ps=8 w=10 l=1 nf=2",
        "* between the parts of XK1",
        "XR1 a b vss sky130_fd_pr__res_high_po_1p41",
        "+ l=17.8",
        "C1 a vss 1.5e-15",
        ".ends continuation",
    ]
    assert counts == (2, 1, 1, 0)


def test_orphan_continuation_fails():
    with pytest.raises(DesignError, match="no statement before it"):
        pex.read(CASES / "orphan_continuation.spice")


# OTHER LINES
def test_other_lines_pass_unchanged_and_in_order(tmp_path):
    lines, _ = merge("passthrough", tmp_path)
    source = (CASES / "passthrough.spice").read_text().splitlines()
    assert [line for line in lines if not line.startswith("XN")] == [
        line for line in source if not line.startswith("XN")]


# NUMBERS
def test_numbers_with_scale_factors():
    assert pex.number("1.03012k") == pytest.approx(1030.12)
    assert pex.number("2meg") == pytest.approx(2e6)
    assert pex.number("1.2f") == pytest.approx(1.2e-15)
    assert pex.number("5M") == pytest.approx(5e-3)
    assert pex.number(".5") == 0.5
    assert pex.number("1e-3") == pytest.approx(1e-3)


@pytest.mark.parametrize("text", ["5x", "5um", "5e", "abc", "", "{w}"])
def test_garbled_numbers_fail(text):
    with pytest.raises(ValueError):
        pex.number(text)


# SINGLE FINGERS JUST INSIDE THE LIMITS
@pytest.mark.parametrize("name", ["nf_one", "m_one"])
def test_nf_or_m_of_one_is_a_finger(name, tmp_path):
    lines, counts = merge(name, tmp_path)
    assert counts == (2, 1, 0, 0)
    assert instance(lines, "XN1")[1]["nf"] == "2"


# BAD INPUTS
@pytest.mark.parametrize("name, message", [
    ("empty", "empty"),
    ("blank", "empty"),
    ("no_subckt", "no .subckt"),
    ("missing_w", "no w"),
    ("missing_l", "no l"),
    ("missing_area", "no as"),
    ("unknown_unit", "w=5x is no number"),
    ("unit_with_letters", "w=5um is no number"),
    ("nf_two", "nf=2"),
    ("m_two", "m=2"),
    ("three_terminals", "four terminals"),
    ("unknown_parameter", "parameter sa"),
    ("bare_word", "can't read 'w'"),
    ("twice", "w is given twice"),
    ("orphan_continuation", "no statement before it"),
    ("absent", "can't be read"),
    ("no_transistor", "no transistor"),
    ("m_card", "line 3 (M1)"),
    ("m_card_bare", "line 3 (M1)"),
    ("bare_model", "line 3 (X1): nfet_01v8"),
    ("other_subcircuit", "line 4 (XI1): inverter"),
    ("diode", "line 4 (D1)"),
    ("dot_card", "line 3 (.param)"),
    ("resistor_two_terminals", "line 4 (XR1): expected three terminals"),
    ("capacitor_without_value", "line 4 (Cw0): expected two nets and a value"),
    ("resistor_garbled", "line 4 (Rw0): 12.5x is no number"),
    ("no_ends", "a .subckt has no .ends"),
    ("extra_ends", "line 5: .ends with no .subckt open"),
])
def test_bad_input_fails_without_output(name, message, tmp_path, capsys):
    target = tmp_path / "merged.spice"
    assert pex.main([str(CASES / f"{name}.spice"), str(target)]) == 1
    assert message in capsys.readouterr().err
    assert not target.exists()


def test_failure_removes_an_older_output(tmp_path):
    target = tmp_path / "merged.spice"
    target.write_text("* older merge\n")
    assert pex.main([str(CASES / "nf_two.spice"), str(target)]) == 1
    assert not target.exists()


def test_failure_leaves_an_input_named_as_output(tmp_path):
    source = tmp_path / "bad.spice"
    source.write_text((CASES / "nf_two.spice").read_text())
    assert pex.main([str(source), str(source)]) == 1
    assert source.exists()


# COMMAND
def test_summary_line(tmp_path, capsys):
    assert pex.main([str(CASES / "passthrough.spice"), str(tmp_path / "out" / "merged.spice")]) == 0
    assert capsys.readouterr().out == "pex: 4 fingers in, 2 instances out, 3 capacitors, 0 couplings moved to ground\n"
    assert (tmp_path / "out" / "merged.spice").is_file()


# COUPLINGS TO GROUND
NETLIST = """.subckt cell a b c vdd vss
C0 a b 2f
C1 a c 1.5f
C2 c vdd 4f
C3 b c 0.5f
C4 b vss 3f
.ends cell
"""


def test_coupling_between_signal_nets_stays():
    lines, moved = pex.grounded(NETLIST.splitlines(), {"a", "b"})
    assert "C0 a b 2f" in lines and "C2 c vdd 4f" in lines and "C4 b vss 3f" in lines
    assert moved == 2
    added = {line.split()[1]: pex.number(line.split()[3]) for line in lines if line.startswith("Cground")}
    assert added == pytest.approx({"a": 1.5e-15, "b": 0.5e-15, "c": 2e-15})
    assert lines[-1] == ".ends cell"


@pytest.mark.parametrize("signal", [{"a"}, {"c"}])
def test_every_coupling_with_one_other_side_moves(signal):
    lines, moved = pex.grounded(NETLIST.splitlines(), signal)
    assert moved == 3
    kept = [line for line in lines if line.startswith("C") and not line.startswith("Cground")]
    assert kept == ["C2 c vdd 4f", "C4 b vss 3f"]


def test_moved_capacitance_is_counted_on_both_sides():
    lines, _ = pex.grounded(NETLIST.splitlines(), set())
    grounded = sum(pex.number(line.split()[3]) for line in lines if line.startswith("Cground"))
    assert grounded == pytest.approx(2 * (2 + 1.5 + 0.5) * 1e-15)


@pytest.mark.parametrize("line, message", [("C9 a b", "no value"), ("C9 a b lots", "unreadable")])
def test_garbled_coupling_fails(line, message):
    with pytest.raises(DesignError, match=message):
        pex.grounded(NETLIST.replace("C3 b c 0.5f", line).splitlines(), {"a"})


def test_coupling_after_the_last_ends_fails():
    with pytest.raises(DesignError, match="after the last"):
        pex.grounded((NETLIST + "C9 a c 1f\n").splitlines(), {"a"})


@pytest.mark.parametrize("text, message", [("[cell]\nname = \"x\"\n", "no list of signal nets"),
                                           ("[layout]\nsignal = []\n", "no list of signal nets"),
                                           ("[layout]\nsignal = [1]\n", "no list of signal nets")])
def test_signal_list_must_be_given(tmp_path, text, message):
    path = tmp_path / "design.toml"
    path.write_text(text)
    with pytest.raises(DesignError, match=message):
        pex.signal_nets(path)


def test_missing_design_file_fails(tmp_path, capsys):
    code = pex.main([str(CASES / "orientation.spice"), str(tmp_path / "out.spice"), "--design", str(tmp_path / "none.toml")])
    assert code == 1 and not (tmp_path / "out.spice").exists()


# SIGNAL NETS
def design(tmp_path, nets):
    path = tmp_path / "design.toml"
    path.write_text(f"[layout]\nsignal = {json.dumps(nets)}\n")
    return path


@pytest.mark.parametrize("nets", [["in", "out"], ["IN", "Out"]])
def test_signal_nets_match_in_any_case(nets, tmp_path, capsys):
    target = tmp_path / "merged.spice"
    assert pex.main([str(CASES / "capitals.spice"), str(target), "--design", str(design(tmp_path, nets))]) == 0
    assert "1 couplings moved" in capsys.readouterr().out
    lines = target.read_text().splitlines()
    assert "Cw0 IN OUT 2f" in lines and "Cw2 OUT VSS 3f" in lines and "Cw1 IN MID 1f" not in lines
    added = {line.split()[1]: pex.number(line.split()[3]) for line in lines if line.startswith("Cground")}
    assert added == pytest.approx({"IN": 1e-15, "MID": 1e-15})


def test_coupling_compares_net_names_in_lower_case():
    assert pex.grounded(NETLIST.splitlines(), {"A", "B"}) == pex.grounded(NETLIST.splitlines(), {"a", "b"})


def test_missing_signal_net_fails(tmp_path, capsys):
    target = tmp_path / "merged.spice"
    target.write_text("* older merge\n")
    source = str(CASES / "missing_signal.spice")
    assert pex.main([source, str(target), "--design", str(design(tmp_path, ["in", "mid", "out"]))]) == 1
    assert "signal net mid" in capsys.readouterr().err
    assert not target.exists()
    assert pex.main([source, str(target), "--design", str(design(tmp_path, ["in", "out"]))]) == 0
