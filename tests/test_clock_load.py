import re
from pathlib import Path

import pytest

import clock_load
from spice import BenchError

CORNER = {"folder": Path("/nonexistent"), "header": Path("header.spice"), "netlist": Path("cells.spice"),
          "name": "typical", "vdd": 0.7}


# ENERGY SUM
def test_energy_sum_charges_fifteen_lanes_of_clock_load():
    parts = clock_load.energy_parts(0.5, 0.08, 12.0, 6.0)
    assert parts["rx_clock_pj"] == pytest.approx(0.18)
    assert parts["tx_clock_pj"] == pytest.approx(0.09)
    assert parts["energy_pj"] == pytest.approx(0.5 + 0.08 + 0.18 + 0.09)
    assert clock_load.energy_parts(0.5, 0.08, 6.0, 12.0)["energy_pj"] == pytest.approx(parts["energy_pj"])
    assert clock_load.energy_parts(0.5, 0.08, 12.0, 6.0, lanes=1)["energy_pj"] == pytest.approx(0.598)


@pytest.mark.parametrize("bad", [None, 0.0, -1.0, float("nan"), "0.5", True])
def test_energy_sum_fails_on_a_missing_or_garbled_part(bad):
    with pytest.raises(BenchError):
        clock_load.energy_parts(bad, 0.08, 12.0, 6.0)
    with pytest.raises(BenchError):
        clock_load.energy_parts(0.5, 0.08, bad, 6.0)


def test_energy_sum_fails_on_a_bad_lane_count():
    for lanes in (0, 15.0, None):
        with pytest.raises(BenchError):
            clock_load.energy_parts(0.5, 0.08, 12.0, 6.0, lanes=lanes)


# ONE LANE'S LOAD
def test_load_leaves_out_the_first_stage_the_lane_deck_carries():
    parts = clock_load.load_parts({"delay_line": 10.0, "divider": 3.0, "saff": 4.0, "demux": 5.0, "stand_in": 3.0})
    assert parts["load_fj"] == pytest.approx(22.0)
    assert parts["in_lane_deck_fj"] == pytest.approx(0.2)
    assert parts["fj_per_bit"] == pytest.approx(21.8)


def test_load_fails_on_a_missing_or_dead_supply():
    full = {"delay_line": 10.0, "divider": 3.0, "saff": 4.0, "demux": 5.0, "stand_in": 3.0}
    with pytest.raises(BenchError):
        clock_load.load_parts({key: value for key, value in full.items() if key != "demux"})
    with pytest.raises(BenchError):
        clock_load.load_parts(full | {"saff": 0.0})
    with pytest.raises(BenchError):
        clock_load.load_parts(full | {"divider": float("nan")})


def test_bad_codes_fail_before_any_run():
    with pytest.raises(BenchError):
        clock_load.rx_clock_load_energy(CORNER, 64, 0)
    with pytest.raises(BenchError):
        clock_load.rx_clock_load_energy(CORNER, 5, 2)


# DECK
def test_deck_sets_the_code_and_half_and_gives_each_block_its_own_supply():
    deck = clock_load.clock_load_deck(CORNER, 37, 1, "out.txt")
    ties = dict(re.findall(r"^Rcode(\d) code\d (\S+) 1k$", deck, flags=re.MULTILINE))
    assert [ties[str(bit)] != "0" for bit in range(6)] == [True, False, True, False, False, True]
    assert re.search(r"^Rhalf half vdd_delay_line 1k$", deck, flags=re.MULTILINE)
    for line, supply in (("Xdelay tap15 ", "vdd_delay_line"), ("Xdivider ", "vdd_divider"),
                         ("Xeven ", "vdd_saff"), ("Xodd ", "vdd_saff"), ("Xdemux ", "vdd_demux")):
        instance = next(text for text in deck.splitlines() if text.startswith(line))
        assert instance.split()[-3] == supply
    assert deck.count("rx_delay_line_input") == 15
    assert "Xspine in tap0" in deck and " vdd_spine 0 clock_spine" in deck
    assert "Rin in_src in 100" in deck
