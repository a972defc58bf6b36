import re
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import lane  # noqa: E402

# The specification makes these ideal resistors and capacitors, so they hold no transistor.
PASSIVE = {"tx_coupler", "vtt_source", "rx_termination"}
SUPPLY_PORTS = {"vdd", "vss"}
SOURCE_LETTERS = "VIEFGHBSWA"


# NETLIST READING
def logical_lines(text):
    lines = []
    for raw in text.split("\n"):
        line = re.sub(r"\s\$\s.*$|;.*$", "", raw).rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line.strip())
    return lines


def read_subcircuits(text):
    """{name: (ports, [element words])} of every .subckt in the text; elements keep their words."""
    found, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        first = words[0].lower()
        if first == ".subckt":
            current = words[1].lower()
            found[current] = ([w.lower() for w in words[2:] if "=" not in w], [])
        elif first == ".ends":
            current = None
        elif current and not first.startswith("."):
            found[current][1].append([w for w in words if "=" not in w])
    return found


def top_elements(text):
    elements, inside, control = [], 0, False
    for line in logical_lines(text):
        first = line.split()[0].lower()
        control = first == ".control" or control and first != ".endc"
        if control or first == ".endc":
            continue
        inside += first == ".subckt"
        inside -= first == ".ends"
        if not inside and not first.startswith(".") and first != ".ends":
            elements.append([w for w in line.split() if "=" not in w])
    return elements


def holds_transistor(name, subcircuits, seen=()):
    ports, elements = subcircuits[name]
    for words in elements:
        letter = words[0][0].upper()
        if letter == "N":
            return True
        if letter == "X" and words[-1].lower() in subcircuits and words[-1].lower() not in seen:
            if holds_transistor(words[-1].lower(), subcircuits, (*seen, name)):
                return True
    return False


def foreign_elements(name, subcircuits, seen=()):
    """Elements other than transistors, resistors, capacitors and subcircuits, anywhere under the block."""
    bad = []
    for words in subcircuits[name][1]:
        letter = words[0][0].upper()
        if letter not in "NRCX":
            bad.append(f"{name}: {words[0]}")
        if letter == "X" and words[-1].lower() in subcircuits and words[-1].lower() not in seen:
            bad += foreign_elements(words[-1].lower(), subcircuits, (*seen, name))
    return bad


# THE DECK THE LANE BENCH SIMULATES
def lane_cells():
    config = tomllib.loads((ROOT / "signoff/pawpulselane.toml").read_text())
    return next(bench["cell"] for bench in config["bench"] if bench["name"] == "lane")


@pytest.fixture(scope="module")
def deck(tmp_path_factory):
    folder = tmp_path_factory.mktemp("lane")
    netlist = folder / "cells.spice"
    netlist.write_text("\n".join((ROOT / f"cells/{cell}.sp").read_text() for cell in lane_cells()))
    header = folder / "header.spice"
    header.write_text(".param vdd=0.7\n")
    corner = {"folder": folder, "header": header, "netlist": netlist, "name": "typical", "vdd": 0.7}
    codes = {"hyst_data": 1, "hyst_clock": 0, "slew_data": 2, "slew_clock": 2, "trim_data": 16, "trim_clock": 16,
             "delay": 0, "half": 0}
    words, captures, stop = lane.deck_timing()
    cells = lane.write_deck_cells(corner)
    text = lane.lane_deck(corner, codes, words, captures, stop, lane.SAVES, "lane.txt", cells=cells)
    included = [Path(path) for path in re.findall(r"(?m)^\.include (\S+)", text)]
    library = "\n".join(path.read_text() for path in included if path.exists())
    return text, read_subcircuits(library), included


def cell_of(name):
    """The block a subcircuit stands for: itself, or the block that a deck copy was made from."""
    return lane.DECK_COPIES.get(name, name)


def blocks_in(subcircuits):
    own = {path.stem for path in (ROOT / "cells").glob("*.sp")}
    return {name for name in subcircuits if cell_of(name) in own}


def test_every_include_exists(deck):
    _, _, included = deck
    missing = [str(path) for path in included if not path.exists() and path.name != "header.spice"]
    assert not missing, f"the lane deck includes files that are not there: {missing}"


def test_every_lane_cell_is_instantiated(deck):
    text, subcircuits, _ = deck
    used = set()

    def walk(name):
        for words in subcircuits[name][1]:
            if words[0][0].upper() == "X" and words[-1].lower() in subcircuits and words[-1].lower() not in used:
                used.add(words[-1].lower())
                walk(words[-1].lower())

    for words in top_elements(text):
        if words[0][0].upper() == "X" and words[-1].lower() in subcircuits:
            used.add(words[-1].lower())
            walk(words[-1].lower())
    absent = [cell for cell in lane_cells() if cell not in {cell_of(name) for name in used}]
    assert not absent, f"the lane deck never instantiates {absent}"


