import pytest

from renda.fingers import merge

NETLIST = """* two fingers sharing a drain, a third finger reversed, and a lone device
.subckt cell D G S B
X0 D G S B sg13_lv_nmos ad=1p pd=4u as=2p ps=8u w=2u l=0.13u pre_layout=0
X1 D G S2 B sg13_lv_nmos ad=1p pd=4u as=2p ps=8u w=2u l=0.13u pre_layout=0
X2 S G D B sg13_lv_nmos ad=3p pd=9u as=1p ps=4u w=2u l=0.13u pre_layout=0
X3 D G S B sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=0.5u pre_layout=0
C0 D S 1e-15
.ends cell
.subckt other D G S B
X0 D G S B sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=1u l=0.13u pre_layout=0
.ends other
"""


def devices(lines):
    return [line.split() for line in lines if line.startswith("X")]


def test_parallel_fingers_become_one_device():
    lines, fingers, written = merge(NETLIST.splitlines(keepends=True))
    assert (fingers, written) == (5, 4)
    first = devices(lines)[0]
    params = dict(item.split("=") for item in first[6:])
    assert first[1:5] == ["D", "G", "S", "B"]
    assert params["w"] == "4u" and params["ng"] == "2"
    assert params["ad"] == "2p" and params["as"] == "5p"  # the reversed finger's areas follow its nets
    assert params["pd"] == "8u" and params["ps"] == "17u"


def test_other_lengths_nets_and_circuits_stay_apart():
    lines, _, _ = merge(NETLIST.splitlines(keepends=True))
    kept = devices(lines)
    assert [device[3] for device in kept] == ["S", "S2", "S", "S"]
    assert "l=0.5u" in kept[2] and "w=1u" in kept[3]
    assert any(line.startswith("C0 D S") for line in lines)


def test_multiplier_is_refused():
    with pytest.raises(ValueError, match="multiplier"):
        merge(["X0 D G S B sg13_lv_nmos w=1u l=0.13u ad=1p as=1p pd=4u ps=4u m=2\n"])
