import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent.parent / "layout"))
from merge_fingers import NetlistError, main, merge, read  # noqa: E402

CASES = Path(__file__).parent / "cases"


def devices(path):
    out = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields and fields[0].startswith("XM"):
            out[fields[0]] = (fields[1:6], dict(item.split("=") for item in fields[6:]))
    return out


def test_fingers_in_either_orientation_become_one_device():
    ports, fingers, others = read(CASES / "merge_fingers_good.spice")
    merged = {(device["model"], round(device["l"] * 1e9)): device for device in merge(fingers)}
    switch = merged[("sg13_lv_nmos", 130)]
    assert switch["ng"] == 3
    assert switch["w"] == pytest.approx(15e-6)
    # drain a: 0.95p + 1.7p (as of X1) + 0; source b: 0.95p + 0.95p + 0.95p
    assert switch["d"] == "a" and switch["s"] == "b"
    assert switch["ad"] == pytest.approx(2.65e-12)
    assert switch["as_"] == pytest.approx(2.85e-12)
    assert switch["pd"] == pytest.approx(16.06e-6)
    assert switch["ps"] == pytest.approx(16.14e-6)


def test_a_varactor_keeps_its_whole_diffusion_split_over_both_sides():
    _, fingers, _ = read(CASES / "merge_fingers_good.spice")
    varactor = next(device for device in merge(fingers) if device["model"] == "sg13_lv_pmos")
    assert varactor["ng"] == 2
    assert varactor["ad"] + varactor["as_"] == pytest.approx(2.4e-12)


def test_another_length_is_another_device():
    _, fingers, _ = read(CASES / "merge_fingers_good.spice")
    assert len(merge(fingers)) == 3


def test_writes_the_schematic_port_order_and_ties_floating_bodies(tmp_path):
    out = tmp_path / "cell.spice"
    assert main(CASES / "merge_fingers_good.spice", CASES / "merge_fingers_schematic.sp", out, "cell") == 0
    text = out.read_text()
    assert ".subckt cell a b vtune vss" in text
    assert "Rfloat0 rppd_1_a_n50_n4000_ vss 1e15" in text
    assert "rppd_1_R1" in text and "/" not in text.split("\n", 1)[1]
    assert " 0\n" not in text
    lone = [fields for fields, values in devices(out).values() if values["l"] == "5e-07" and fields[4] == "sg13_lv_nmos"]
    assert len(lone) == 1
    values = next(values for fields, values in devices(out).values() if fields == lone[0])
    # a source with no diffusion of its own must not be left at zero
    assert float(values["as"]) > 0


def test_refuses_other_ports(tmp_path):
    schematic = tmp_path / "other.sp"
    schematic.write_text(".subckt cell a b vtune vdd\n.ends cell\n")
    assert main(CASES / "merge_fingers_good.spice", schematic, tmp_path / "out.spice", "cell") == 2
    assert not (tmp_path / "out.spice").exists()


def test_labelled_inner_nets_keep_their_names(tmp_path):
    extracted = tmp_path / "labelled.spice"
    extracted.write_text(".subckt cell_flat a xcoreI.gate_p b\n+ vss\n"
                         "X0 a xcoreI.gate_p b vss sg13_lv_nmos ad=0.95p pd=5.38u as=0.95p ps=5.38u w=5u\n+ l=0.13u\n"
                         "C0 xcoreI.gate_p vss 1.5f\n.ends\n")
    schematic = tmp_path / "cell.sp"
    schematic.write_text(".subckt cell a b vss\n.ends cell\n")
    out = tmp_path / "out.spice"
    assert main(extracted, schematic, out, "cell") == 0
    text = out.read_text()
    assert ".subckt cell a b vss\n" in text
    assert "XM0 a xcoreI.gate_p b vss sg13_lv_nmos w=5e-06 l=1.3e-07 ng=1" in text
    assert "C0 xcoreI.gate_p vss 1.5f" in text


def test_refuses_a_garbled_transistor(tmp_path):
    garbled = tmp_path / "garbled.spice"
    garbled.write_text(".subckt cell a b\nX0 a g b vss sg13_lv_nmos ad=0.95p w=5q l=0.13u\n.ends\n")
    with pytest.raises(NetlistError, match="unreadable transistor"):
        read(garbled)


def test_refuses_a_netlist_without_transistors(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text(".subckt cell a b\nC0 a b 1f\n.ends\n")
    with pytest.raises(NetlistError, match="no transistors"):
        read(empty)


def test_refuses_an_unknown_element(tmp_path):
    odd = tmp_path / "odd.spice"
    odd.write_text(".subckt cell a b\nL0 a b 1n\n.ends\n")
    with pytest.raises(NetlistError, match="unexpected line"):
        read(odd)
