import os
import subprocess
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
SCRIPT = os.path.join(ROOT, "benches", "taps_post.py")
sys.path.insert(0, os.path.join(ROOT, "benches"))
import taps_post  # noqa: E402

PERIOD = 1e-9
STEP = PERIOD / 16
SETTLE = 0.5e-9     # the deck's stop leans on it


def taps(positions, period=PERIOD, stop=16e-9, dt=1e-12):
    """Eight differential taps whose 16 crossings sit at positions (s) in each period."""
    time = np.arange(0, stop, dt)
    columns = [time]
    for k in range(8):
        rise, fall = positions[k], positions[k + 8]
        # a square-ish wave crossing up at rise and down at fall, smoothed
        phase = np.mod(time - rise, period)
        high = phase < np.mod(fall - rise, period)
        edge = np.minimum(np.abs(phase), np.abs(phase - np.mod(fall - rise, period)))
        edge = np.minimum(edge, np.abs(period - phase))
        columns.append(np.where(high, 1.0, -1.0) * np.minimum(edge / 20e-12, 1.0) * 0.3)
    return np.array(columns).T


def write(folder, data, header="time d0 d1 d2 d3 d4 d5 d6 d7", single=True):
    """taps.txt, and taps_se.txt with each tap at 0.5 V +- half its pair's
    difference (ph[k] and ph[k+8])."""
    path = os.path.join(folder, "taps.txt")
    with open(path, "w") as handle:
        handle.write(header + "\n")
        for row in data:
            handle.write(" ".join(f"{value:.6e}" for value in row) + "\n")
    if single and data.shape[1] == 9:
        taps_se = np.column_stack([data[:, 0], 0.5 + data[:, 1:] / 2, 0.5 - data[:, 1:] / 2])
        with open(os.path.join(folder, "taps_se.txt"), "w") as handle:
            handle.write("time " + " ".join(f"v(ph{k})" for k in range(16)) + "\n")
            for row in taps_se:
                handle.write(" ".join(f"{value:.6e}" for value in row) + "\n")
    return path


def run(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, SCRIPT], env=env, capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result.returncode, figures


def ideal():
    return [k * STEP + 0.3e-12 for k in range(16)]


def test_even_steps_read_zero(tmp_path):
    write(tmp_path, taps(ideal()))
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["step_error_pct"] < 0.5
    assert figures["freq_ghz"] == pytest.approx(1.0, rel=1e-3)


def test_one_late_phase_gives_its_share(tmp_path):
    positions = ideal()
    positions[5] += 0.2 * STEP     # step 4 -> 5 is 20 % long, 5 -> 6 is 20 % short
    write(tmp_path, taps(positions))
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["step_error_pct"] == pytest.approx(20.0, abs=0.5)
    assert figures["step_max_ps"] == pytest.approx(1.2 * STEP * 1e12, abs=0.3)
    assert figures["step_min_ps"] == pytest.approx(0.8 * STEP * 1e12, abs=0.3)


def test_falling_phase_counts(tmp_path):
    positions = ideal()
    positions[12] -= 0.35 * STEP   # a falling crossing (phase 12 = d4 down)
    write(tmp_path, taps(positions))
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["step_error_pct"] == pytest.approx(35.0, abs=0.5)
    assert figures["worst_step"] in (11, 12)


@pytest.mark.parametrize("first, second", [(0.1, 0.4), (0.4, 0.1)])
def test_worst_of_two_in_either_order(tmp_path, first, second):
    positions = ideal()
    positions[2] += first * STEP
    positions[10] += second * STEP
    write(tmp_path, taps(positions))
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["step_error_pct"] == pytest.approx(100 * max(first, second), abs=0.5)


def test_swapped_taps_read_as_large_error(tmp_path):
    positions = ideal()
    positions[3], positions[4] = positions[4], positions[3]
    write(tmp_path, taps(positions))
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["step_error_pct"] > 150


