import pytest

from renda.netlist import NetlistError, flat_cells, parse, port_mismatches, quantity, statements, subcircuits

TEXT = """* two cells
.subckt pair A B VSS
XM1 A B mid VSS sg13_lv_nmos w=1u
+ l=0.13u $ continued
XM2 mid B VSS VSS sg13_lv_nmos w=1u l=0.13u
.ends pair
.subckt top IN OUT VSS
X1 IN OUT VSS pair
X2 IN VSS pair
C1 OUT VSS 2f
.ends top
"""


def test_continuation_and_comments():
    assert statements(TEXT)[1] == ["XM1", "A", "B", "mid", "VSS", "sg13_lv_nmos", "w=1u", "l=0.13u"]


def test_instances_and_values():
    circuits = parse(TEXT)
    assert circuits["pair"][1][0] == ("xm1", ["A", "B", "mid", "VSS"], "sg13_lv_nmos", {"w": "1u", "l": "0.13u"})
    assert len(subcircuits(TEXT)["top"][1]) == 3


def test_flat_cells_and_port_counts():
    circuits = parse(TEXT)
    assert flat_cells(circuits) == {"pair"}
    assert port_mismatches(circuits) == [("top", "x2", "pair")]


def test_quantities():
    assert quantity("2.5f") == pytest.approx(2.5e-15)
    assert quantity("1e15") == pytest.approx(1e15)
    assert quantity("3MEG") == pytest.approx(3e6)
    with pytest.raises(NetlistError):
        quantity("f2")


def test_strict_reading_refuses_an_open_cell():
    with pytest.raises(NetlistError):
        subcircuits(TEXT.replace(".ends top", ""), strict=True)
    assert "top" in subcircuits(TEXT.replace(".ends top", ""))
