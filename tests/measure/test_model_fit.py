import os
import sys
import types

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches", "model"))
from model import fit  # noqa: E402
import noise_fit  # noqa: E402


def sine(freq, stop=20e-9, dt=5e-12, phase=0.0):
    t = np.arange(0, stop, dt)
    return t, np.sin(2 * np.pi * freq * t + phase)


def write_table(folder, names, columns):
    path = os.path.join(folder, "w.txt")
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in zip(*columns):
            handle.write(" ".join(f"{v:.9e}" for v in row) + "\n")
    return path


# waveform reading

def test_read_table(tmp_path):
    t, v = sine(1e9)
    path = write_table(tmp_path, ["time", "ck"], [t, v])
    table = fit.read_table(path, ("ck",))
    assert np.allclose(table["ck"], v, atol=1e-8)


def test_read_table_missing_column(tmp_path):
    t, v = sine(1e9)
    path = write_table(tmp_path, ["time", "other"], [t, v])
    with pytest.raises(ValueError):
        fit.read_table(path, ("ck",))


def test_read_table_missing_file(tmp_path):
    with pytest.raises(OSError):
        fit.read_table(os.path.join(tmp_path, "none.txt"), ("ck",))


def test_read_table_garbled(tmp_path):
    path = os.path.join(tmp_path, "w.txt")
    with open(path, "w") as handle:
        handle.write("time ck\n1e-9 0.1\n2e-9 oops\n")
    with pytest.raises(ValueError):
        fit.read_table(path, ("ck",))


def test_read_table_empty(tmp_path):
    path = os.path.join(tmp_path, "w.txt")
    with open(path, "w") as handle:
        handle.write("time ck\n")
    with pytest.raises(ValueError):
        fit.read_table(path, ("ck",))


# crossings and frequency

def test_window_freq_known_sine():
    t, v = sine(1.234e9)
    edges = fit.crossings(t, v)
    assert fit.window_freq(edges, 2e-9, 18e-9) == pytest.approx(1.234e9, rel=1e-5)


def test_crossings_direction():
    t, v = sine(1e9, phase=0.3)
    up, down = fit.crossings(t, v), fit.crossings(t, v, rising=False)
    # a rising crossing of sin(wt + 0.3) sits at (2 pi k - 0.3)/w
    assert up[0] == pytest.approx((2 * np.pi - 0.3) / (2 * np.pi * 1e9), abs=1e-13)
    assert down[0] == pytest.approx((np.pi - 0.3) / (2 * np.pi * 1e9), abs=1e-13)


def test_window_freq_too_few_edges():
    t, v = sine(1e9)
    with pytest.raises(ValueError):
        fit.window_freq(fit.crossings(t, v), 2e-9, 2.5e-9)


def freq_step_edges(f0, f1, t_step, stop=30e-9):
    edges, t = [0.0], 0.0
    while t < stop:
        t += 1.0 / (f0 if t < t_step else f1)
        edges.append(t)
    return np.array(edges)


def test_step_latency_known_delay():
    # the frequency changes 2 ns after the code step, at once
    edges = freq_step_edges(1.0e9, 1.02e9, 12e-9)
    latency = fit.step_latency(edges, 10e-9, 1.0e9, 1.02e9)
    assert latency == pytest.approx(2e-9, abs=0.3e-9)


def test_step_latency_falling_step():
    edges = freq_step_edges(1.02e9, 1.0e9, 13e-9)
    changed = edges[edges >= 13e-9][0]          # the first period at the new frequency
    assert fit.step_latency(edges, 10e-9, 1.02e9, 1.0e9) == pytest.approx(changed - 10e-9, abs=0.3e-9)


def test_step_latency_no_step_fails():
    edges = freq_step_edges(1.0e9, 1.0e9, 12e-9)
    with pytest.raises(ValueError):
        fit.step_latency(edges, 10e-9, 1.0e9, 1.02e9)


