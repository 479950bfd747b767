import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches", "model"))
import run  # noqa: E402


def test_code_levels_band_and_sign():
    pins = run.code_levels(0, 0b100000000001, -1)
    assert (pins["band2"], pins["band1"], pins["band0"]) == (1, 1, 1)    # index 0: every cap
    assert pins["i0"] == 1 and pins["i11"] == 1 and pins["i5"] == 0
    assert all(pins[f"p{k}"] == 1 for k in range(7))                     # -1: all ones
    pins = run.code_levels(6, 0, 63)
    assert (pins["band2"], pins["band1"], pins["band0"]) == (0, 0, 1)
    assert pins["p6"] == 0 and all(pins[f"p{k}"] == 1 for k in range(6))
    pins = run.code_levels(7, 0, -64)
    assert pins["p6"] == 1 and all(pins[f"p{k}"] == 0 for k in range(6))


def test_code_stimulus_edges(monkeypatch):
    monkeypatch.setattr(run, "VDD", 1.2)
    lines, starts, stop = run.code_stimulus([(0, 0, 0, 5e-9), (0, 1, 0, 4e-9)])
    assert starts == [0.0, 5e-9] and stop == pytest.approx(9e-9)
    i0 = next(ln for ln in lines if ln.startswith("Vi0 "))
    # low until the step, high one logic edge later
    assert "5.0000e-09 0.0000" in i0 and "5.0500e-09 1.2000" in i0


def test_point_segments_settle():
    segs = run.point_segments([(0, 1792), (0, 2304), (1, 2304)])
    assert segs[0][3] == pytest.approx(run.START + run.MEASURE)             # from the operating point
    assert segs[1][3] == pytest.approx(run.SETTLE_I + run.MEASURE)       # I step
    assert segs[2][3] == pytest.approx(run.SETTLE_BAND + run.MEASURE)    # band step


def test_snake_order():
    assert run.snake((0, 1), (1, 2)) == [(0, 1), (0, 2), (1, 2), (1, 1)]


def test_unfilled_placeholder_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(run, "DECKS", str(tmp_path))
    (tmp_path / "t.sp").write_text("title\n.include @HEADER@\n.include @STIM@\n")
    assert "@" not in run.fill("t.sp", HEADER="h", STIM="s")
    with pytest.raises(ValueError):
        run.fill("t.sp", HEADER="h")
