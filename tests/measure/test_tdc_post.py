import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
import tdc_post  # noqa: E402

VDD = 1.2
P = 1 / 1.2e9
T_D = 150e-12        # crossing to bit 0
BIT_STEP = 30e-12    # bit b changes b steps after bit 0
SA_DELAY = 130e-12   # ck_sa to the SA decision instant
S_DELAY = (250e-12, 450e-12, 650e-12)
APERTURE = -80e-12   # counter samplers take their data this long before the clock


def ramp(t, t_edges, new_levels, start, rise=20e-12):
    """Logic waveform from edge times and the level after each edge."""
    v = np.full(len(t), float(start))
    for te, lv in zip(t_edges, new_levels):
        frac = np.clip((t - te) / rise + 0.5, 0, 1)
        v = np.where(t >= te - rise / 2, v * (1 - frac) + lv * frac, v)
    return v * VDD


def synthetic(folder, count0=1, sa_flip=None, dphi_error=None, swap_samplers=False,
              t_ref=None, edges=64, q0_rise_late=0.0, kick=0.0, bit1_lead=0.0,
              aperture=(APERTURE, APERTURE)):
    """A run folder as the deck and the decoder would leave it. kick delays
    the ring's phase by that time at each SA decision, in a 300 ps wide
    raised cosine, as the SA flops' clock edge does. aperture is (rising,
    falling): a bit is taken if it crosses mid-rail before the clock plus
    the aperture of its own polarity."""
    t_ref = 4 * P + P / 64 if t_ref is None else t_ref
    n1 = (3 - count0) % 4 + 8                     # count after crossing n1 is 3 mod 4
    t_first = n1 * P + 0.5 * P - SA_DELAY
    t_sa = t_first + 0.05e-9 + np.arange(edges) * t_ref
    t_end = t_sa[-1] + 3e-9
    t = np.arange(0, t_end, 5e-12)

    cross = np.arange(0, t_end / P + 1) * P
    count = (count0 + np.arange(len(cross))) % 32          # after crossing n
    cols = {}
    for b in range(5):
        bits = (count >> b) & 1
        ch = np.nonzero(np.diff(bits))[0] + 1
        late = q0_rise_late * (bits[ch] == 1) if b == 0 else 0
        step = -bit1_lead / BIT_STEP if b == 1 else b
        cols[f"q{b}"] = ramp(t, cross[ch] + T_D + step * BIT_STEP + late, bits[ch], bits[0])
    inst = t_sa + SA_DELAY

    def ring_turns(when):
        lag = np.zeros(len(when))
        for ti in inst:
            x = np.clip((when - ti) / 150e-12, -1, 1)
            lag += 0.5 * kick * (1 + np.cos(math.pi * x))
        return (when - lag) / P

    turns = ring_turns(t)
    for j in range(8):
        cols[f"d{j}"] = 0.3 * np.sin(2 * math.pi * (turns - j / 16))
    cols["ck"] = cols["d0"]
    def clock(rises):
        times = np.sort(np.concatenate([rises, rises + 0.6 * t_ref]))
        return ramp(t, times, [1, 0] * edges, 0)

    cols["ck_sa"] = clock(t_sa)
    delays = list(S_DELAY)
    if swap_samplers:
        delays[1], delays[2] = delays[2], delays[1]
    for m in range(3):
        cols[f"s{m + 1}"] = clock(t_sa + delays[m])

    def count_at(when):
        return sum(((np.interp(when, t, cols[f"q{b}"]) > VDD / 2).astype(int)) << b
                   for b in range(5))

    def sampled_at(clk):
        # a bit changing between the two instants is taken only if its own
        # polarity's aperture lies after it
        rise, fall = aperture
        early, late = count_at(clk + min(rise, fall)), count_at(clk + max(rise, fall))
        return (early | late) if fall <= rise else (early & late)

    turns_inst = ring_turns(inst)
    n_last = np.floor(turns_inst).astype(int)
    frac = turns_inst - n_last
    phi = (16 * count[n_last] + np.floor(16 * frac).astype(int)) % 512
    dphi = np.diff(np.concatenate([[0], phi])) % 512
    if dphi_error is not None:
        k, delta = dphi_error
        dphi[k] = (dphi[k] + delta) % 512
        dphi[k + 1] = (dphi[k + 1] - delta) % 512
    samples = [sampled_at(t_sa + delays[m]) for m in range(3)]

    with open(folder / "tdc.log", "w") as fh:
        fh.write("# t_ps sa c1 c2 c3 p dphi code_ok\n")
        for k in range(edges):
            sa = [int(np.sin(2 * math.pi * (frac[k] - j / 16)) > 0) for j in range(8)]
            if sa_flip is not None and k == sa_flip:
                sa[3] ^= 1
            bits = "".join(str(b) for b in reversed(sa))
            t_dec = (t_sa[k] - 0.05e-9 + 0.7 * t_ref) * 1e12
            fh.write(f"{t_dec:.0f} {bits} {samples[0][k]} {samples[1][k]} {samples[2][k]} "
                     f"{phi[k] % 16} {dphi[k]} 1\n")
    names = tdc_post.WAVE_NODES
    data = np.column_stack([t] + [cols[n] for n in names])
    np.savetxt(folder / "tdc_wave.txt", data, fmt="%.6e",
               header=" ".join(["time"] + names), comments="")
    with open(folder / "run.log", "w") as fh:
        fh.write(f"vdd_v = {VDD}\nt_first_ns = {t_first * 1e9}\n"
                 f"t_ref_ns = {t_ref * 1e9}\nn_edges = {edges}\n")
    return folder


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    folder = synthetic(tmp_path_factory.mktemp("clean"))
    return tdc_post.analyse(str(folder))