def test_edge_delays_sign():
    a = np.arange(10) * 1e-9
    b = a + 30e-12
    assert fit.edge_delays(a, b, 0, 10e-9) == pytest.approx(30e-12)
    # swapped: each a edge is 970 ps after the last b edge
    assert fit.edge_delays(b, a, 0.5e-9, 10e-9) == pytest.approx(970e-12)


# impulse sensitivity

def kicked_edges(period, kicks, shifts, stop):
    """Rising crossings of a ring whose phase jumps by shifts[k] cycles at kicks[k]."""
    edges, phase_t = [], 0.0
    offsets = np.cumsum(shifts)
    for k in range(int(stop / period)):
        t = k * period
        done = np.searchsorted(kicks, t)
        edges.append(t - (offsets[done - 1] * period if done else 0.0))
    return np.array(edges)


def test_isf_known_shift_and_sign():
    period, q = 1e-9, 2e-15
    kicks = np.array([10.25e-9, 14.5e-9, 18.75e-9])
    shifts = np.array([0.01, -0.02, 0.005])       # cycles, advance positive
    edges = kicked_edges(period, kicks, shifts, 30e-9)
    xs, gs = fit.isf_from_kicks(edges, kicks, q, spacing=4)
    # positions count from the crossing before, which earlier kicks moved
    assert np.allclose(xs, [0.25, 0.51, 0.74], atol=1e-6)
    assert np.allclose(gs, shifts / q, rtol=1e-6)


def test_isf_kick_at_record_end_fails():
    edges = np.arange(10) * 1e-9
    with pytest.raises(ValueError):
        fit.isf_from_kicks(edges, [8.5e-9], 1e-15)


# noise spectra

NOISE_FILE = """@section node_white
frequency = 1.0e+07
inoise_spectrum = 2.0e-13
onoise_q.xpll.xring.xs0.q1 = 3.0e-10
onoise_q.xpll.xring.xs0.q1_1overf = 1.0e-11
onoise_q.xpll.xring.xs0.q1_ic = 2.4e-10
onoise_q.xpll.xring.xs0.q1_rb = 1.8e-10
onoise_n.xpll.xring.xs0.m1.nsg13_lv_nmos = 5.0e-11
onoise_n.xpll.xring.xs0.m1.nsg13_lv_nmos_flicker = 0.0
onoise_n.xpll.xring.xs0.m1.nsg13_lv_nmos_flicker = 4.0e-11
onoise_n.xpll.xring.xs0.m1.nsg13_lv_nmos_idid = 3.0e-11
onoise_r.xpll.xring.xs1.r1 = 2.0e-10
onoise_r.xpll.xring.xs1.r1_thermal = 2.0e-10
onoise_n.xpll.xdac.m1.nsg13_lv_nmos = 1.0e-10
onoise_n.xpll.xdac.m1.nsg13_lv_nmos_idid = 1.0e-10
onoise_spectrum = 4.0e-10
@section ctl_white
frequency = 1.0e+07
inoise_spectrum = 1.0e-11
onoise_n.xpll.xdac.m1.nsg13_lv_nmos = 1.0e-8
onoise_n.xpll.xdac.m1.nsg13_lv_nmos_idid = 1.0e-8
onoise_spectrum = 1.0e-8
"""


def test_read_noise_sections():
    devices, spectra = fit.read_noise(NOISE_FILE, "node_white")
    assert spectra == (4.0e-10, 2.0e-13)
    # shot and resistor parts are white, 1overf and flicker are flicker
    assert devices["q.xpll.xring.xs0.q1"] == pytest.approx((3.0e-10, 1.0e-11))
    assert devices["n.xpll.xring.xs0.m1.nsg13_lv_nmos"] == pytest.approx((3.0e-11, 4.0e-11))
    assert len(devices) == 4
    devices, _ = fit.read_noise(NOISE_FILE, "ctl_white")
    assert list(devices) == ["n.xpll.xdac.m1.nsg13_lv_nmos"]