def test_every_block_instance_is_transistors(deck):
    text, subcircuits, _ = deck
    blocks = blocks_in(subcircuits)
    empty = [name for name in blocks if cell_of(name) not in PASSIVE and not holds_transistor(name, subcircuits)]
    assert not empty, f"blocks with no transistor in the lane deck: {empty}"
    foreign = [item for name in blocks for item in foreign_elements(name, subcircuits)]
    assert not foreign, f"blocks holding sources, switches or behavioural elements: {foreign}"
    passive_active = [name for name in blocks if cell_of(name) in PASSIVE and holds_transistor(name, subcircuits)]
    assert not passive_active, f"passive blocks holding transistors: {passive_active}"


def sources_on_signal_nets(text, subcircuits, blocks):
    """Sources, switches and controlled sources wired straight to a block's signal port, not through a resistor."""
    signal_nets = set()
    for words in top_elements(text):
        if words[0][0].upper() == "X" and words[-1].lower() in blocks:
            ports = subcircuits[words[-1].lower()][0]
            signal_nets |= {net.lower() for port, net in zip(ports, words[1:-1]) if port not in SUPPLY_PORTS}
    touching = []
    for words in top_elements(text):
        if words[0][0].upper() in SOURCE_LETTERS:
            touching += [f"{words[0]} on {net}" for net in element_nets(words) if net in signal_nets]
    return touching


def element_nets(words):
    """The nets a source, switch or controlled source touches, its control nodes and sensed voltages included."""
    letter = words[0][0].upper()
    nets = words[1:5] if letter in "EGS" else words[1:3]
    if letter == "B":
        nets += re.findall(r"v\(\s*([^,)\s]+)", " ".join(words[3:]), re.I)
    return [net.lower() for net in nets]


def test_no_ideal_element_between_blocks(deck):
    text, subcircuits, _ = deck
    touching = sources_on_signal_nets(text, subcircuits, blocks_in(subcircuits))
    assert not touching, f"ideal sources or switches wired straight to a block's signal pin: {touching}"


# THE CHECKS THEMSELVES
def test_checks_catch_a_behavioural_block():
    text = """
.subckt fake a y vdd vss
B1 y vss V = v(a)
.ends
.subckt real a y vdd vss
N1 y a vss vss nmos_slvt l=20n nfin=1
.ends
"""
    subcircuits = read_subcircuits(text)
    assert not holds_transistor("fake", subcircuits)
    assert holds_transistor("real", subcircuits)
    assert foreign_elements("fake", subcircuits) == ["fake: B1"]
    assert foreign_elements("real", subcircuits) == []


def test_checks_catch_a_source_between_blocks():
    text = """
.subckt blk a y vdd vss
N1 y a vss vss nmos_slvt l=20n nfin=1
.ends
Vdd vdd 0 0.7
Vin in_src 0 PULSE(0 0.7 10p 20p 20p 60p 160p)
Rin in_src in 100
X1 in mid vdd 0 blk
E1 mid2 0 mid 0 1
X2 mid2 out vdd 0 blk
"""
    subcircuits = read_subcircuits(text)
    assert sources_on_signal_nets(text, subcircuits, {"blk"}) == ["E1 on mid2", "E1 on mid"]
    clean = text.replace("E1 mid2 0 mid 0 1", "R1 mid mid2 1")
    assert sources_on_signal_nets(clean, subcircuits, {"blk"}) == []
    sensed = text.replace("E1 mid2 0 mid 0 1", "B1 mid2 0 V = 2*v(mid)")
    assert sources_on_signal_nets(sensed, subcircuits, {"blk"}) == ["B1 on mid2", "B1 on mid"]


def test_lane_deck_holds_half_low(deck):
    text, subcircuits, _ = deck
    lane_call = next(words for words in top_elements(text) if cell_of(words[-1].lower()) == "rx_lane")
    net = lane_call[1:-1][subcircuits[lane_call[-1].lower()][0].index("half")].lower()
    ties = [words for words in top_elements(text) if net in (word.lower() for word in words[1:3])]
    assert ties, "nothing drives the lane's half input"
    assert all(words[0][0].upper() == "R" and "0" in words[1:3] for words in ties), f"half is not tied low: {ties}"


def test_lane_deck_integrates_with_the_trapezoidal_rule_unless_gear_is_asked(deck, tmp_path):
    text, _, _ = deck
    options = [line for line in text.splitlines() if line.startswith(".options")]
    assert options == [".options rshunt=1e12 klu"]
    corner = {"folder": tmp_path, "header": tmp_path / "h", "netlist": tmp_path / "n", "name": "fast", "vdd": 0.735}
    codes = {"hyst_data": 3, "hyst_clock": 0, "slew_data": 0, "slew_clock": 0, "trim_data": 16, "trim_clock": 16,
             "delay": 37, "half": 1}
    words, captures, stop = lane.deck_timing()
    gear = lane.lane_deck(corner, codes, words, captures, stop, lane.SAVES, "lane.txt", "gear",
                          cells={"preamps": tmp_path / "p", "levels": tmp_path / "l"})
    assert [line for line in gear.splitlines() if line.startswith(".options")] == [".options rshunt=1e12 klu method=gear"]
    assert "Rhalf half vdd_rx 1k" in gear.splitlines() and "Rhalf half 0 1k" in text.splitlines()


