"""Chain static power is read only once the whole chain has settled (issue 13 loose end: the slow
extracted DCVS chain showed 14 uW "static" power: its gate 10 still switched in the last 1 ns of a
5 ns state). Planted: states far too short for the chain: without longer states there is no P_ss
(and no valid chain); with them, the state is lengthened and P_ss is leakage again.
"""
import sys
from pathlib import Path

REPO = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(REPO))
from characterisation import spice  # noqa: E402
from demonstrators import chains  # noqa: E402


def test_static_power_waits_for_the_last_stage(tmp_path, monkeypatch):
    m = chains.kit_nand()
    c = spice.CORNERS["slow"]
    monkeypatch.setattr(chains, "HALF", 0.6e-9)   # gate 10 of the kit chain needs about 0.6 ns at slow
    monkeypatch.setattr(chains, "HALF_FACTORS", (1,))
    short = chains.measure([m] * chains.N, c, "static", tmp_path / "short")
    assert short.p_static is None and not short.ok
    monkeypatch.setattr(chains, "HALF_FACTORS", (1, 4, 8))
    longer = chains.measure([m] * chains.N, c, "static", tmp_path / "long")
    assert longer.ok and longer.half > 0.6e-9
    assert 0 < longer.p_static < 100e-9, longer.p_static   # leakage: tens of nW at most