def test_read_noise_sources_named_alike_add():
    # psp names two flicker sources alike: either order, powers add
    psp = "onoise_n.xpll.xring.xs0.m1.nsg13_lv_nmos_flicker"
    swapped = NOISE_FILE.replace(f"{psp} = 0.0\n{psp} = 4.0e-11", f"{psp} = 4.0e-11\n{psp} = 0.0")
    both = NOISE_FILE.replace(f"{psp} = 0.0\n", f"{psp} = 3.0e-11\n")
    key = "n.xpll.xring.xs0.m1.nsg13_lv_nmos"
    assert fit.read_noise(swapped, "node_white")[0][key][1] == pytest.approx(4.0e-11)
    assert fit.read_noise(both, "node_white")[0][key][1] == pytest.approx(5.0e-11)


def test_spot_density_refers_to_input():
    devices, spectra = fit.read_noise(NOISE_FILE, "node_white")
    s = fit.spot_density(devices, spectra, lambda d: "xs0." in d, 0)
    # (3.0 and 0.3 x 0.1 nV)^2 per Hz through |Z| = 0.4 nV / 0.2 pA = 2 kohm
    assert s == pytest.approx(((3e-10) ** 2 + (3e-11) ** 2) / 2000.0 ** 2)
    flick = fit.spot_density(devices, spectra, lambda d: "xs0." in d, 1)
    assert flick == pytest.approx(((1e-11) ** 2 + (4e-11) ** 2) / 2000.0 ** 2)


def test_spot_density_nan_spectrum_fails():
    devices, _ = fit.read_noise(NOISE_FILE, "node_white")
    with pytest.raises(ValueError):
        fit.spot_density(devices, (float("nan"), 2.0e-13), lambda d: "xs0." in d, 0)
    with pytest.raises(ValueError):
        fit.spot_density(devices, (4.0e-10, 0.0), lambda d: "xs0." in d, 0)


def test_read_noise_nan_device_fails():
    bad = NOISE_FILE.replace("nsg13_lv_nmos_idid = 3.0e-11", "nsg13_lv_nmos_idid = -nan")
    with pytest.raises(ValueError):
        fit.read_noise(bad, "node_white")


def test_read_noise_garbled_line_fails():
    # stderr broken into a value: the device must not drop out unseen
    bad = NOISE_FILE.replace("xs1.r1 = 2.0e-10", "xs1.r1 = 2.0Note: Starting dynamic gmin stepping")
    with pytest.raises(ValueError):
        fit.read_noise(bad, "node_white")


def test_read_noise_missing_section():
    with pytest.raises(ValueError):
        fit.read_noise(NOISE_FILE, "ctl_flicker")


def test_read_noise_truncated_fails():
    # cut before the output spectrum, which is printed last
    cut = NOISE_FILE[:NOISE_FILE.index("onoise_spectrum = 4.0e-10")]
    with pytest.raises(ValueError):
        fit.read_noise(cut, "node_white")
    with pytest.raises(ValueError):
        fit.read_noise("@section node_white\nonoise_x = 1e-9\nonoise_x_thermal = 1e-9\n", "node_white")


def test_fit_noise_scales(monkeypatch):
    monkeypatch.setattr(noise_fit, "VDD", 1.2)
    # flicker sections: the white ones' numbers again
    text = NOISE_FILE + NOISE_FILE.replace("node_white", "node_flicker").replace("ctl_white", "ctl_flicker")
    vbn = NOISE_FILE.split("@section ctl_white")[1]
    text += "@section vbn_white" + vbn + "@section vbn_flicker" + vbn
    bench = types.SimpleNamespace(stage="xpll.xring.xs0.")
    xs = np.array([0.0, 0.25, 0.5, 0.75])
    gs = np.array([2.0, 2.0, 2.0, 2.0])                 # isf 2: weight 4 either way
    out = noise_fit.fit_noise(bench, text, xs, gs, 1e9, 0.0)
    s_white = ((3e-10) ** 2 + (3e-11) ** 2) / 2000.0 ** 2
    s_flick = ((1e-11) ** 2 + (4e-11) ** 2) / 2000.0 ** 2
    assert out["node_white_a2_per_hz"] == pytest.approx(s_white)
    assert out["ring_white"] == pytest.approx(8 * 4 * s_white)
    assert out["ring_flicker"] == pytest.approx(8 * 4 * s_flick * 1e4)
    # the dac's 10 nV/rtHz on the control node at 1 GHz/V
    assert out["dac_white"] == pytest.approx((1e9 * 1e-8) ** 2)
    assert out["dac_flicker"] == 0.0
    # the tails: every device's density on vbn times (df/dvbn)^2, in the ring's part
    with_bn = noise_fit.fit_noise(bench, text, xs, gs, 1e9, 2e9)
    assert with_bn["vbn_white"] > 0
    assert with_bn["ring_white"] == pytest.approx(out["ring_white"] + with_bn["vbn_white"])


