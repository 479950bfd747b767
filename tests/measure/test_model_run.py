import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches", "model"))
import decks  # noqa: E402
import noise_fit  # noqa: E402
import run  # noqa: E402
import supply_fit  # noqa: E402
from model.params import Params  # noqa: E402


def test_code_levels_band_and_sign():
    pins = decks.code_levels(0, 0b100000000001, -1)
    assert (pins["band2"], pins["band1"], pins["band0"]) == (1, 1, 1)    # index 0: every cap
    assert pins["i0"] == 1 and pins["i11"] == 1 and pins["i5"] == 0
    assert all(pins[f"p{k}"] == 1 for k in range(7))                     # -1: all ones
    pins = decks.code_levels(6, 0, 63)
    assert (pins["band2"], pins["band1"], pins["band0"]) == (0, 0, 1)
    assert pins["p6"] == 0 and all(pins[f"p{k}"] == 1 for k in range(6))
    pins = decks.code_levels(7, 0, -64)
    assert pins["p6"] == 1 and all(pins[f"p{k}"] == 0 for k in range(6))


def test_code_stimulus_edges(monkeypatch):
    monkeypatch.setattr(decks, "VDD", 1.2)
    lines, starts, stop = decks.code_stimulus([(0, 0, 0, 5e-9), (0, 1, 0, 4e-9)])
    assert starts == [0.0, 5e-9] and stop == pytest.approx(9e-9)
    i0 = next(ln for ln in lines if ln.startswith("Vi0 "))
    # low until the step, high one logic edge later
    assert "5.0000e-09 0.0000" in i0 and "5.0500e-09 1.2000" in i0


def test_code_pins_from_kit_buffers(monkeypatch):
    monkeypatch.setattr(decks, "VDD", 1.2)
    lines, _, _ = decks.code_stimulus([(4, 2048, 0, 5e-9)])
    # the kit cell: output first, then input
    drivers = {ln.split()[1]: ln.split()[-1] for ln in lines if ln.startswith("xd") and ln.split()[2].endswith("_l")}
    assert len(drivers) == 22
    assert drivers["band2"] == "sg13g2_buf_16" and drivers["band0"] == "sg13g2_buf_4" and drivers["i0"] == "sg13g2_buf_1"
    # the sources drive the buffers' inputs, never a pin
    assert all(ln.split()[1].endswith("_l") for ln in lines if ln.startswith("V"))


def test_point_segments_settle():
    segs = decks.point_segments([(0, 1792), (0, 2304), (1, 2304)])
    assert segs[0][3] == pytest.approx(decks.START + decks.MEASURE)             # from the operating point
    assert segs[1][3] == pytest.approx(decks.SETTLE_I + decks.MEASURE)       # I step
    assert segs[2][3] == pytest.approx(decks.SETTLE_BAND + decks.MEASURE)    # band step


def test_snake_order():
    assert decks.snake((0, 1), (1, 2)) == [(0, 1), (0, 2), (1, 2), (1, 1)]


def test_unfilled_placeholder_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(decks, "DECKS", str(tmp_path))
    (tmp_path / "t.sp").write_text("title\n.include @HEADER@\n.include @STIM@\n")
    assert "@" not in decks.fill("t.sp", HEADER="h", STIM="s")
    with pytest.raises(ValueError):
        decks.fill("t.sp", HEADER="h")


def test_supply_plan_segments():
    plan = supply_fit.supply_plan(5, 1393)
    seg = supply_fit.SEG
    assert len(plan) == len(seg)
    assert plan[seg["run"]][5] == supply_fit.RUN and plan[seg["run"]][2] == 0
    assert plan[seg["run"]][3] >= supply_fit.REF_RUN_S + 2e-9          # settles before its window
    assert (plan[seg["p_lo"]][2], plan[seg["p_hi"]][2]) == (-64, 63)
    assert plan[seg["i_hi"]][1] - plan[seg["i_lo"]][1] == 256
    assert all(step[4] == 0 for step in plan)
    assert supply_fit.supply_plan(5, 4000)[seg["i_hi"]][1] == run.CODES - 1


def test_pushing_plan_segments():
    for offset in (supply_fit.DV, -supply_fit.DV, 0.0):
        (seg,) = supply_fit.pushing_plan(5, 1393, offset)
        assert seg[1] == 1393 + 256 and seg[4] == offset
        assert seg[3] >= decks.START and decks.START < seg[5] < seg[3] - 4e-9
    assert supply_fit.pushing_plan(5, 4000, supply_fit.DV)[0][1] == run.CODES - 1


