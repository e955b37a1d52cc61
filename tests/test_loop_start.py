import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("loop_bench", ROOT / "benches" / "loop.py")
loop = importlib.util.module_from_spec(spec)
spec.loader.exec_module(loop)


def test_whole_top_holds_its_stored_start_through_the_operating_point():
    setting = loop.Setting(11, 0, 1, 0.356)
    start = {"xtop.vringa": 0.3809, "xtop.vmid": 0.3498, "xtop.xdivider.p0": 0.2}
    deck = loop.top_deck("h.spice", "n.spice", 0.7, setting, [1e-9, 5e-9], 9e-9, start, {"p0": 0.0, "p1": 0.7})
    tran = [line for line in deck.splitlines() if line.startswith(".tran")]
    assert len(tran) == 1 and not tran[0].split()[-1].lower() == "uic"
    assert ".ic v(xtop.vringa)=0.380900" in deck
    assert ".ic v(xtop.vmid)=0.349800" in deck
    assert ".ic v(xtop.xdivider.p0)=0.000000" in deck
    assert ".ic v(xtop.xdividerb.p1)=0.700000" in deck
    assert ".ic v(xtop.vctrl)=0.356000" in deck
