import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
import loop_post  # noqa: E402

N, FREF = 10, 100e6


def edges(e, i_code, ok=None):
    ok = [1] * len(e) if ok is None else ok
    return np.array([[(k + 1) / FREF, e[k], 0, i_code[k], 4, ok[k]] for k in range(len(e))])


def ring(f, periods=64, pm_rad=0.0, fm=FREF, points=20):
    """Differential tap pair of a DCO at f, with optional phase modulation."""
    t = np.arange(0, periods / FREF, 1 / (f * points))
    return t, np.sin(2 * math.pi * f * t + pm_rad * np.sin(2 * math.pi * fm * t))


def settled(count=60, first=(7, -5, 3, -1)):
    e = list(first) + [1 if k % 2 else -1 for k in range(count - len(first))]
    return e, [2000] * count


def test_locked_run():
    e, i_code = settled()
    t, v = ring(N * FREF)
    got = loop_post.judge(N, FREF, edges(e, i_code), t, v)
    assert got["locked"] == 1 and got["e_first"] == 7 and abs(got["f_ppm"]) < 5


def test_small_start_error_is_not_a_lock():
    e, i_code = settled(first=(3, -1, 1, -1))
    t, v = ring(N * FREF)
    assert loop_post.judge(N, FREF, edges(e, i_code), t, v)["locked"] == 0


def test_integral_still_moving():
    e, _ = settled()
    i_code = [2000 - k // 8 for k in range(len(e))]       # 4 codes over the window
    t, v = ring(N * FREF)
    got = loop_post.judge(N, FREF, edges(e, i_code), t, v)
    assert got["i_move"] == 4 and got["locked"] == 0


def test_one_sided_error_is_acquiring():
    e, i_code = settled()
    e = e[:4] + [-1] * (len(e) - 4)
    t, v = ring(N * FREF)
    assert loop_post.judge(N, FREF, edges(e, i_code), t, v)["locked"] == 0


@pytest.mark.parametrize("ppm", [+1000, -1000])
def test_frequency_off_both_ways(ppm):
    e, i_code = settled()
    t, v = ring(N * FREF * (1 + ppm * 1e-6))
    got = loop_post.judge(N, FREF, edges(e, i_code), t, v)
    assert got["locked"] == 0 and abs(got["f_ppm"] - ppm) < 20


def test_held_edge_fails_lock():
    e, i_code = settled()
    ok = [1] * len(e)
    ok[-3] = 0
    t, v = ring(N * FREF)
    assert loop_post.judge(N, FREF, edges(e, i_code, ok), t, v)["locked"] == 0


def test_spur_known_answer():
    # beta = 0.02 rad peak: sideband beta/2 = -40 dBc; a factor of 2 is 6 dB
    t, v = ring(N * FREF, periods=32, pm_rad=0.02)
    tc = loop_post.rising_crossings(t, v)
    assert abs(loop_post.spur_dbc(tc, FREF) - 20 * math.log10(0.01)) < 1.0


def run_post(folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, str(ROOT / "benches" / "loop_post.py")],
                          env=env, capture_output=True, text=True)


def write_run(folder, garble=False):
    e, i_code = settled()
    with open(folder / "ctrl.log", "w") as fh:
        fh.write(f"# N {N} FREF_HZ {FREF}\n")
        for k, row in enumerate(edges(e, i_code)):
            fh.write(f"{row[0] * 1e12:.0f} {int(row[1])} 0 {int(row[3])} 4 1 00001111 3 3 3\n")
        if garble:
            fh.write("12345 x 0\n")
    t, v = ring(N * FREF, periods=70)
    np.savetxt(folder / "ring.txt", np.column_stack([t, v]))
    (folder / "run.log").write_text("analog_mw = 25.5\n")


def test_whole_script_sums_power(tmp_path):
    write_run(tmp_path)
    done = run_post(tmp_path)
    assert done.returncode == 0, done.stderr
    assert "power_mw = 27.5" in done.stdout and "locked = 1" in done.stdout
    assert "settled_from_start = 1" in done.stdout


def test_garbled_line_fails(tmp_path):
    write_run(tmp_path, garble=True)
    assert run_post(tmp_path).returncode != 0


@pytest.mark.parametrize("name", ["ctrl.log", "ring.txt", "run.log"])
def test_missing_file_fails(tmp_path, name):
    write_run(tmp_path)
    (tmp_path / name).unlink()
    assert run_post(tmp_path).returncode != 0


def test_row_definition_apart_from_settling():
    # a start at lock: |e| small from the first edge, the integral still moving
    e = [1 if k % 2 else -1 for k in range(60)]
    i_code = [2000 + k // 6 for k in range(60)]
    t, v = ring(N * FREF)
    got = loop_post.judge(N, FREF, edges(e, i_code), t, v)
    assert got["held"] == 1 and got["locked"] == 0
