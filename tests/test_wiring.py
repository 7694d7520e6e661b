from pathlib import Path

import pytest

from renda import wiring

CASE = Path(__file__).parent / "cases" / "wiring_small.spice"


def cell():
    return wiring.read_cell(CASE.read_text())


def figure(table, name, side):
    return next(line for line in table if line[:2] == (name, side))


# SUMS

def test_ground_and_coupling_on_one_net():
    assert wiring.wiring_ff(cell(), {"xp"}) == pytest.approx((30.0, 5.0))
    assert wiring.wiring_ff(cell(), {"xn"}) == pytest.approx((29.5, 5.0))


def test_node_zero_is_ground():
    assert wiring.wiring_ff(cell(), {"kn"}) == pytest.approx((2.5, 3.0))


def test_joined_node_leaves_out_the_capacitor_between_its_nets():
    table = wiring.rows(cell())
    assert figure(table, "S/F", "P")[2:5] == pytest.approx((70.0, 0.0, 70.0))
    assert figure(table, "S/F", "N")[2:5] == pytest.approx((61.0, 3.0, 64.0))


def test_difference_between_sides():
    table = wiring.rows(cell())
    assert figure(table, "X", "P-N")[4] == pytest.approx(0.5)
    assert figure(table, "X", "P-N")[6] == "met"
    assert figure(table, "S", "P-N")[4] == pytest.approx(-2.0)
    assert figure(table, "S", "P-N")[6] == "missed"
    assert figure(table, "F", "P-N")[6] == ""


def test_floating_net():
    assert wiring.floating(cell()) == pytest.approx({"stray": 1.0})


# EXIT STATUS

def test_missed_budget_is_printed_not_failed(capsys):
    assert wiring.main([str(CASE)]) == 0
    assert "2 of 8 wiring budgets missed" in capsys.readouterr().out


def test_missing_file_fails(tmp_path):
    assert wiring.main([str(tmp_path / "integrator1.spice")]) == 1


def test_missing_net_fails(tmp_path):
    path = tmp_path / "integrator1.spice"
    path.write_text("\n".join(line for line in CASE.read_text().split("\n") if " kn " not in line))
    with pytest.raises(wiring.WiringError, match="kn"):
        wiring.rows(wiring.read_cell(path.read_text()))
    assert wiring.main([str(path)]) == 1


@pytest.mark.parametrize("line", ["C13 xp VSS", "C13 xp VSS 3,5f", "M1 xp P1 kp VSS nmos", ".ends integrator1\nC13 xp VSS 1f"])
def test_unread_line_fails(tmp_path, line):
    path = tmp_path / "integrator1.spice"
    path.write_text(CASE.read_text().replace("C12 stray xp 1f", line))
    assert wiring.main([str(path)]) == 1


def test_open_subcircuit_fails(tmp_path):
    path = tmp_path / "integrator1.spice"
    path.write_text(CASE.read_text().replace(".ends integrator1", ""))
    assert wiring.main([str(path)]) == 1


# RESISTOR BODIES

def test_node_name_reads_both_ways():
    assert wiring.node_places("net_n158_73_69") == [(-158.0, 73.69), (-158.73, 69.0)]
    assert wiring.node_places("net_342_03_265_4") == [(342.03, 265.4)]
    assert wiring.node_places("stray") == []


def test_node_inside_a_resistor_is_its_body():
    named = wiring.Cell("integrator1", set(), [("net_n158_73_69", "vss", 3.5e-15)],
                        [("capacitor", ("net_n158_73_69", "vss"))])
    body = wiring.floating_rows(named, [(-158.93, 68.39, -158.03, 96.61)])
    assert [line[5:] for line in body] == [("rppd body", ""), ("no net", "met")]
    loose = wiring.floating_rows(named, [(0.0, 0.0, 1.0, 1.0)])
    assert [line[5:] for line in loose] == [("no net", "missed")]


def test_missing_bodies_file_fails(tmp_path):
    assert wiring.main(["--layout", str(tmp_path), str(CASE)]) == 1
