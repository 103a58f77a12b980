from pathlib import Path

import pytest

from curves import grid, pwl
from embergap import final_bench
from embergap.measure import MeasureError, good_drops, wake_timing

BENCHES = Path(__file__).resolve().parent.parent / "benches"
TIMES = grid(30e-6, 0.05e-6)
PD_FALL = [(0, 1.2), (2e-6, 1.2), (2.002e-6, 0.0)]
READY_RISE = [(0, 0.0), (13e-6, 0.0), (13.01e-6, 1.2)]


def test_wake_decks_list_the_same_instances():
    assert final_bench.instances(BENCHES / "wake.sp") == final_bench.instances(BENCHES / "wake_final.sp")


def test_instances_see_order_and_nodes(tmp_path):
    first = tmp_path / "a.sp"
    second = tmp_path / "b.sp"
    first.write_text("* a\nVDD VDD 0 1.2\nX1 VDD 0 A embergap\nCL A 0 2p\n.control\nif a < b\n.endc\n")
    second.write_text("* b\nVDD VDD 0 0\nCL A 0 1p\nX1 VDD 0 A embergap\n")
    assert final_bench.instances(first) != final_bench.instances(second)
    second.write_text("* b\nVDD VDD 0 0\nX1 VDD 0 A embergap\nCL A 0 1p\n")
    assert final_bench.instances(first) == final_bench.instances(second)


def test_held_bridge_needs_the_line_once(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    product = tmp_path / "macro.spice"
    deck = tmp_path / "deck.sp"
    deck.write_text("* deck\n.include macro.spice\n.include leaves.inc\nVDD VDD 0 1.2\n")
    product.write_text(final_bench.BRIDGE + "\n")
    text = final_bench.assemble(deck, "h.spice", "n.spice", held=True)
    assert final_bench.BRIDGE_HELD in text and final_bench.BRIDGE not in text
    assert "leaves.inc" not in text
    product.write_text("* no bridge here\n")
    with pytest.raises(MeasureError):
        final_bench.assemble(deck, "h.spice", "n.spice", held=True)


def test_settling_against_the_final_value_given():
    # VREF reaches 0.4995 V and creeps on; the operating point says 0.5012 V, so VREF is
    # 1.7 mV off at the end and has not settled, whatever its last point says
    vref = pwl(TIMES, [(2.5e-6, 0.0), (8e-6, 0.4995), (30e-6, 0.4997)])
    ready, pd = pwl(TIMES, READY_RISE), pwl(TIMES, PD_FALL)
    figures, reason = wake_timing(TIMES, vref, ready, pd)
    assert reason is None and figures["settle_us"] < 7
    figures, reason = wake_timing(TIMES, vref, ready, pd, final=0.5012)
    assert reason is not None and "not settled" in reason


def test_bypass_step_and_good_drops():
    vref = pwl(TIMES, [(2.5e-6, 0.0), (8e-6, 0.5), (13.02e-6, 0.5), (13.05e-6, 0.50008)])
    ready = pwl(TIMES, READY_RISE)
    assert final_bench.bypass_step(TIMES, vref, ready, 0.6) == pytest.approx(0.08, rel=1e-3)
    good = pwl(TIMES, [(3e-6, 0.0), (3.01e-6, 1.2), (5e-6, 1.2), (5.01e-6, 0.0), (5.5e-6, 0.0), (5.51e-6, 1.2)])
    assert good_drops(TIMES, good, ready, 0.6) == 1
    assert good_drops(TIMES, pwl(TIMES, [(3e-6, 0.0), (3.01e-6, 1.2)]), ready, 0.6) == 0
