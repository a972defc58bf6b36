import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import block_deck  # noqa: E402
from fit import FitError  # noqa: E402

ERRORS = (block_deck.DeckError, FitError)


@pytest.fixture
def ran(monkeypatch, tmp_path):
    """block_deck with ngspice replaced by a log, and the deck it would have run."""
    monkeypatch.setattr(block_deck, "BUILD", tmp_path)
    written = {}

    def run(log):
        def fake(deck):
            written["deck"] = deck.read_text()
            return log
        monkeypatch.setattr(block_deck, "run_ngspice", fake)
        return block_deck.run_at_corner("tx_clock_spine_tb.sp", "slow"), written["deck"]
    return run


def test_figures_and_the_retargeted_deck(ran):
    log = "tap_skew_ps = 5.986\ntap_edge_max_ps = 35.2\nspine_power_uw = 1700\nfailed_measures = 0\n"
    (figures, _), deck = ran(log)
    assert figures["tap_skew_ps"] == pytest.approx(5.986)
    assert "7nm_SS.pm" in deck and "7nm_TT.pm" not in deck and ".temp 125" in deck
    assert f".include {ROOT / 'cells' / 'tx_clock_spine.sp'}" in deck and "../cells/" not in deck


def test_failed_measures_fail(ran):
    with pytest.raises(ERRORS, match="2 measures failed"):
        ran("tap_skew_ps = 5.986\ntap_edge_max_ps = 35.2\nspine_power_uw = 1700\nfailed_measures = 2\n")


def test_a_missing_figure_fails(ran):
    with pytest.raises(ERRORS, match="did not print tap_edge_max_ps"):
        ran("tap_skew_ps = 5.986\nspine_power_uw = 1700\nfailed_measures = 0\n")


def test_a_log_without_figures_fails(ran):
    with pytest.raises(ERRORS, match="no figures"):
        ran("Note: no echo\n")


def test_an_unknown_corner_fails():
    with pytest.raises(ERRORS, match="no corner"):
        block_deck.run_at_corner("tx_clock_spine_tb.sp", "nominal")
