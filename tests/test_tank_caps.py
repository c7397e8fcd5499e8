import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent.parent / "tools"))
from tank_caps import NetlistError, main, tank_caps  # noqa: E402

CASES = Path(__file__).parent / "cases"


def test_sums_every_capacitor_on_each_tank_node():
    total, ground = tank_caps(CASES / "tank_caps_good.spice")
    assert total["ip"] == pytest.approx(34.5)
    assert total["in"] == pytest.approx(35.0)
    assert total["qp"] == pytest.approx(34.0)
    assert total["qn"] == pytest.approx(35.0)
    assert ground["ip"] == pytest.approx(30.0)
    assert ground["qn"] == pytest.approx(30.5)


def test_prints_the_mismatch(capsys):
    assert main(CASES / "tank_caps_good.spice") == 0
    out = capsys.readouterr().out
    assert "I against Q: 0.50 fF" in out
    assert "p against n: 1.00 fF" in out


def test_refuses_a_garbled_value():
    with pytest.raises(NetlistError, match="unreadable capacitance"):
        tank_caps(CASES / "tank_caps_garbled.spice")
    assert main(CASES / "tank_caps_garbled.spice") == 2


def test_refuses_a_netlist_without_a_tank_node(tmp_path):
    netlist = tmp_path / "short.spice"
    netlist.write_text("Cw0 ip vss 1f\nCw1 in vss 1f\nCw2 qp vss 1f\n")
    with pytest.raises(NetlistError, match="no capacitance on qn"):
        tank_caps(netlist)
