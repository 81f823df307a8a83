# ------------------------------------------------------------------------------
# test_whole.py  figures of the whole-monitor benches
# ------------------------------------------------------------------------------
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import whole  # noqa: E402
from measure import MeasureError  # noqa: E402


def test_measures_pass_through_and_missing_ones_fail(tmp_path):
    values = whole.figures("stress", "vox_max_v = 2.66\nvds_max_v = 2.82\nmpg_vox = 2.1\n", tmp_path, 1.2)
    assert values["vox_max_v"] == pytest.approx(2.66) and values["vds_max_v"] == pytest.approx(2.82)
    with pytest.raises(MeasureError):
        whole.figures("stress", "vox_max_v = 2.66\n", tmp_path, 1.2)


def test_deck_steps_read_the_deck(tmp_path):
    deck = tmp_path / "bench.sp"
    deck.write_text("bench\n.param tmax = 0.5u\n.param tstep = 100n\n.tran {tstep} 1m 0 {tmax}\n.end\n")
    assert whole.deck_step(deck) == pytest.approx(0.5e-6)
    assert whole.deck_step(deck, "tstep") == pytest.approx(100e-9)
    deck.write_text("bench\n.param tmax=50n\n.end\n")
    assert whole.deck_step(deck) == pytest.approx(50e-9)
    with pytest.raises(MeasureError):
        whole.deck_step(deck, "tstep")
    deck.write_text("bench\n.tran 100n 1m 0 0.5u\n.end\n")
    with pytest.raises(MeasureError):
        whole.deck_step(deck)
    deck.write_text("bench\n.param tmax = fast\n.end\n")
    with pytest.raises(MeasureError):
        whole.deck_step(deck)


def test_every_whole_deck_sets_both_steps():
    for bench in ["trip", "ripple", "monitor", "power", "stress", "start", "kick", "settle"]:
        assert whole.deck_step(whole.BENCHES / f"{bench}.sp") > 0
        assert whole.deck_step(whole.BENCHES / f"{bench}.sp", "tstep") > 0
