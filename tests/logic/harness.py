"""Drivers for the cocotb cases: one reference period at a time."""

import math
import random
import sys
from pathlib import Path

from cocotb.triggers import Timer
from cocotb.types import Logic, LogicArray

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))   # the model

from model.dco import Dco  # noqa: E402
from model.params import Params  # noqa: E402
from model.pdc import encode, johnson  # noqa: E402

T_REF_NS = 10
UPD_PS = 4000          # reference edge to ck_upd
READ_PS = 4500         # outputs read, codes applied to the ring
FALL_PS = 6000         # ck_upd falls

JOHNSON = {johnson(p): p for p in range(16)}


def circ_dist(a, b, m=16):
    d = (a - b) % m
    return min(d, m - d)


def conditions_met(timing, period_ps):
    """The corrector paper's four conditions, timing in seconds, period in ps."""
    per = period_ps * 1e-12
    t_dc = timing.t_d - timing.d_a
    return (t_dc > 0 and timing.d_b > timing.t_g and timing.d_b > t_dc
            and 2 * timing.d_b < t_dc + per / 2 and t_dc + timing.t_g < per / 2)


def encode_lsb(phi, period_ps, timing, rng, mix=None):
    """(sa, c1, c2, c3, p, C) at phi in sixteenths, period in ps."""
    sa, c1, c2, c3 = encode(phi / 16.0, period_ps * 1e-12, timing, rng, mix=mix)
    return sa, c1, c2, c3, int(math.floor(phi)) % 16, int(math.floor(phi / 16.0)) % 32


def sval(handle):
    """Signed value of a vector, or None if it holds X or Z."""
    v = handle.value
    if not v.is_resolvable:
        return None
    return v.to_signed()


def uval(handle):
    """Unsigned value of a vector or a bit, or None if it holds X or Z."""
    v = handle.value
    if not v.is_resolvable:
        return None
    return int(v) if isinstance(v, Logic) else v.to_unsigned()


def hold_in_reset(dut):
    """Every input at a known idle level, reset asserted."""
    dut.pwrite.value = 0
    dut.paddr.value = 0
    dut.pwdata.value = 0
    dut.ck_watch.value = 0
    dut.ck_upd.value = 0
    dut.sa.value = 1
    dut.c1.value = dut.c2.value = dut.c3.value = 0
    dut.rst_n.value = 0


def drive_inputs(dut, sa, c1, c2, c3):
    """sa may be an int or an 8-character string (MSB first, may hold X)."""
    dut.sa.value = LogicArray(sa, 8) if isinstance(sa, str) else sa
    dut.c1.value = c1
    dut.c2.value = c2
    dut.c3.value = c3


async def ref_period(dut, sa=None, c=None, edge=True, late=None):
    """One reference period for a block bench (no ring)."""
    await Timer(1, unit="ns")
    if sa is not None:
        drive_inputs(dut, sa, *c)
    await Timer(3, unit="ns")
    if edge:
        dut.ck_upd.value = 1
    await Timer(500, unit="ps")
    if late is not None:
        dut.sa.value = late[0]
    await Timer(1500, unit="ps")
    dut.ck_upd.value = 0
    await Timer(4, unit="ns")


async def reset(dut, cycles=2, sa=0b0000_0001, c=(0, 0, 0)):
    """rst_n low for a few periods with ck_upd running, released mid-period."""
    dut.ck_upd.value = 0
    drive_inputs(dut, sa, *c)
    dut.rst_n.value = 0
    for _ in range(cycles):
        await ref_period(dut, sa, c)
    await Timer(1, unit="ns")
    dut.rst_n.value = 1
    await Timer(T_REF_NS - 1, unit="ns")


