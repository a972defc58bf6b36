import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "cells"))
sys.path.insert(0, str(ROOT / "tests"))
import make_slice  # noqa: E402
from test_lane_netlist import lane_cells, read_subcircuits  # noqa: E402


def library():
    return read_subcircuits("\n".join(path.read_text() for path in sorted((ROOT / "cells").glob("*.sp"))))


def instances(name, subcircuits):
    """(instance, subcircuit, nets) of every subcircuit call below the named one."""
    found = []
    for words in subcircuits[name][1]:
        if words[0][0].upper() == "X":
            found.append((words[0], words[-1].lower(), words[1:-1]))
            if words[-1].lower() in subcircuits:
                found += instances(words[-1].lower(), subcircuits)
    return found


def test_slice_netlists_are_generated(tmp_path):
    (tmp_path / "slice_tx.sp").write_text(make_slice.tx_slice())
    (tmp_path / "slice_rx.sp").write_text(make_slice.rx_slice())
    for name in ("slice_tx.sp", "slice_rx.sp"):
        assert (tmp_path / name).read_text() == (ROOT / "cells" / name).read_text(), f"{name} differs from make_slice.py"


def test_every_call_in_the_slice_matches_its_definition():
    subcircuits = library()
    for top in ("slice_tx", "slice_rx"):
        for instance, called, nets in instances(top, subcircuits):
            assert called in subcircuits, f"{top}: {instance} calls {called}, which no cell defines"
            ports = subcircuits[called][0]
            assert len(nets) == len(ports), f"{top}: {instance} gives {called} {len(nets)} nets for {len(ports)} ports"


def test_slice_holds_every_lane_and_block():
    subcircuits = library()
    tx = [called for _, called, _ in instances("slice_tx", subcircuits)]
    rx = [called for _, called, _ in instances("slice_rx", subcircuits)]
    assert tx.count("tx_lane") == 17 and tx.count("tx_divider") == 1
    assert tx.count("tx_clock_spine") == 6 and tx.count("tx_clock_buffer") == 17
    assert rx.count("rx_lane") == 16 and rx.count("rx_clock_lane") == 1
    assert set(lane_cells()) <= set(tx) | set(rx)


def test_each_rx_lane_takes_its_own_spine_tap():
    subcircuits = library()
    taps = [nets[4] for _, called, nets in instances("slice_rx", subcircuits) if called == "rx_lane"]
    assert taps == [f"tap{lane}" for lane in range(16)]


def test_each_tx_lane_takes_the_taps_of_its_position():
    subcircuits = library()
    ports = subcircuits["tx_lane"][0]
    lanes = {instance: nets for instance, called, nets in instances("slice_tx", subcircuits) if called == "tx_lane"}
    for lane in [*range(16), "clock"]:
        named = dict(zip(ports, lanes["Xclock" if lane == "clock" else f"Xlane{lane}"]))
        position = make_slice.TX_TAP[16 if lane == "clock" else lane]
        assert [named[clock] for clock in make_slice.CLOCKS] == [f"{clock}_tap{position}" for clock in make_slice.CLOCKS]


def test_tx_lane_order_puts_the_clock_lane_in_the_middle():
    assert sorted(make_slice.TX_TAP) == list(range(17))
    assert make_slice.TX_TAP[16] == 8 and make_slice.TX_TAP[0] == 0 and make_slice.TX_TAP[15] == 16


def test_each_tx_spine_drives_its_own_clock():
    subcircuits = library()
    spines = [nets for _, called, nets in instances("slice_tx", subcircuits) if called == "tx_clock_spine"]
    assert [nets[0] for nets in spines] == list(make_slice.CLOCKS)
    for nets in spines:
        assert nets[1:18] == [f"{nets[0]}_tap{tap}" for tap in range(17)] and nets[18] == "vdd_spine"


def test_each_rx_lane_takes_its_own_code_and_half():
    subcircuits = library()
    ports = subcircuits["rx_lane"][0]
    for lane, (_, called, nets) in enumerate(item for item in instances("slice_rx", subcircuits) if item[1] == "rx_lane"):
        named = dict(zip(ports, nets))
        assert named["half"] == f"half_{lane}"
        assert [named[f"code{bit}"] for bit in range(6)] == [f"code{bit}_{lane}" for bit in range(6)]
    assert "half_clock" not in subcircuits["slice_rx"][0]
