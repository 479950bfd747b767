import math
import os
import subprocess
import sys

import pytest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "..", "benches"))
import deck_values  # noqa: E402
import osc_post  # noqa: E402
import osc_sweep  # noqa: E402

POST = os.path.join(HERE, "..", "..", "benches", "osc_post.py")
CODES = osc_post.CODES


def ring(band, code, temp_pct=0.0):
    """A made-up ring: 0.6 GHz x 1.12^band, +33 % over the I codes, linear."""
    return 0.6 * 1.12 ** band * (1 + 0.33 * code / 4095) * (1 + temp_pct / 100)


COLD = {(0, -63): 0.33, (0, 63): 0.32, (4095, -63): 0.31, (4095, 63): 0.305}


def log_lines(f=ring, drift=(-1.0, 2.0), kvdd=(1.0, 1.001), p=(0.99, 1.01), div=1.0, cold=COLD):
    out = []
    for b in range(8):
        for c in CODES:
            out.append(f"f_b{b}_c{c} = {f(b, c):.9g}")
        out.append(f"fd_b{b}_t-40 = {f(b, 2048) * (1 + drift[0] / 100):.9g}")
        out.append(f"fd_b{b}_t125 = {f(b, 2048) * (1 + drift[1] / 100):.9g}")
        out.append(f"swing_b{b} = {0.27 + 0.001 * b}")
        out.append(f"vbc_b{b} = {0.28 - 0.001 * b}")
        out.append(f"steer_b{b} = {0.35 + 0.01 * b}")
        out.append(f"emitter_b{b} = 0.6")
        out.append(f"iring_ma_b{b} = {7.0 + 0.1 * b}")
    kb = 3
    fmid = f(kb, 2048)
    out.append(f"kv_band = {kb}")
    out.append(f"kvdd_band = {kb}")
    out.append("kvdd_icode = 1800")
    out.append(f"fv_dv-0.05 = {fmid * kvdd[0]:.9g}")
    out.append(f"fv_dv0.05 = {fmid * kvdd[1]:.9g}")
    for dv in ("-0.05", "0.05"):
        out.append(f"hbt_sw_uw_dv{dv} = 116")
        out.append(f"hbt_cr_uw_dv{dv} = 56")
        out.append(f"hbt_tap_uw_dv{dv} = 59")
    out.append(f"fp_s0 = {fmid * p[0]:.9g}")
    out.append(f"fp_s1 = {fmid * p[1]:.9g}")
    out.append(f"div_ratio = {div}")
    out.append("late_windows = 0")
    for (c, q), v in cold.items():
        out.append(f"x1v425_t-40_steer_c{c}_p{q} = {v}")
        out.append(f"x1v425_t-40_emitter_c{c}_p{q} = {v + 0.1}")
    out.append("x1v425_t-40_swing_p-63 = 0.28")
    out.append("x1v425_t-40_swing_p63 = 0.27")
    out.append("x1v425_t125_vbc = 0.29")
    out.append("x1v425_t125_swing = 0.27")
    return out


def figures(lines):
    values = {}
    for line in lines:
        m = deck_values.LINE.match(line)
        values[m[1]] = float(m[2])
    return osc_post.figures(values)


def test_range_and_known_drift():
    out = figures(log_lines())
    assert out["f_low_ghz"] == pytest.approx(0.6)
    assert out["f_high_ghz"] == pytest.approx(0.6 * 1.12 ** 7 * 1.33)
    assert out["monotonic"] == 1
    # the drift range includes the corner's own value: -1 % to +2 % is 3 %
    assert out["drift_max_pct"] == pytest.approx(3.0, rel=1e-6)
    assert out["drift_b0_pct"] == pytest.approx(3.0, rel=1e-6)
    assert out["span_min_pct"] == pytest.approx(33.0, rel=1e-6)
    assert out["step_max_pct"] == pytest.approx(12.0, rel=1e-6)
    assert out["fine_span_margin_pct"] == pytest.approx(33 - (12 + 5 + 6 + 4), rel=1e-6)


def test_overlap_known_answer():
    # bands 1.12 apart with a 1.33 span: band b's top over band b+1's bottom
    out = figures(log_lines())
    f = lambda b, c: ring(b, c)
    span = f(1, 4095) - f(1, 0)
    expect = min(100 * (f(b, 4095) - f(b + 1, 0)) / (f(b + 1, 4095) - f(b + 1, 0))
                 for b in range(7)
                 if not (max(f(b + 1, 0), f(b, 4095)) < 0.8 or min(f(b + 1, 0), f(b, 4095)) > 1.2))
    assert out["overlap_pct"] == pytest.approx(expect, rel=1e-6)
    assert span > 0