def test_lane_deck_starts_every_channel_node_at_vtt(deck):
    text, _, _ = deck
    started = set()
    for line in text.splitlines():
        if line.startswith(".ic "):
            started |= {match.lower() for match in re.findall(r"v\(([^)]+)\)=\{vdd/2\}", line)}
    for instance, name, path, connections in lane.CHANNEL_INSTANCES:
        ports, internal = lane.subckt_nodes((lane.ROOT / path).read_text(), name)
        assert len(internal) > 100, f"{name}: {len(internal)} internal nodes read"
        assert {node.lower() for node in connections.split()} <= started
        assert {f"{instance.lower()}.{node.lower()}" for node in internal} <= started
    assert {"rx_padp", "rx_padn", "rxc_padp", "rxc_padn", "vtt_rx", "vtt_tx"} <= started


def test_subckt_nodes_reads_ports_and_internal_nodes():
    text = ".subckt pair a b c\nR1 a x 10\nC1 x 0 1f\nL1 x c 1n\nK1 L1 L2 0.1\n.ends pair\n"
    assert lane.subckt_nodes(text, "pair") == (["a", "b", "c"], ["x"])
    with pytest.raises(lane.BenchError):
        lane.subckt_nodes(text, "nopair")


# THE DECK'S PRE-AMPLIFIERS ON TRANSISTORS
NAMED = {"data": ("N1", 10.0), "clock": ("Nda", 10.0)}  # the input device on padp, and the diode load on a


def test_a_shift_on_one_named_device_moves_the_model_as_it_moves_the_transistors(tmp_path, monkeypatch):
    """The deck's cells with one named transistor shifted each: calibration threshold at code 16 on transistors
    at typical, against the model's on the fitted trim of the same corner with the same shift at that device's
    place in the model's order."""
    sys.path.insert(0, str(ROOT))
    import preamp_dc
    import spice
    from model import load_parameters
    from model.fit import development_corner
    from model.lane import trim_curves

    corner = development_corner("typical", tmp_path)
    names = preamp_dc.device_names(preamp_dc.preamp_subcircuit(corner["netlist"].read_text()))
    parameters = load_parameters("typical", ROOT / "model/parameters.toml")
    assert len(parameters.cal_sensitivity) == len(names)

    shifts_mv = {kind: np.zeros(len(names)) for kind in lane.KINDS}
    for kind, (device, value) in NAMED.items():
        shifts_mv[kind][names.index(device)] = value
    monkeypatch.setattr(lane.offset, "draw_shifts",
                        lambda seed, count: {kind: shifts_mv[kind] * 1e-3 for kind in lane.KINDS})
    monkeypatch.setattr(lane, "deck_shifts_mv", lambda count: (shifts_mv["data"], shifts_mv["clock"]))
    cells = lane.write_deck_cells(corner)

    def threshold_mv(unit, includes):
        deck = tmp_path / f"{unit}.sp"
        deck.write_text(preamp_dc.threshold_deck(corner, f"{unit} at code 16", unit, includes, [16], f"{unit}.txt"))
        spice.run_ngspice(deck, minutes=5)
        table = preamp_dc.read_sweep(tmp_path / f"{unit}.txt", ["v-sweep", "diff", "v(cal_out)"])
        return preamp_dc.thresholds(table["diff"], table["v(cal_out)"], 1, corner["vdd"])[0] * 1e3

    nominal = threshold_mv("rx_preamp", [])
    offsets, curves, _ = trim_curves(parameters, np.stack([shifts_mv[kind] for kind in lane.KINDS]))
    plain_offset, plain_curve, _ = trim_curves(parameters)
    for index, kind in enumerate(lane.KINDS):
        transistors = threshold_mv(lane.DECK_PREAMPS[kind], [cells["preamps"]]) - nominal
        model = offsets[index] + curves[index, 16] - plain_offset[0] - plain_curve[0, 16]
        assert np.sign(model) == np.sign(transistors) and abs(transistors) > 2.0, (kind, model, transistors)
        assert model == pytest.approx(transistors, rel=0.15), (kind, model, transistors)

    # +10 mV of DELVTRAND acts as 10 mV more gate voltage (the offset bench's delvtrand check), so on the padp
    # side's input device it is made up by about 10 mV less padp
    data = threshold_mv(lane.DECK_PREAMPS["data"], [cells["preamps"]]) - nominal
    assert -1.3 * NAMED["data"][1] < data < -0.7 * NAMED["data"][1]
