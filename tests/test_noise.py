import math

import pytest

from renda import noise

SCHEMATIC = "\n".join(path.read_text() for path in noise.SCHEMATICS)


def raw_text(names, rows):
    lines = ["Title: test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{n}\t{name}\tvoltage-density" for n, name in enumerate(names)]
    lines.append("Values:")
    for index, row in enumerate(rows):
        lines.append(f" {index}\t{row[0]!r}")
        lines += [f"\t{value!r}" for value in row[1:]]
    return "\n".join(lines) + "\n"


def flat_integrator(*devices):
    return ".subckt integrator1 INP INN\n" + "\n".join(devices) + "\n.ends integrator1\n"


# INTEGRATION

def test_white_density():
    assert noise.integrate([1e6, 1e7, 1e8], [2.0, 2.0, 2.0]) == pytest.approx(2.0 * (1e8 - 1e6))


def test_power_law_density():
    frequency = [1e6 * 10 ** (n / 10) for n in range(31)]
    density = [1e12 / f**2 for f in frequency]
    assert noise.integrate(frequency, density) == pytest.approx(1e12 * (1 / 1e6 - 1 / 1e9), rel=1e-9)


# SHARES

def test_shares_known_answer(tmp_path):
    names = ["frequency", "onoise_spectrum",
             "onoise_n.xa.xota.xcore.xbn1.xm1.nsg13_lv_pmos",
             "onoise_n.xa.xota.xcore.xbn1.xm1.nsg13_lv_pmos_idid",
             "onoise_n.xb.xmflp.nsg13_lv_nmos_idid",
             "onoise_n.xb.xmflp.nsg13_lv_nmos_flicker",
             "onoise_n.xb.xrbn.nr1"]
    rows = [[f, 2.0, math.sqrt(3.0), math.sqrt(3.0), math.sqrt(0.5), math.sqrt(0.5), 9.0] for f in (1e6, 1e7, 1e8)]
    path = tmp_path / "p1_noise.raw"
    path.write_text(raw_text(names, rows))
    found = noise.shares(*noise.read_raw(path), None)
    assert found["boostn"] == pytest.approx(75.0)
    assert found["switch"] == pytest.approx(25.0)
    assert found["core"] == found["bias"] == found["boostp"] == 0


def test_truncated_raw_fails(tmp_path):
    names = ["frequency", "onoise_spectrum"]
    path = tmp_path / "p1_noise.raw"
    path.write_text(raw_text(names, [[1e6, 1.0], [1e7, 1.0]])[:-12])
    with pytest.raises(noise.NoiseError):
        noise.read_raw(path)


def test_unknown_device_fails():
    with pytest.raises(noise.NoiseError):
        noise.classify("xq.xm1", None)


def test_missing_spectra_fail(tmp_path, monkeypatch):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(SCHEMATIC)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    assert noise.main() == 1


# GROUPS ON THE EXTRACTED NETLIST

def test_schematic_groups():
    devices = noise.mos_devices(SCHEMATIC, "integrator1")
    groups = [noise.group_of(path) for path, *_ in devices]
    assert {group: groups.count(group) for group in noise.GROUPS} == {
        "boostn": 18, "boostp": 18, "core": 26, "bias": 11, "switch": 86}


def test_extracted_device_found_by_its_nets():
    netlist = flat_integrator(
        "X103 xota_xcore_fp xp xota_xcore_xmain_tail xota_xcore_xmain_tail sg13_lv_pmos w=40u l=0.15u",
        "X3 xota_xcore_gn2 xota_xcore_xbn2_d2 VDD VDD sg13_lv_pmos w=3u l=0.5u",
        "X7 xota_xcore_vbp IREF VSS VSS sg13_lv_nmos w=2u l=1u",
        "X2 kn P1 xn VSS sg13_lv_nmos w=4u l=0.13u",
        "X4 fp OUTP cap_cmim l=11.5u w=11.5u")
    assert noise.is_flat(netlist)
    assert noise.extracted_groups(netlist, SCHEMATIC) == {"x103": "core", "x3": "boostn", "x7": "bias", "x2": "switch"}


def test_extracted_device_without_match_fails():
    netlist = flat_integrator("X9 stray xp VSS VSS sg13_lv_nmos w=1u l=0.13u")
    with pytest.raises(noise.NoiseError, match="x9"):
        noise.extracted_groups(netlist, SCHEMATIC)


def test_schematic_is_not_flat():
    assert not noise.is_flat(SCHEMATIC)


def test_instance_with_wrong_node_count_fails():
    with pytest.raises(noise.NoiseError, match="xota"):
        noise.schematic_groups(SCHEMATIC.replace("Xota XN XP OUTP", "Xota XN OUTP"))