def test_kvdd_1mhz_paths():
    push = {"df_dvcc": 10e6, "dvd_dvcc": 0.01, "dvbn_dvcc": 0.02, "f_nom": 1e9}
    held = {"dc": {"vbn": 0.02 + 0j, "vd": 0.01 + 0j}, "1mhz": {"vbn": 0.02 + 0j, "vd": 0.01 + 0j}}
    k, direct = supply_fit.kvdd_1mhz(push, -1e9, 5e8, held)
    assert k == pytest.approx(0.01) and direct == pytest.approx((10e6 + 1e7 - 1e7) / 1e9)
    # vbn at 1 MHz following vcc by 0.05 V/V at 90 degrees, where the bias cell held it at DC
    loose = {"dc": held["dc"], "1mhz": {"vbn": 0.05j, "vd": 0.01 + 0j}}
    k, direct = supply_fit.kvdd_1mhz(push, -1e9, 5e8, loose)
    assert k == pytest.approx((direct * 1e9 - 1e9 * 0.01 + 5e8 * 0.05j) / 1e9)


def rises(pwl, level):
    pts = [tuple(map(float, pair)) for pair in zip(pwl.split()[0::2], pwl.split()[1::2])]
    mid = level / 2

    def at(t0, v0, t, v):
        return t0 + (mid - v0) * (t - t0) / (v - v0)
    up = [at(t0, v0, t, v) for (t0, v0), (t, v) in zip(pts, pts[1:]) if v0 < mid <= v]
    down = [at(t0, v0, t, v) for (t0, v0), (t, v) in zip(pts, pts[1:]) if v0 >= mid > v]
    return up, down


def test_reference_runs_whole_periods(monkeypatch):
    monkeypatch.setattr(supply_fit, "VDD", 1.2)
    plan = [(0, 0, 0, 20e-9, 0.0, 9e-9), (0, 0, 0, 25e-9, 0.0, supply_fit.RUN), (0, 0, 0, 5e-9, 0.0, None)]
    starts = [1e-9, 21e-9, 46e-9]
    up, down = rises(supply_fit.reference_pwl(plan, starts), 1.2)
    # the pulse: one, 2 ns wide; the run: every 10 ns from its start, half high
    assert up[0] == pytest.approx(10.02e-9) and down[0] == pytest.approx(12.02e-9)
    assert up[1:] == pytest.approx([21.02e-9, 31.02e-9, 41.02e-9])
    assert [d - u for u, d in zip(up[1:], down[1:])] == pytest.approx([5e-9] * 3, abs=1e-12)
    # low again by the next segment's start (but for the edge), and the read
    # window holds two whole periods
    assert down[-1] <= starts[2] + 40e-12
    lo, hi = starts[2] - supply_fit.REF_RUN_S, starts[2]
    assert sum(lo <= u < hi for u in up) == 2 and sum(lo <= d < hi for d in down) == 2


def fake_bench(tmp_path, monkeypatch, log="ok\n", commands=None):
    class Done:
        returncode = 0

    def ngspice(cmd, cwd, stdout, stderr):
        if commands is not None:
            commands.append(cmd)
        stdout.write(log)
        return Done()
    monkeypatch.setattr(decks.subprocess, "run", ngspice)
    bench = object.__new__(decks.Bench)
    bench.workdir, bench.good, bench.tmax, bench.step = str(tmp_path), [], {}, decks.STEPS[0]
    return bench


def test_every_job_runs_and_returns(tmp_path, monkeypatch):
    bench = fake_bench(tmp_path, monkeypatch)
    jobs = [(name, (lambda lead, name=name: (str(tmp_path / f"{name}.sp"), name)), (4, 2048))
            for name in ("supply", "side0", "side1", "isf", "noise")]
    runs = bench.run(jobs)
    assert sorted(runs) == ["isf", "noise", "side0", "side1", "supply"]
    assert runs["side1"][1] == "side1"


def test_lean_fit_runs_the_supply_deck_alone(tmp_path, monkeypatch):
    bench = fake_bench(tmp_path, monkeypatch)
    seen = []
    def fake_run(jobs, processes=2):
        seen.append(([j[0] for j in jobs], processes))
        for name in ("balance.txt", "balance_ac.txt"):
            (tmp_path / name).write_text("ring_unbalance_v = 1e-09\n")
        return {j[0]: ("", None) for j in jobs}
    monkeypatch.setattr(bench, "run", fake_run)
    params = Params.nominal()
    run.second_stage(bench, params, 5, 1400, [2, 5, 6], lean=True)
    run.second_stage(bench, params, 5, 1400, [2, 5, 6], lean=False)
    run.second_stage(bench, params, 5, 1400, [2, 5, 6], lean=False, noise=False)
    assert seen[0] == (["supply"], 1)
    assert seen[1][0] == ["supply", "side0", "side1", "push_hi", "push_lo", "push_bn", "supply_ac", "isf", "noise"]
    assert seen[2][0] == ["supply", "side0", "side1", "push_hi", "push_lo", "push_bn", "supply_ac"]


def test_noise_decks_only_where_a_row_reads_jitter():
    # the lock judges jitter at slow and the stretch row at typ; fast reads none
    assert run.jitter_corners() == {"slow", "typ"}