def test_known_run(clean):
    assert clean["code_errors"] == 0
    assert clean["counter_miscounts"] == 0
    assert abs(clean["f_ring_ghz"] - 1.2) < 1e-3
    assert abs(clean["sa_instant_ps"] - SA_DELAY * 1e12) < 7
    assert abs(clean["t_d_min_ps"] - T_D * 1e12) < 2
    assert abs(clean["t_g_bits_ps"] - 4 * BIT_STEP * 1e12) < 2
    assert abs(clean["t_d_rise_minus_fall_ps"]) < 1
    for pol in ("rise", "fall"):
        assert clean[f"smp_{pol}_lo_ps"] <= APERTURE * 1e12 + 0.5
        assert clean[f"smp_{pol}_hi_ps"] >= APERTURE * 1e12 - 0.5
        assert clean[f"smp_{pol}_hi_ps"] - clean[f"smp_{pol}_lo_ps"] < 15
    assert abs(clean["t_d_seen_min_ps"] - (T_D - APERTURE) * 1e12) < 15
    assert abs(clean["d_a_min_ps"] - (S_DELAY[0] - SA_DELAY) * 1e12) < 7
    assert abs(clean["d_b_min_ps"] - 200) < 10
    assert clean["carries_sampled"] >= 8 and clean["carries_31_0"] >= 1
    assert clean["walk_gap_max_lsb"] < 0.5


def test_margins_from_known_parts(clean):
    tg = clean["t_g_ps"]
    assert tg >= 4 * BIT_STEP * 1e12
    tdc = T_D * 1e12 - (S_DELAY[0] + APERTURE - SA_DELAY) * 1e12
    expect = [tdc, 200 - max(tg, tdc), tdc + P / 2 * 1e12 - 400, P / 2 * 1e12 - tdc - tg]
    got = [clean["margin_td_da_ps"], clean["margin_db_tg_ps"], clean["margin_tdc_db_ps"],
           clean["margin_p_tdc_tg_ps"]]
    assert all(abs(g - e) < 12 for g, e in zip(got, expect))
    assert clean["sec_margin_ps"] == pytest.approx(min(got))


def test_margins_pick_worst_in_both_orders():
    args = dict(td_min=140e-12, td_max=160e-12, tg=120e-12, da_min=30e-12, da_max=50e-12,
                db_min=190e-12, db2_max=410e-12, period=P)
    m, tdc_min, tdc_max = tdc_post.margins(**args)
    assert tdc_min == pytest.approx(90e-12) and tdc_max == pytest.approx(130e-12)
    assert m[0] == pytest.approx(90e-12)
    assert m[1] == pytest.approx(60e-12)
    assert m[2] == pytest.approx(90e-12 + P / 2 - 410e-12)
    assert m[3] == pytest.approx(P / 2 - 250e-12)
    args.update(tg=140e-12)
    m2, _, _ = tdc_post.margins(**args)
    assert m2[1] == pytest.approx(50e-12)          # T_DC now the larger of the two


def test_swapped_sampler_clocks_give_negative_d_b(tmp_path):
    got = tdc_post.analyse(str(synthetic(tmp_path, swap_samplers=True)))
    assert got["d_b_min_ps"] < 0 and got["sec_margin_ps"] < 0