def test_period_scales(tmp_path):
    period = 1.25e-9
    positions = [k * period / 16 for k in range(16)]
    positions[7] += 0.1 * period / 16
    write(tmp_path, taps(positions, period=period, stop=20e-9))
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["freq_ghz"] == pytest.approx(0.8, rel=1e-3)
    assert figures["step_error_pct"] == pytest.approx(10.0, abs=0.5)


def after_settling(offset):
    """Even steps with phase 0 rising offset past the settling time."""
    start = SETTLE + offset
    return [start + k * STEP for k in range(16)]


def test_start_up_is_left_out(tmp_path):
    # phase 0 at 0.3 ns, phase 2 late before settling
    even = after_settling(-0.2e-9)
    late = list(even)
    late[2] += 0.4 * STEP
    even = taps(even)
    data = np.where((even[:, 0] < SETTLE)[:, None], taps(late), even)
    write(tmp_path, data)
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["step_error_pct"] < 0.5


def test_error_after_settling_counts(tmp_path):
    late = ideal()
    late[5] += 0.4 * STEP
    even = taps(ideal())
    data = np.where((even[:, 0] < SETTLE)[:, None], even, taps(late))
    write(tmp_path, data)
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["step_error_pct"] == pytest.approx(40.0, abs=0.5)


def test_two_periods_right_after_settling_read(tmp_path):
    stop = SETTLE + 0.1e-9 + 2 * PERIOD + 0.05e-9
    write(tmp_path, taps(after_settling(0.1e-9), stop=stop))
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["step_error_pct"] < 0.5


def test_one_period_after_settling_fails(tmp_path):
    stop = SETTLE + 0.1e-9 + 1 * PERIOD + 0.05e-9
    write(tmp_path, taps(after_settling(0.1e-9), stop=stop))
    code, figures = run(tmp_path)
    assert code != 0
    assert "step_error_pct" not in figures


def test_edge_slews_read_from_single_taps(tmp_path):
    # the wave's edges: 0.6 V in 40 ps differential, so each tap moves
    # 0.3 V in 40 ps; 20-80 % of it in 24 ps
    write(tmp_path, taps(ideal()))
    code, figures = run(tmp_path)
    assert code == 0
    assert figures["tap_fall_min_v_ns"] == pytest.approx(0.18 / 24e-12 * 1e-9, rel=0.05)
    assert figures["tap_rise_min_v_ns"] == pytest.approx(0.18 / 24e-12 * 1e-9, rel=0.05)


def test_missing_single_taps_fail(tmp_path):
    write(tmp_path, taps(ideal()), single=False)
    code, figures = run(tmp_path)
    assert code != 0
    assert "tap_fall_min_v_ns" not in figures


def test_missing_file_fails(tmp_path):
    code, figures = run(tmp_path)
    assert code != 0
    assert "step_error_pct" not in figures


def test_garbled_file_fails(tmp_path):
    path = write(tmp_path, taps(ideal()))
    with open(path, "a") as handle:
        handle.write("1.0e-8 0.1 nan? 0.2\n")
    code, figures = run(tmp_path)
    assert code != 0
    assert "step_error_pct" not in figures


def test_short_columns_fail(tmp_path):
    data = taps(ideal())[:, :6]
    write(tmp_path, data, header="time d0 d1 d2 d3 d4")
    code, _ = run(tmp_path)
    assert code != 0


def test_stopped_ring_fails(tmp_path):
    data = taps(ideal())
    data[:, 1:] = 0.2
    write(tmp_path, data)
    code, figures = run(tmp_path)
    assert code != 0
    assert "step_error_pct" not in figures


def test_crossings_interpolate():
    time = np.array([0.0, 1.0, 2.0, 3.0])
    signal = np.array([-1.0, 1.0, 3.0, -1.0])
    assert taps_post.crossings(time, signal, True) == pytest.approx([0.5])
    assert taps_post.crossings(time, signal, False) == pytest.approx([2.75])
