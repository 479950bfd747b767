import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, ROOT)
sys.path.insert(0, os.path.join(ROOT, "benches", "model"))
from model import noise  # noqa: E402
from model.params import Params  # noqa: E402
import figures  # noqa: E402
import noise_fit  # noqa: E402

FS = 100e6
KT_398 = 1.380649e-23 * 398.15


# hand figures for the reference path

def test_input_node_kt_over_c():
    # 100 ohm on 33 fF at 125 C: kT/C is 0.408 mV rms, over a 40 ps edge of
    # 1.14 V (28.5 V/ns) that is 14.3 fs
    v = math.sqrt(KT_398 / 33e-15)
    assert v == pytest.approx(0.408e-3, rel=1e-3)
    assert noise.edge_rms_input(v, 1.14 / 40e-12) == pytest.approx(14.3e-15, rel=2e-3)


def test_stage_edge_hand_figure():
    # 1e-22 A^2/Hz into 100 fF slewing at 20 V/ns through half of 1.2 V:
    # 30 ps of integration, sigma_q = sqrt(0.5e-22 * 30e-12) = 3.873e-17 C,
    # over I = C slope = 2 mA: 19.36 fs
    t = noise.edge_rms_stage(1e-22, 100e-15, 20e9, 1.2)
    assert t == pytest.approx(19.365e-15, rel=1e-3)
    # half the slope: twice the time and half the current, 2^1.5 as much
    assert noise.edge_rms_stage(1e-22, 100e-15, 10e9, 1.2) == pytest.approx(t * 2 ** 1.5, rel=1e-9)
    # four times the density: twice the jitter
    assert noise.edge_rms_stage(4e-22, 100e-15, 20e9, 1.2) == pytest.approx(2 * t, rel=1e-9)


def test_edge_inputs_must_be_physical():
    with pytest.raises(ValueError):
        noise.edge_rms_input(1e-4, 0.0)
    with pytest.raises(ValueError):
        noise.edge_rms_stage(1e-22, 0.0, 20e9, 1.2)
    with pytest.raises(ValueError):
        noise.edge_rms_stage(float("nan"), 1e-13, 20e9, 1.2)


# white edge noise through the loop

def test_white_over_the_whole_band_is_its_rms():
    freq = np.arange(1, 8193) * (FS / 16384)
    dens = np.full(freq.size, noise.white_density(1e-12, FS))
    assert noise.band_rms(freq, dens, freq[0], FS / 2) == pytest.approx(1e-12, rel=1e-3)
    # the lower half of the band: 1/sqrt(2)
    assert noise.band_rms(freq, dens, freq[0], FS / 4) == pytest.approx(1e-12 / math.sqrt(2), rel=2e-3)


def test_white_through_one_pole_hand_figure():
    # |H|^2 = 1 / (1 + (f/fc)^2): power sigma^2 (2/fs) fc (atan(fh/fc) - atan(fl/fc))
    fc, sigma, lo, hi = 4e6, 1e-12, 1e4, 5e7
    freq = np.arange(1, 8193) * (FS / 16384)
    h2 = 1 / (1 + (freq / fc) ** 2)
    got = noise.band_rms(freq, h2 * noise.white_density(sigma, FS), lo, hi)
    hand = sigma * math.sqrt(2 / FS * fc * (math.atan(hi / fc) - math.atan(lo / fc)))
    assert hand == pytest.approx(0.2427e-12, rel=1e-3)
    assert got == pytest.approx(hand, rel=0.01)


def test_band_rms_grid_must_be_uniform():
    with pytest.raises(ValueError):
        noise.band_rms([1.0, 2.0, 4.0], [1.0, 1.0, 1.0], 1.0, 4.0)
    with pytest.raises(ValueError):
        noise.band_rms([1.0, 2.0, 3.0], [1.0, float("nan"), 1.0], 1.0, 3.0)


def test_lin_ref_is_the_reference_through_h():
    # the closed loop's noise bandwidth is about 1.6 x 4 MHz of the 50 MHz
    # band: lin_ref near 0.36 of the path's rms, and proportional to it
    p = Params.nominal()
    p.ring_fm_white = p.ring_fm_flicker_1hz = p.dac_fm_white = p.dac_fm_flicker_1hz = 0.0
    p.ref_path_ps_rms = 1.0
    one, _ = figures.jitter_parts(p)
    p.ref_path_ps_rms = 3.0
    three, _ = figures.jitter_parts(p)
    assert 0.28e-12 < one["lin_ref"] < 0.45e-12
    assert three["lin_ref"] == pytest.approx(3 * one["lin_ref"], rel=1e-9)