def test_bit0_rise_fall_skew_has_its_sign(tmp_path):
    got = tdc_post.analyse(str(synthetic(tmp_path, q0_rise_late=12e-12)))
    assert abs(got["t_d_rise_minus_fall_ps"] - 12) < 1
    assert abs(got["t_d_max_ps"] - got["t_d_min_ps"] - 12) < 1


def test_one_wrong_edge_is_one_error(tmp_path):
    got = tdc_post.analyse(str(synthetic(tmp_path, dphi_error=(20, 16))))
    assert got["code_errors"] == 1 and got["count_code_errors"] == 1


def test_phase_error_counts(tmp_path):
    got = tdc_post.analyse(str(synthetic(tmp_path, dphi_error=(40, 2))))
    assert got["code_errors"] == 1 and got["count_code_errors"] == 0


def test_kick_at_the_decision_is_no_error(tmp_path):
    # taps 18 ps late at the decision, the SA flops reading them as they are,
    # on the deck's walk of 1.75 periods
    got = tdc_post.analyse(str(synthetic(tmp_path, kick=18e-12, t_ref=4 * P + 1.75 * P / 64)))
    assert got["code_errors"] == 0 and got["decode_off_lsb"] < 0.05
    assert 0.25 < got["phase_off_period_lsb"] < 0.4
    assert abs(got["sa_instant_ps"] - SA_DELAY * 1e12) < 7


def test_one_lsb_off_mid_code_is_an_error(tmp_path):
    # edges 6 and 10 sit near the middle of a code: one LSB either way is wrong
    (tmp_path / "up").mkdir()
    (tmp_path / "down").mkdir()
    up = tdc_post.analyse(str(synthetic(tmp_path / "up", dphi_error=(6, 1))))
    down = tdc_post.analyse(str(synthetic(tmp_path / "down", dphi_error=(10, -1))))
    assert up["code_errors"] == 1 and up["count_code_errors"] == 0
    assert down["code_errors"] == 1 and down["count_code_errors"] == 0
    assert 0.4 < up["decode_off_lsb"] < 0.7 and 0.3 < down["decode_off_lsb"] < 0.6


def period_taps(bounds_lsb, order=range(8), flat=None):
    """Taps whose 16 crossings sit at bounds_lsb (17 times in LSB of P, 0 to
    16) in every period, the phase linear in time between them."""
    t = np.arange(-0.2 * P, 1.2 * P, 0.1e-12)
    bounds_lsb = np.asarray(bounds_lsb, float)
    knots = np.concatenate([bounds_lsb[:-1] - 16, bounds_lsb, bounds_lsb[1:] + 16])
    lsb = np.interp(16 * t / P, knots, np.arange(-16, 33))
    taps = [0.3 * np.sin(2 * math.pi * (lsb - j) / 16) for j in order]
    if flat is not None:
        taps[flat] = np.full(len(t), -0.3)
    return t, taps


def test_ring_phase_reads_the_period_taps():
    # the first LSB stretched to 1.4, the other 15 shortened to fit
    bounds = np.concatenate([[0.0], 1.4 + np.arange(16) * 14.6 / 15])
    t, taps = period_taps(bounds)
    t_cross = tdc_post.crossings(t, taps[0], 0.0, True)
    assert len(t_cross) == 2
    when = t_cross[0] + np.array([0.7, 1.4 + 0.5 * 14.6 / 15, 8.0]) * P / 16
    got = tdc_post.ring_phase(t, taps, t_cross, np.zeros(3, int), when)
    expect = [0.5, 1.5, 7 + (8.0 - bounds[7]) / (bounds[8] - bounds[7])]
    assert got == pytest.approx(expect, abs=0.01)


def test_ring_phase_swapped_or_dead_tap_fails():
    t, taps = period_taps(np.arange(17.0), order=[0, 2, 1, 3, 4, 5, 6, 7])
    t_cross = tdc_post.crossings(t, taps[0], 0.0, True)
    with pytest.raises(tdc_post.Unreadable):
        tdc_post.ring_phase(t, taps, t_cross, [0], [t_cross[0] + P / 2])
    t, taps = period_taps(np.arange(17.0), flat=5)
    with pytest.raises(tdc_post.Unreadable):
        tdc_post.ring_phase(t, taps, t_cross, [0], [t_cross[0] + P / 2])


def test_decode_off_picks_the_worst_in_both_orders():
    true = np.array([16.5, 32.5])
    for dec, worst in (([16.6, 31.45], 0.1), ([15.2, 32.52], 0.3), ([16, 32], -0.5)):
        assert tdc_post.decode_off(np.array(dec), true) == pytest.approx(worst)
        assert tdc_post.decode_off(np.array(dec[::-1]), true[::-1]) == pytest.approx(worst)