class Loop:
    """pll_ctrl closed around the model's ring and converter, edge by edge.

    The ring runs while bias_en is high and the 1.5 V rail is up (rail_ps);
    its codes follow i, p and band from READ_PS after each ck_upd edge.
    ck_watch toggles where the count's bit 3 does.
    """

    def __init__(self, dut, params=None, seed=1, mode=1, rail_ps=0, phase=None):
        self.dut = dut
        self.params = params or Params.nominal()
        self.rng = random.Random(seed)
        start = self.rng.uniform(0.0, 32.0)
        self.dco = Dco(self.params, band=0, i=2048, p=0,
                       phase=start if phase is None else phase, mode=mode)
        self.mode = mode
        self.rail_ps = rail_ps
        self.t_ref_ps = 10000
        self.t_ps = 0                  # since the loop started
        self.now = 0                   # within the period
        self.bias = 0
        self.q3 = 0
        self.log = []

    def running(self):
        return self.bias == 1 and self.t_ps + self.now >= self.rail_ps

    def freq(self):
        return self.dco.freq() if self.running() else 0.0

    def sample(self):
        f = self.freq()
        per = 1.0 / f if f > 0 else 1.0
        return encode(self.dco.phase, per, self.params.timing, self.rng, mode=self.mode)

    async def go(self, until):
        """Advance the ring to offset `until` (ps), toggling q3 on the way."""
        while self.now < until:
            f = self.freq()
            step = until - self.now
            if f > 0:
                nxt = (math.floor(self.dco.phase / 8.0) + 1) * 8.0
                dt = math.ceil((nxt - self.dco.phase) / f * 1e12)
                step = max(1, min(step, dt))
            await Timer(step, unit="ps")
            if f > 0:
                self.dco.phase += f * step * 1e-12
            self.now += step
            q3 = (int(math.floor(self.dco.phase)) >> 3) & 1
            if q3 != self.q3:
                self.q3 = q3
                self.dut.ck_watch.value = q3

    def apply_codes(self):
        d = self.dut
        bias = uval(d.bias_en)
        i, p, band = uval(d.i), sval(d.p), uval(d.band)
        self.bias = bias if bias is not None else 0
        if None not in (i, p, band):
            self.dco.set(7 - band, i, p)

    async def period(self, ref="pulse", inputs=None, runt_ps=None):
        """One reference period; ref: 'pulse' (an edge), 'rise' (an edge
        after which ck_upd stays high), 'low' or 'high' (no edge, ck_upd
        held). Returns this edge's record."""
        d = self.dut
        self.now = 0
        edge = ref in ("pulse", "rise")
        if edge:
            pins = inputs if inputs is not None else self.sample()
            await self.go(1000)
            drive_inputs(d, *pins)
            await self.go(UPD_PS)
            d.ck_upd.value = 1
        else:
            await self.go(UPD_PS)
            d.ck_upd.value = 1 if ref == "high" else 0
        await self.go(READ_PS)
        rec = self.read() if edge else None
        self.apply_codes()
        await self.go(FALL_PS)
        if ref == "pulse":
            d.ck_upd.value = 0
        if runt_ps is not None:                 # a short extra edge
            await self.go(runt_ps)
            drive_inputs(d, *self.sample())
            await self.go(runt_ps + 800)
            d.ck_upd.value = 1
            await self.go(runt_ps + 1100)
            d.ck_upd.value = 0
        await self.go(self.t_ref_ps)
        self.t_ps += self.t_ref_ps
        if rec is not None:
            self.log.append(rec)
        return rec

    def read(self):
        d = self.dut
        return {"t_ps": self.t_ps, "e": sval(d.u_dec.e_prev), "p": sval(d.p),
                "i": uval(d.i), "band": uval(d.band), "locked": uval(d.locked),
                "holdover": uval(d.holdover), "bias_en": uval(d.bias_en),
                "state": uval(d.u_seq.state), "kp": uval(d.kp), "ki": uval(d.ki),
                "f_hz": self.freq(), "phase": self.dco.phase}

    async def run(self, count, **kw):
        for _ in range(count):
            await self.period(**kw)
        return self.log[-1] if self.log else None

    async def run_until(self, cond, limit, **kw):
        """Periods until cond(record) holds; the number taken, or None."""
        for k in range(limit):
            r = await self.period(**kw)
            if r is not None and cond(r):
                return k + 1
        return None


async def pclk_write(dut, addr, data, after_reset=False):
    """One register write on pclk (the clock runs from cocotb's Clock);
    after_reset: the write waits out the pclk reset synchroniser."""
    from cocotb.triggers import FallingEdge
    for _ in range(3 if after_reset else 0):
        await FallingEdge(dut.pclk)
    await FallingEdge(dut.pclk)
    dut.paddr.value = addr
    dut.pwdata.value = data
    dut.pwrite.value = 1
    await FallingEdge(dut.pclk)
    dut.pwrite.value = 0


async def pclk_read(dut, addr):
    from cocotb.triggers import FallingEdge
    await FallingEdge(dut.pclk)
    dut.paddr.value = addr
    await FallingEdge(dut.pclk)
    await FallingEdge(dut.pclk)
    return uval(dut.prdata)