def test_gap_is_negative_and_the_worst_is_taken_in_either_order():
    def gapped(b, c, at):
        x = ring(b, c)
        return x * 1.3 if b > at else x
    for at in (2, 3):
        out = figures(log_lines(f=lambda b, c: gapped(b, c, at)))
        assert out["overlap_pct"] < 0

    # two thin overlaps, 10 % and 20 % of a 0.2 GHz span, in either band order
    def two(b, c, first, second):
        if b > 3:
            return 2.0 + 0.3 * b + 0.25 * c / 4095
        start = [0.7]
        start.append(start[0] + 0.2 - 0.2 * first)
        start.append(start[1] + 0.2 - 0.2 * second)
        start.append(start[2] + 0.1)
        return start[b] + 0.2 * c / 4095

    one = figures(log_lines(f=lambda b, c: two(b, c, 0.10, 0.20)))
    other = figures(log_lines(f=lambda b, c: two(b, c, 0.20, 0.10)))
    assert one["overlap_pct"] == pytest.approx(10.0, abs=1e-6)
    assert other["overlap_pct"] == pytest.approx(10.0, abs=1e-6)


def test_gain_slopes_and_factor_two():
    out = figures(log_lines())
    k = 0.6 * 1.12 ** 3 * 0.33 / 4095 * 1e9 / 1e3
    assert out["i_gain_khz"] == pytest.approx(k, rel=1e-6)
    # p: 2 % of f over 126 units
    fmid = ring(3, 2048)
    assert out["p_gain_khz"] == pytest.approx(0.02 * fmid * 1e9 / 126 / 1e3, rel=1e-6)
    assert out["k_ratio_max"] == pytest.approx(1.0, abs=1e-6)
    double = figures(log_lines(p=(0.98, 1.02)))
    assert double["p_to_i"] == pytest.approx(2 * out["p_to_i"], rel=1e-6)


def test_i_gain_is_the_chord_about_mid_code():
    # f = f0 + a c + q c^2: the chord 1024-3072 has slope a + q (1024 + 3072)
    a, q = 70e3 / 1e9, 4e-6 / 1e9

    def curved(b, c):
        return ring(b, 0) + a * c + q * c * c
    out = figures(log_lines(f=curved))
    assert out["i_gain_khz"] == pytest.approx((a + q * 4096) * 1e9 / 1e3, rel=1e-6)
    # k per step rises with code: the first step is the least
    assert out["k_min_khz"] == pytest.approx((a + q * 1024) * 1e9 / 1e3, rel=1e-6)
    assert out["k_max_khz"] == pytest.approx((a + q * (3072 + 4095)) * 1e9 / 1e3, rel=1e-6)


def test_deck_holds_the_generated_sweep():
    r = subprocess.run([sys.executable, os.path.join(HERE, "..", "..", "benches", "osc_sweep.py"),
                        "--check"], capture_output=True)
    assert r.returncode == 0
    assert CODES == osc_sweep.CODES == [0, 1024, 2048, 3072, 4095]


def test_sweep_waits_the_dac_rule_after_a_code_step():
    _, windows, _ = osc_sweep.plan()
    first = {code: t for t, code, b in windows if b == 0}
    # code 0: band 0 after tb; 1024: (1 + 768/1024) tc after band 7's window,
    # code 0's eight windows 4.3108 tp
    assert first[0] == (0, 1, 0)
    assert first[1024] == (1.75, 8, pytest.approx(4.3108))
    assert first[2048][0] == pytest.approx(1.75 + 1.375, abs=1e-3)
    # 4095 joins the eight empty row nodes: (1 + 8 x 768/4095) tc
    assert first[4095][0] - first[3072][0] == pytest.approx(2.5, abs=1e-3)
    starts = [t[0] * 3 + t[1] * 0.25 + t[2] * 1.5 for t, _, _ in windows]
    assert starts == sorted(starts) and len(windows) == 8 * len(CODES)


def test_kvdd_sign_and_size():
    up = figures(log_lines(kvdd=(1.0, 1.001)))
    down = figures(log_lines(kvdd=(1.001, 1.0)))
    assert up["kvdd_pct_per_v"] == pytest.approx(100 * 0.001 / 0.1 / 1.0005, rel=1e-6)
    assert down["kvdd_pct_per_v"] == pytest.approx(-up["kvdd_pct_per_v"], rel=1e-6)