# ring nodes from the netlist

NETLIST = """
.subckt stage vcc o1 o2 ta tb
XQa vcc o1 ta vss npn13G2 Nx=1
XQb vcc o2 tb vss npn13G2 Nx=1
.ends stage
.subckt ring_core vcc ph0 ph8 ph1 ph9
Xs1 vcc n1p n1n ph1 ph9 stage
Xs0 vcc n0p n0n ph0 ph8 stage
.ends ring_core
"""


def test_ring_nodes():
    assert fit.ring_nodes(NETLIST) == ("n0p", "n0n", "xs0")


def test_ring_nodes_missing():
    with pytest.raises(ValueError):
        fit.ring_nodes(NETLIST.replace("ph0 ph8 stage", "ph2 ph10 stage"))


NESTED = """
.subckt ring_core vcc ph0 ph8
+ ph1 ph9
.subckt stage vcc o1 o2 ta tb
XQa vcc o1 ta vss npn13G2 Nx=1     ; follower
XQb vcc o2 tb vss npn13G2 Nx=1
.ends stage
Xs0 vcc m0p m0n ph0 ph8 stage      ; stage 0
.ends ring_core
"""


def test_ring_nodes_nested_subcircuit():
    assert fit.ring_nodes(NESTED) == ("m0p", "m0n", "xs0")


def test_periodic_mean_uneven_samples():
    # sin^2 over a cycle has mean 1/2, from uneven samples
    x = np.sort(np.concatenate([np.linspace(0, 1, 30, endpoint=False), [0.41, 0.43, 0.47]]))
    assert fit.periodic_mean(x, np.sin(2 * np.pi * x) ** 2) == pytest.approx(0.5, rel=0.01)
    assert fit.periodic_mean(x[::-1], np.cos(2 * np.pi * x[::-1])) == pytest.approx(0.0, abs=0.01)
    with pytest.raises(ValueError):
        fit.periodic_mean([0.1], [1.0])


def test_window_freq_multi_taps():
    # 8 taps a sixteenth apart, both directions: every series gives the period
    f0 = 0.55e9
    t = np.arange(0, 12e-9, 2e-12)
    series = []
    for k in range(8):
        v = np.sin(2 * np.pi * f0 * t - np.pi * k / 8)
        series += [fit.crossings(t, v), fit.crossings(t, v, rising=False)]
    # a window of 1.2 periods still holds whole periods of some series
    assert fit.window_freq_multi(series, 4e-9, 4e-9 + 1.2 / f0) == pytest.approx(f0, rel=1e-4)
    with pytest.raises(ValueError):
        fit.window_freq_multi(series[:1], 4e-9, 4e-9 + 0.5 / f0)


def test_window_drift_multi_sign():
    edges = np.cumsum(np.concatenate([np.full(10, 1.0e-9), np.full(10, 1.01e-9)]))
    # the halves split at the window's middle: 1 % longer periods late, within 15 %
    assert fit.window_drift_multi([edges], edges[0], edges[-1]) == pytest.approx(0.01, rel=0.15)
    slower_first = np.cumsum(np.concatenate([np.full(10, 1.01e-9), np.full(10, 1.0e-9)]))
    assert fit.window_drift_multi([slower_first], slower_first[0], slower_first[-1]) < 0