def test_code_errors_boundaries():
    true = np.array([16.0, 16.9, 17.0, 511.9, 100.0])
    dec = np.array([16, 16, 17, 511, 84])
    assert tdc_post.code_errors(dec, true) == (1, 1)
    assert tdc_post.code_errors(np.array([17, 15]), np.array([16.5, 16.5])) == (2, 0)
    assert tdc_post.code_errors(np.array([0]), np.array([511.9])) == (0, 0)


def bounds_case(clk_edges):
    """capture_bounds of one sampler on bit 0 alone: clk_edges holds
    (dt in ps, new level, sample) a clock each."""
    clk = np.arange(1, len(clk_edges) + 1) * 1e-9
    edges = [clk + np.array([c[0] for c in clk_edges]) * 1e-12] + [np.array([])] * 4
    new = [np.array([c[1] for c in clk_edges])] + [np.array([], int)] * 4
    sampled = [[c[2], 0, 0, 0, 0] for c in clk_edges]
    return tdc_post.capture_bounds([clk], [sampled], edges, new)


def test_capture_bounds_per_polarity():
    # rising data taken up to -40 ps, falling data only up to -90 ps
    cases = [(-50, 1, 1), (-30, 1, 0), (-95, 0, 0), (-80, 0, 1), (-45, 1, 1), (-85, 0, 1)]
    for order in (cases, cases[::-1]):
        got = bounds_case(order)
        assert got[1] == pytest.approx((-45e-12, -30e-12))
        assert got[0] == pytest.approx((-95e-12, -85e-12))


def test_capture_bounds_overlap_widens():
    # a rising bit taken at -60 ps but missed at -70 ps: the boundary may be anywhere between
    got = bounds_case([(-60, 1, 1), (-70, 1, 0), (-100, 0, 0), (-50, 0, 1)])
    assert got[1] == pytest.approx((-70e-12, -60e-12))
    assert got[0] == pytest.approx((-100e-12, -50e-12))


def test_capture_bounds_without_a_polarity_fails():
    with pytest.raises(tdc_post.Unreadable, match="falling"):
        bounds_case([(-50, 1, 1), (-30, 1, 0), (-95, 0, 0)])


def test_seen_change_uses_each_bit_polarity():
    bounds = {1: (-45e-12, -40e-12), 0: (-95e-12, -90e-12)}
    first, last = tdc_post.seen_change([100e-12, 110e-12], [1, 0], bounds)
    assert first == pytest.approx(140e-12) and last == pytest.approx(205e-12)
    first, last = tdc_post.seen_change([110e-12, 100e-12], [0, 1], bounds)
    assert first == pytest.approx(140e-12) and last == pytest.approx(205e-12)


def test_polarity_split_sets_the_third_sample_margin(tmp_path):
    # bit 0 rises 30 ps later than it falls and bit 1 changes 30 ps after
    # bit 0's fall; rising bits are taken until 40 ps before the clock and
    # falling ones until 90 ps, then the other way round: the first change a
    # sampler can see is T_D + 70 ps (a rising bit) in the first case and
    # T_D + 40 ps (a falling bit 0) in the second
    d_a = S_DELAY[0] - SA_DELAY
    for name, aperture, seen in (("split", (-40e-12, -90e-12), 70e-12),
                                 ("swap", (-90e-12, -40e-12), 40e-12),
                                 ("even", (-65e-12, -65e-12), 65e-12)):
        (tmp_path / name).mkdir()
        got = tdc_post.analyse(str(synthetic(tmp_path / name, aperture=aperture,
                                             q0_rise_late=30e-12, bit1_lead=-30e-12)))
        expect = (T_D + seen - d_a + P / 2 - 400e-12) * 1e12
        assert got["t_d_seen_min_ps"] == pytest.approx((T_D + seen) * 1e12, abs=10)
        assert got["margin_tdc_db_ps"] == pytest.approx(expect, abs=10)
        # the walk meets only some kinds of change under half a turn, so
        # the third sample's distance bounds the margin from above
        assert got["c3_to_next_count_ps"] >= got["margin_tdc_db_ps"] - 0.5
        if name == "split":
            assert got["c3_to_next_count_ps"] == pytest.approx(expect, abs=10)


def test_bit1_leading_bit0_opens_the_window_early(tmp_path):
    # bit 1 changes 12 ps before bit 0: T_D is to bit 1, T_G from bit 1 to bit 4
    out = tdc_post.analyse(str(synthetic(tmp_path, bit1_lead=12e-12)))
    assert out["t_d_min_ps"] == pytest.approx((T_D - 12e-12) * 1e12, abs=2)
    assert out["t_g_bits_ps"] == pytest.approx((4 * BIT_STEP + 12e-12) * 1e12, abs=2)