# the noise deck's reference sections

def spot(z, devices):
    lines = [f"onoise_{name} = {v:.6e}\nonoise_{name}_idid = {v:.6e}" for name, v in devices.items()]
    return "\n".join(lines) + f"\ninoise_spectrum = {1e-9:.6e}\nonoise_spectrum = {z * 1e-9:.6e}\n"


def ref_text(c_n1=120e-15, c_cksa=80e-15):
    z_cap = lambda c: 1 / (2 * math.pi * 10e9 * c)
    own_n1, own_ck = "n.xpll.xref.xmi_p.nsg13_lv_pmos", "n.xpll.xref.xmsa_n.nsg13_lv_nmos"
    other = "n.xpll.xref.xma1_n.nsg13_lv_nmos"
    return ("@section ref_in\nonoise_total = 4.0e-04\n"
            "@section ref_n1_white\n" + spot(1000.0, {own_n1: 8e-9, other: 5e-8}) +
            "@section ref_n1_cap\n" + spot(z_cap(c_n1), {own_n1: 1e-9}) +
            "@section ref_cksa_white\n" + spot(500.0, {own_ck: 5e-9, own_n1: 4e-8}) +
            "@section ref_cksa_cap\n" + spot(z_cap(c_cksa), {own_ck: 1e-9}))


SLOPES = {"rin": 28e9, "n1": 20e9, "cksa": 15e9}


def test_ref_path_parts_hand_figures():
    out = noise_fit.ref_path_noise(ref_text(), SLOPES, 1.14)
    # only each stage's own devices: 8 nV over 1 kohm and 5 nV over 500 ohm, both parts of each
    assert out["s_n1"] == pytest.approx(2 * (8e-9 / 1000) ** 2, rel=1e-6)
    assert out["s_cksa"] == pytest.approx(2 * (5e-9 / 500) ** 2, rel=1e-6)
    assert out["c_n1"] == pytest.approx(120e-15, rel=1e-6)
    assert out["c_cksa"] == pytest.approx(80e-15, rel=1e-6)
    assert out["t_in"] == pytest.approx(4e-4 / 28e9)
    s_i, c, s = 1.28e-22, 120e-15, 20e9
    assert out["t_n1"] == pytest.approx(math.sqrt(0.5 * s_i * 0.57 / s) / (c * s), rel=1e-6)
    assert out["total"] == pytest.approx(math.sqrt(out["t_in"] ** 2 + out["t_n1"] ** 2 + out["t_cksa"] ** 2))
    # tens of fs, as a CMOS pair of this size gives
    assert 10e-15 < out["total"] < 100e-15


def test_ref_path_missing_or_garbled_fails():
    text = ref_text()
    with pytest.raises(RuntimeError):
        noise_fit.ref_path_noise(text.replace("@section ref_in\nonoise_total = 4.0e-04\n", ""), SLOPES, 1.14)
    with pytest.raises(ValueError):
        noise_fit.ref_path_noise(text.replace("@section ref_cksa_cap", "@section other"), SLOPES, 1.14)
    with pytest.raises(ValueError):
        noise_fit.ref_path_noise(text, dict(SLOPES, n1=-1.0), 1.14)


def test_edge_slopes_take_each_nodes_own_edge():
    # refin rises at 30 V/ns, n1 falls at 20 V/ns 20 ps later, ck_sa rises at 12 V/ns
    t = np.arange(0, 30e-9, 2e-12)
    vdd = 1.2

    def ramp(t0, slope, rising):
        edges = []
        for start in (5e-9 + t0, 15e-9 + t0, 25e-9 + t0):
            edges.append(np.clip((t - start) * slope, 0, vdd) - np.clip((t - start - 2e-9) * slope, 0, vdd))
        v = sum(edges)
        return v if rising else vdd - v

    waves = {"rin": ramp(0, 30e9, True), "n1": ramp(20e-12, 20e9, False), "cksa": ramp(50e-12, 12e9, True)}
    out = noise_fit.edge_slopes(t, waves, 0.5 * vdd)
    assert out == pytest.approx({"rin": 30e9, "n1": 20e9, "cksa": 12e9}, rel=0.02)
    # n1 held high: no falling edge, which must fail
    with pytest.raises(RuntimeError):
        noise_fit.edge_slopes(t, dict(waves, n1=np.full(t.size, vdd)), 0.5 * vdd)
    with pytest.raises(RuntimeError):
        noise_fit.edge_slopes(t, dict(waves, rin=np.zeros(t.size)), 0.5 * vdd)