def test_non_monotonic_and_local_k():
    def bent(b, c):
        x = ring(b, c)
        # a 1024-code step rises by ~0.08 GHz in band 4
        return x - 0.1 if (b == 4 and c == 3072) else x
    out = figures(log_lines(f=bent))
    assert out["monotonic"] == 0
    assert out["klocal_max_pct"] > 100


def test_worst_swing_and_headroom_in_both_orders():
    lines = log_lines()
    out = figures(lines)
    assert out["swing_min_v"] == pytest.approx(0.27)
    assert out["swing_max_v"] == pytest.approx(0.277)
    assert out["vbc_max_v"] == pytest.approx(0.28)
    assert out["steer_min_v"] == pytest.approx(0.35)
    assert out["ring_ma"] == pytest.approx(7.7)
    rev = [l.replace("swing_b0 = 0.27", "swing_b0 = 0.3") for l in lines]
    assert figures(rev)["swing_min_v"] == pytest.approx(0.271)


def test_cold_steering_is_the_least_of_four_in_any_order():
    out = figures(log_lines())
    assert out["steer_cold_v"] == pytest.approx(0.305)
    assert out["emitter_cold_v"] == pytest.approx(0.405)
    assert out["swing_cold_v"] == pytest.approx(0.27)
    for worst in COLD:
        cold = {k: 0.4 for k in COLD}
        cold[worst] = 0.2
        assert figures(log_lines(cold=cold))["steer_cold_v"] == pytest.approx(0.2)


def test_cold_steering_missing_a_code_fails():
    cold = {k: v for k, v in COLD.items() if k != (4095, 63)}
    with pytest.raises(osc_post.Unreadable):
        figures(log_lines(cold=cold))


def test_divider_ratio():
    assert figures(log_lines(div=1.0))["div_toggles"] == 1
    assert figures(log_lines(div=0.5))["div_toggles"] == 0
    assert figures(log_lines(div=2.0))["div_toggles"] == 0


def test_preset_band_and_code():
    out = figures(log_lines())
    mids = [ring(b, 2048) for b in range(8)]
    b = min(range(8), key=lambda k: abs(mids[k] - 1.0))
    assert out["n10_band"] == b
    code = (1.0 / (0.6 * 1.12 ** b) - 1) / 0.33 * 4095
    assert out["n10_icode"] == pytest.approx(code, abs=0.5)


def run_post(tmp_path, text):
    log = tmp_path / "run.log"
    log.write_text(text)
    return subprocess.run([sys.executable, POST, str(log)], capture_output=True, text=True)


def test_cli_prints_figures(tmp_path):
    r = run_post(tmp_path, "\n".join(log_lines()) + "\n")
    assert r.returncode == 0
    assert "f_low_ghz = 0.6" in r.stdout


def test_missing_input_fails(tmp_path):
    lines = [l for l in log_lines() if not l.startswith("f_b3_c1024 ")]
    r = run_post(tmp_path, "\n".join(lines))
    assert r.returncode != 0
    r = subprocess.run([sys.executable, POST, str(tmp_path / "absent.log")], capture_output=True)
    assert r.returncode != 0


def test_garbled_input_fails(tmp_path):
    lines = [("f_b0_c0 = nan" if l.startswith("f_b0_c0 ") else l) for l in log_lines()]
    assert run_post(tmp_path, "\n".join(lines)).returncode != 0
    assert run_post(tmp_path, "garbage\n\x00\x01 = =\n").returncode != 0
    lines = [("kv_band = 9" if l.startswith("kv_band") else l) for l in log_lines()]
    assert run_post(tmp_path, "\n".join(lines)).returncode != 0
    # a window that closed before the second crossing: its frequency is wrong
    lines = [("late_windows = 1" if l.startswith("late_windows") else l) for l in log_lines()]
    assert run_post(tmp_path, "\n".join(lines)).returncode != 0
    lines = [l for l in log_lines() if not l.startswith("late_windows")]
    assert run_post(tmp_path, "\n".join(lines)).returncode != 0


def test_self_heating_rise():
    out = figures(log_lines())
    assert out["hbt_sw_uw"] == pytest.approx(116)
    assert out["hbt_sw_rise_k"] == pytest.approx(3.26e3 * 4 ** 0.9 * 116e-6, rel=1e-9)
