import re
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tests"))
from test_lane_netlist import logical_lines, read_subcircuits  # noqa: E402

CONFIG = tomllib.loads((ROOT / "signoff/pawpulselane.toml").read_text())
CELLS = CONFIG["library"]["cells"]
WIRE = "{0.15f*cap_scale*wire_scale}"


def cell_text(cell):
    return (ROOT / f"cells/{cell}.sp").read_text()


def device_lines(text):
    return [line for line in text.split("\n") if re.match(r"N\w*\s", line)]


def citation_missing(line):
    comment = line.split(" $ ", 1)[1] if " $ " in line else ""
    return not re.search(r"devices\.csv|fo4\.csv|\bas N\w+|matched to N\w+", comment)


def unscaled_passives(text):
    bad = []
    for line in logical_lines(text):
        words = line.split()
        if words[0][0].upper() == "R" and "res_scale" not in line:
            bad.append(words[0])
        if words[0][0].upper() == "C" and "cap_scale" not in line and "coupling_scale" not in line:
            bad.append(words[0])
    return bad


def unloaded_nets(text):
    """Local nets of each subcircuit with no wire load capacitor."""
    missing = []
    for name, (ports, elements) in read_subcircuits(text).items():
        nets, loaded = set(), set()
        for words in elements:
            letter = words[0][0].upper()
            if letter == "N":
                nets |= {net.lower() for net in words[1:5]}
            elif letter == "X":
                nets |= {net.lower() for net in words[1:-1]}
            elif letter in "RC":
                nets |= {net.lower() for net in words[1:3]}
        for line in logical_lines(text):
            if line.startswith("Cw_") and WIRE in line:
                loaded.add(line.split()[1].lower())
        missing += [f"{name}.{net}" for net in sorted(nets - set(ports) - loaded - {"0", "vdd", "vss"})]
    return missing


@pytest.mark.parametrize("cell", CELLS)
def test_every_device_cites_its_sizing(cell):
    missing = [line.split()[0] for line in device_lines(cell_text(cell)) if citation_missing(line)]
    assert not missing, f"{cell}: devices with no sizing table entry: {missing}"


@pytest.mark.parametrize("cell", CELLS)
def test_every_passive_follows_its_corner(cell):
    assert not unscaled_passives(cell_text(cell)), f"{cell}: resistors or capacitors without their corner scale"


@pytest.mark.parametrize("cell", CELLS)
def test_every_local_net_carries_its_wire_load(cell):
    missing = unloaded_nets(cell_text(cell))
    assert not missing, f"{cell}: local nets with no wire load: {missing}"


# THE CHECKS THEMSELVES
def test_checks_catch_a_bare_device_an_unscaled_passive_and_a_bare_net():
    text = f""".subckt demo a y vdd vss
N1 y mid vss vss nmos_slvt l=20n nfin=2 $ fo4.csv typical slvt nfin=2 no extra load: 5.3 ps
N2 y mid vdd vdd pmos_slvt l=20n nfin=2 $ as N1
N3 mid a vss vss nmos_slvt l=20n nfin=1
R1 a vss 1k
C1 y vss {{1f*cap_scale}}
C2 y vss 1f
Cw_mid mid vss {WIRE}
.ends
"""
    assert [line.split()[0] for line in device_lines(text) if citation_missing(line)] == ["N3"]
    assert unscaled_passives(text) == ["R1", "C2"]
    assert unloaded_nets(text) == []
    assert unloaded_nets(text.replace(f"Cw_mid mid vss {WIRE}\n", "")) == ["demo.mid"]
