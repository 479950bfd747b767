"""gain_norm alone against a straight-line ring: kp, ki, preset and the hop
scaling, each checked exactly against the architecture's arithmetic."""

import math

import cocotb
from cocotb.triggers import Timer

from harness import sval, uval

N = 10
KP_NUM, KI_NUM = 11148, 944          # 16 kp = 0.0864 * 64 * 16 * 126 / dsp, 16 ki = 0.0036 * 32 * 16 * 512 / dsi
DSI_MIN, DSI_MAX, DSP_MIN, DSP_MAX = 64, 511, 24, 255


def kp_of(dsp):
    return min(max((2 * KP_NUM + dsp) // (2 * dsp), 1), 511)


def ki_of(dsi):
    return max((2 * KI_NUM + dsi) // (2 * dsi), 1)


def scaled(gain, r):
    """gain r / 256, rounded, within 1..511 (R37, R55)."""
    return min(max((gain * r + 128) // 256, 1), 511)


class Ring:
    """Phase advance a period: 16N + k_i (i - i_lock) + k_p p, in LSB."""

    def __init__(self, k_i, k_p, i_lock):
        self.k_i, self.k_p, self.i_lock = k_i, k_p, i_lock
        self.phi = 0.3

    def dphi(self, i, p):
        old = self.phi
        self.phi += 16 * N + self.k_i * (i - self.i_lock) + self.k_p * p
        return (math.floor(self.phi) - math.floor(old)) % 512


async def clock(dut, ring):
    """One ck_upd period; dphi follows the codes driven at the last edge."""
    dut.dphi.value = ring.dphi(uval(dut.i_drive), sval(dut.p_drive))
    await Timer(4, unit="ns")
    dut.ck_upd.value = 1
    await Timer(5, unit="ns")
    dut.ck_upd.value = 0
    await Timer(1, unit="ns")


async def pulse(dut, ring, name):
    getattr(dut, name).value = 1
    await clock(dut, ring)
    getattr(dut, name).value = 0


async def start(dut):
    for name in ("start", "hop", "abort"):
        getattr(dut, name).value = 0
    dut.n.value = N
    dut.dphi.value = 16 * N
    dut.s_old.value = 0
    dut.s_new.value = 0
    dut.ck_upd.value = 0
    dut.rst_n.value = 0
    await Timer(5, unit="ns")
    dut.rst_n.value = 1
    await Timer(5, unit="ns")


async def normalise(dut, ring, limit=1500):
    """start, then clock until done; (done edges, fail)."""
    await pulse(dut, ring, "start")
    for k in range(limit):
        await clock(dut, ring)
        if uval(dut.done):
            return k, uval(dut.fail)
    return None, None


# gains from 0.6x the least to 1.3x the largest count of the clamps
GRID = [(0.0025, 0.0020, 0), (0.0040, 0.0031, 37), (0.0071, 0.0055, -120), (0.0113, 0.0090, 250),
        (0.0150, 0.0123, -300), (0.0190, 0.0160, 610), (0.0233, 0.0205, -45), (0.0277, 0.0262, 0),
        (0.0311, 0.0300, 180), (0.0400, 0.0410, -75), (0.0059, 0.0240, 5), (0.0290, 0.0041, -9)]


@cocotb.test()
async def normalise_exact(dut):
    """For twelve rings (K and P gain over and beyond the clamps, lock
    codes up to 610 codes from mid-scale): dsi and dsp within their clamps
    and within 2 counts of the ring's own, kp = round(11148/dsp) within
    1..511, ki = round(944/dsi) at least 1, both exactly; preset within 3
    codes of the lock code where K lies inside the clamps."""
    await start(dut)
    bad = []
    for k_i, k_p, off in GRID:
        ring = Ring(k_i, k_p, 2048 + off)
        k, fail = await normalise(dut, ring)
        if k is None or fail:
            bad.append((k_i, k_p, off, "no result" if k is None else "fail"))
            continue
        dsi, dsp, kp, ki, preset = (uval(dut.dsi), uval(dut.dsp), uval(dut.kp), uval(dut.ki),
                                    uval(dut.preset))
        dsi_ring = min(max(round(32 * 512 * k_i), DSI_MIN), DSI_MAX)
        dsp_ring = min(max(round(64 * 126 * k_p), DSP_MIN), DSP_MAX)
        row = (k_i, k_p, off, dsi, dsp, kp, ki, preset)
        if abs(dsi - dsi_ring) > 2 or abs(dsp - dsp_ring) > 2:
            bad.append(row + ("counts", dsi_ring, dsp_ring))
        if kp != kp_of(dsp) or ki != ki_of(dsi):
            bad.append(row + ("gains", kp_of(dsp), ki_of(dsi)))
        if DSI_MIN < dsi_ring < DSI_MAX and abs(preset - (2048 + off)) > 3:
            bad.append(row + ("preset", 2048 + off))
    assert not bad, f"(k_i, k_p, lock offset, dsi, dsp, kp, ki, preset, what, want): {bad}"


async def hop(dut, ring, s_old, s_new, limit=200):
    dut.s_old.value = s_old
    dut.s_new.value = s_new
    await pulse(dut, ring, "hop")
    for _ in range(limit):
        await clock(dut, ring)
        if uval(dut.hop_done):
            return True
    return False


@cocotb.test()
async def hop_scaling_exact(dut):
    """R37, R55: after a hop kp and ki are scaled by s_old/s_new (1.8 bits,
    at most 511/256) with rounding and saturate at 511, among them kp = 484
    on a hop whose ratio is 1.13; the band step di and the new dsi follow
    the architecture's quotients."""
    await start(dut)
    ring = Ring(0.0030, 0.0025, 2048)        # dsp at its clamp: kp = 484
    k, fail = await normalise(dut, ring)
    assert k is not None and not fail, "no normalisation"
    bad = []
    for s_old, s_new in ((2712, 2400), (2400, 2712), (3000, 2990), (2000, 3900), (3900, 2000),
                         (2712, 2400), (2712, 2400), (2400, 2712)):
        kp0, ki0, dsi0 = uval(dut.kp), uval(dut.ki), uval(dut.dsi)
        if not await hop(dut, ring, s_old, s_new):
            bad.append((s_old, s_new, "no hop_done"))
            continue
        r = min(s_old * 256 // s_new, 511)
        want = (scaled(kp0, r), scaled(ki0, r), min(abs(s_new - s_old) * 1024 // dsi0, 4095),
                min(dsi0 * s_new // s_old, DSI_MAX))
        got = (uval(dut.kp), uval(dut.ki), uval(dut.di), uval(dut.dsi))
        dut._log.info("hop %d -> %d: kp %d -> %d, ki %d -> %d (want %s)", s_old, s_new, kp0, got[0],
                      ki0, got[1], want)
        if got != want:
            bad.append((s_old, s_new, kp0, ki0, got, want))
    assert not bad, f"(s_old, s_new, kp, ki, (kp, ki, di, dsi), want): {bad}"