def test_jitter_corners_follow_the_rows(tmp_path, monkeypatch):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "a"\n[[corner]]\nname = "b"\n'
                      '[[spec]]\nname = "j"\nfigure = "model.jitter_ps"\n'
                      '[[spec]]\nname = "r"\nfigure = "model.ripple_pp_ps"\ncorners = ["b"]\n')
    monkeypatch.setattr(run, "LIMITS", str(limits))
    assert run.jitter_corners() == {"a", "b"}
    limits.write_text('[[corner]]\nname = "a"\n[[spec]]\nname = "r"\nfigure = "model.ripple_pp_ps"\n')
    assert run.jitter_corners() == set()


def test_lock_point_alone_or_the_bench_fails(tmp_path, monkeypatch):
    bench = fake_bench(tmp_path, monkeypatch, log="Error: The operating point could not be simulated successfully.\n")
    bench.good = [(4, 2304), (3, 1792)]
    leads = []

    def build(lead):
        leads.append(lead)
        return str(tmp_path / "noise.sp"), None
    with pytest.raises(RuntimeError, match="no operating point"):
        bench.run([("noise", build, (4, 1393), None, True)], processes=1)
    assert leads == [None]


def recording_build(tmp_path, deck, plan=None):
    """(build, leads): a deck builder that records the leads it is given."""
    leads = []

    def build(lead):
        leads.append(lead)
        return str(tmp_path / deck), plan
    return build, leads


def test_other_leads_after_a_failed_start(tmp_path, monkeypatch):
    bench = fake_bench(tmp_path, monkeypatch, log="Error: The operating point could not be simulated successfully.\n")
    bench.good = [(4, 2304)]
    build, leads = recording_build(tmp_path, "isf.sp")
    with pytest.raises(RuntimeError, match="no operating point"):
        bench.run([("isf", build, (4, 1393))], processes=1)
    assert leads[0] == (4, 2304) and leads[-1] is None and len(leads) > 2


def test_source_stepping_serves(tmp_path, monkeypatch):
    log = ("Warning: Dynamic gmin stepping failed\nWarning: True gmin stepping failed\n"
           "Note: Starting source stepping\nNote: Source stepping completed\n")
    bench = fake_bench(tmp_path, monkeypatch, log=log)
    build, leads = recording_build(tmp_path, "noise.sp")
    runs = bench.run([("noise", build, (4, 1393), None, True)], processes=1)
    assert "noise" in runs and leads == [None]


def test_failed_transient_operating_point_fails(tmp_path, monkeypatch):
    log = ("Warning: source stepping failed\nNote: Transient op started\n"
           "Error: Transient op failed, timestep too small\n")
    bench = fake_bench(tmp_path, monkeypatch, log=log)

    def build(lead):
        return str(tmp_path / "noise.sp"), None
    with pytest.raises(RuntimeError, match="no operating point"):
        bench.run([("noise", build, (4, 1393), None, True)], processes=1)


def test_noise_deck_off_balance_fails():
    assert noise_fit.ring_balance("x\nring_unbalance_v = 2.5e-07\n") == pytest.approx(2.5e-7)
    with pytest.raises(RuntimeError, match="ring_unbalance_v"):
        noise_fit.ring_balance("v(xpll.pfine) = 1.05\n")


@pytest.mark.parametrize("off, deck", [("balance.txt", "noise"), ("balance_ac.txt", "supply_ac")])
def test_off_balance_fails_the_bench(tmp_path, monkeypatch, off, deck):
    bench = fake_bench(tmp_path, monkeypatch)

    def fake_run(jobs, processes=2):
        for name in ("balance.txt", "balance_ac.txt"):
            (tmp_path / name).write_text("ring_unbalance_v = 0.005\n" if name == off else "ring_unbalance_v = 0\n")
        return {j[0]: ("", None) for j in jobs}
    monkeypatch.setattr(bench, "run", fake_run)
    with pytest.raises(RuntimeError, match=f"{deck} deck: stage 0 5 mV off balance"):
        run.second_stage(bench, Params.nominal(), 5, 1400, [2, 5, 6], lean=False)


def test_transient_operating_point_serves(tmp_path, monkeypatch):
    log = ("Warning: Dynamic gmin stepping failed\nWarning: source stepping failed\n"
           "Note: Transient op finished successfully\n")
    bench = fake_bench(tmp_path, monkeypatch, log=log)
    build, leads = recording_build(tmp_path, "push_lo.sp", "plan")
    runs = bench.run([("push_lo", build, (4, 1393))], processes=1)
    assert runs["push_lo"][1] == "plan" and len(leads) == 1


@pytest.mark.parametrize("template, extra", [("supply_ac.sp", {}), ("noise.sp", {"VDDV": "1.2", "HALF": "0.6"})])
def test_small_signal_decks_fill(template, extra):
    # the items Bench.deck gives every template, and the deck's own
    items = dict(HEADER="h", NETLIST="n", ROOT="r", STIM="s", KICKP="p", KICKN="m", TMAX="10p", STDCELL="c")
    text = decks.fill(template, **items, **extra)
    assert ".control" in text and "rusage all" in text