def test_no_carry_fails(tmp_path):
    # a walk of a few edges that stays short of the crossing samples no carry
    folder = synthetic(tmp_path, t_ref=4 * P, edges=64)
    with pytest.raises(tdc_post.Unreadable):
        tdc_post.analyse(str(folder))


def test_no_31_to_0_carry_fails_and_one_passes(tmp_path):
    # eight periods an edge: the count after the walk's wrap steps by 8, so
    # whether it meets 0 with the phase under half a turn depends on the start
    (tmp_path / "ok").mkdir()
    (tmp_path / "miss").mkdir()
    ok = synthetic(tmp_path / "ok", count0=4, edges=33, t_ref=8 * P + P / 32)
    assert tdc_post.analyse(str(ok))["carries_31_0"] >= 1
    miss = synthetic(tmp_path / "miss", count0=8, edges=33, t_ref=8 * P + P / 32)
    with pytest.raises(tdc_post.Unreadable, match="31 -> 0"):
        tdc_post.analyse(str(miss))


def run_main(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "tdc_post.py")],
                          env=env, capture_output=True, text=True)


def test_main_prints_figures(tmp_path):
    res = run_main(synthetic(tmp_path))
    assert res.returncode == 0
    assert "code_errors = 0" in res.stdout and "sec_margin_ps = " in res.stdout


def test_missing_log_fails(tmp_path):
    folder = synthetic(tmp_path)
    (folder / "tdc.log").unlink()
    assert run_main(folder).returncode != 0


def test_garbled_log_fails(tmp_path):
    folder = synthetic(tmp_path)
    text = (folder / "tdc.log").read_text().splitlines()
    text[10] = text[10][:12]
    (folder / "tdc.log").write_text("\n".join(text) + "\n")
    assert run_main(folder).returncode != 0


def test_short_log_fails(tmp_path):
    folder = synthetic(tmp_path)
    text = (folder / "tdc.log").read_text().splitlines()
    (folder / "tdc.log").write_text("\n".join(text[:40]) + "\n")
    assert run_main(folder).returncode != 0


def test_wave_without_a_column_fails(tmp_path):
    folder = synthetic(tmp_path)
    lines = (folder / "tdc_wave.txt").read_text().splitlines()
    head = lines[0].split()
    cut = head.index("s2")
    rows = [" ".join(x for i, x in enumerate(l.split()) if i != cut) for l in lines]
    (folder / "tdc_wave.txt").write_text("\n".join(rows) + "\n")
    assert run_main(folder).returncode != 0


def test_missing_plan_fails(tmp_path):
    folder = synthetic(tmp_path)
    (folder / "run.log").write_text("vdd_v = 1.2\n")
    assert run_main(folder).returncode != 0


def counter_waves(t, t_cross, values):
    """Bits q0..q4 holding values[k] from 150 ps after crossing k on."""
    q = []
    for b in range(5):
        lv = [(v >> b) & 1 for v in values]
        q.append(ramp(t, t_cross + T_D, lv, 0))
    return q


def test_count_reference_after_the_start():
    t_cross = np.arange(40) * P + 1e-9
    t = np.linspace(0, t_cross[-1] + P, 40001)
    # start-up: 28, 19, 16 jumps in the first crossings, then +1 each
    values = [28, 19, 16] + [(17 + k) % 32 for k in range(37)]
    q = counter_waves(t, t_cross, values)
    expect, miss = tdc_post.count_truth(t, q, t_cross, VDD / 2, t_cross[10])
    assert miss == 0
    assert list(expect[10:14]) == [(17 + 7 + k) % 32 for k in range(4)]
    # the reference from the first crossing counts the start-up jumps as misses
    _, miss0 = tdc_post.count_truth(t, q, t_cross, VDD / 2, 0.0)
    assert miss0 == 38
    # one miscount after the reference is one miss
    values[20] = (values[20] + 1) % 32
    _, miss1 = tdc_post.count_truth(t, counter_waves(t, t_cross, values), t_cross, VDD / 2, t_cross[10])
    assert miss1 == 1


def test_count_reference_past_the_run_fails():
    t_cross = np.arange(10) * P
    t = np.linspace(0, 10 * P, 2001)
    q = counter_waves(t, t_cross, list(range(10)))
    with pytest.raises(tdc_post.Unreadable):
        tdc_post.count_truth(t, q, t_cross, VDD / 2, 20 * P)
