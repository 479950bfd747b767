"""pll_ctrl from reset through its sequence, against the model's ring."""

import cocotb
from cocotb.clock import Clock

from harness import Loop, hold_in_reset, pclk_read, pclk_write
from model.dco import freq_hz, shift_freq
from model.params import Params

S_LOCK, S_ERR = 6, 7
F_REF = 100e6


async def start(dut, n, seed, pclk_ns=20, **kw):
    cocotb.start_soon(Clock(dut.pclk, pclk_ns, unit="ns").start())
    d = dut
    hold_in_reset(d)
    loop = Loop(dut, seed=seed, **kw)
    await loop.run(2, ref="low")
    d.rst_n.value = 1
    if n != 10:
        cocotb.start_soon(pclk_write(dut, 1, n, after_reset=True))
    return loop


def ppm(recs, n):
    """Mean frequency over the records' span against N f_ref, ppm."""
    cycles = recs[-1]["phase"] - recs[0]["phase"]
    return (cycles / (n * (len(recs) - 1)) - 1.0) * 1e6


def nearest_band(params, n):
    mids = [abs(freq_hz(b, 2048, 0, params) - n * F_REF) for b in range(8)]
    return mids.index(min(mids))


async def lock(loop, limit=1500):
    k = await loop.run_until(lambda r: r["locked"] == 1, limit)
    return k


@cocotb.test()
async def power_up_to_lock(dut):
    """N = 8..12 from random counter starts (seeds 1..5): locked within
    15 us (1500 edges), the nearest band, the ring's mean frequency over the
    32 edges after lock within 500 ppm of N f_ref."""
    bad = []
    for seed, n in enumerate((8, 9, 10, 11, 12), start=1):
        loop = await start(dut, n, seed)
        k = await lock(loop)
        if k is None:
            bad.append((n, "not locked", loop.log[-1]["state"]))
            continue
        tail = [await loop.period() for _ in range(32)]
        worst = abs(ppm(tail, n))
        band = 7 - tail[-1]["band"]
        with open(f"power_up_n{n}.csv", "w") as fh:            # for the lock plot
            fh.write("t_us,state,band,i,p,e,locked\n")
            for r in loop.log:
                fh.write(f"{r['t_ps'] * 1e-6:.3f},{r['state']},{7 - r['band']},{r['i']},"
                         f"{r['p']},{r['e']},{r['locked']}\n")
        dut._log.info("N=%d locked after %d edges (%.2f us), band %d, %.0f ppm, kp %d ki %d",
                      n, k, k * 0.01, band, worst, tail[-1]["kp"], tail[-1]["ki"])
        if worst > 500 or band != nearest_band(loop.params, n) or not all(r["locked"] for r in tail):
            bad.append((n, k, band, round(worst)))
    assert not bad, f"(N, edges, band, ppm): {bad}"


@cocotb.test()
async def n_changes_while_locked(dut):
    """N written while locked, steps of 1 to 4 both ways: locked drops at
    once, the search restarts from band 0, and the loop locks at the new N."""
    loop = await start(dut, 10, 11)
    assert await lock(loop) is not None, "no first lock"
    bad = []
    for n in (11, 9, 12, 8, 12, 9, 11, 10):
        cocotb.start_soon(pclk_write(dut, 1, n))
        saw_search = False
        for _ in range(12):
            r = await loop.period()
            saw_search |= r["state"] == 3
        dropped = r["locked"] == 0
        k = await lock(loop)
        tail = [await loop.period() for _ in range(32)]
        worst = abs(ppm(tail, n))
        dut._log.info("N -> %d: relocked after %s edges, %.0f ppm", n, k, worst)
        if k is None or not dropped or not saw_search or worst > 500:
            bad.append((n, k, dropped, saw_search, round(worst)))
    assert not bad, f"(N, edges to lock, dropped, searched, ppm): {bad}"


async def ring_fault(dut, seed, **kw):
    loop = await start(dut, 10, seed, **kw)
    await loop.run(1000)
    return loop


@cocotb.test()
async def dead_ring(dut):
    """A ring that never runs: three restarts, the ring error bit, never locked."""
    loop = await ring_fault(dut, 21, mode=0)
    st = await pclk_read(dut, 8)
    assert not any(r["locked"] for r in loop.log) and st is not None and st & 0x4 \
        and (st >> 8) & 15 == S_ERR, f"status {st:#06x}"


@cocotb.test()
async def ring_at_3x(dut):
    """A third-harmonic mode: the bubble count fails each check: the ring
    error bit, never locked."""
    loop = await ring_fault(dut, 22, mode=3)
    st = await pclk_read(dut, 8)
    assert not any(r["locked"] for r in loop.log) and st is not None and st & 0x4, \
        f"status {st:#06x}"


@cocotb.test()
async def rail_5us_late(dut):
    """The 1.5 V rail 5 us after reset: the checks fail until it rises, a
    later one passes, the loop locks, no error bit."""
    loop = await start(dut, 10, 23, rail_ps=5_000_000)
    k = await lock(loop, limit=2500)
    dut._log.info("rail late: locked after %s edges", k)
    st = await pclk_read(dut, 8)
    assert k is not None and st is not None and st & 0x1c == 0, \
        f"locked after {k} edges, status {st}"


@cocotb.test()
async def no_band_reaches(dut):
    """Every band at half its frequency (N f_ref out of reach): the band
    error bit, never locked."""
    params = shift_freq(Params.nominal(), 0.5)
    loop = await start(dut, 12, 24, params=params)
    await loop.run(1200)
    st = await pclk_read(dut, 8)
    assert not any(r["locked"] for r in loop.log) and st is not None and st & 0x8, \
        f"status {st}"


@cocotb.test()
async def band_hop_while_locked(dut):
    """Locked at N = 10, the ring slowed by 0.01 % an edge: i passes 90 %,
    the band steps up by one, I is re-centred, kp and ki scale by the
    bands' ratio (R37), and lock holds throughout."""
    loop = await start(dut, 10, 31)
    assert await lock(loop) is not None, "no first lock"
    p0 = loop.params
    b0, kp0, ki0 = 7 - loop.log[-1]["band"], loop.log[-1]["kp"], loop.log[-1]["ki"]
    hop = None
    scale = 1.0
    for k in range(1500):
        scale *= 1 - 1e-4
        loop.dco.params = shift_freq(p0, scale)
        r = await loop.period()
        if 7 - r["band"] != b0:
            hop = r
            break
    assert hop is not None, f"no hop; i {loop.log[-1]['i']}"
    tail = [await loop.period() for _ in range(100)]
    lost = [x for x in loop.log if x["locked"] == 0 and x["t_ps"] > hop["t_ps"] - 2e6]
    ratio = freq_hz(b0, 2048, 0, p0) / freq_hz(b0 + 1, 2048, 0, p0)
    kp1, ki1 = tail[-1]["kp"], tail[-1]["ki"]
    dut._log.info("hop band %d -> %d at i %d, i after %d, kp %d -> %d (x%.3f wanted %.1f), ki %d -> %d",
                  b0, 7 - hop["band"], loop.log[-102]["i"], tail[-1]["i"], kp0, kp1, ratio,
                  kp0 * ratio, ki0, ki1)
    assert 7 - hop["band"] == b0 + 1 and not lost \
        and abs(kp1 - kp0 * ratio) <= 1.5 and abs(ki1 - ki0 * ratio) <= 1.0 \
        and 1000 < tail[-1]["i"] < 3000, \
        f"band {b0}->{7 - hop['band']}, kp {kp0}->{kp1} (want {kp0 * ratio:.1f}), " \
        f"ki {ki0}->{ki1}, i {tail[-1]['i']}, unlocked edges {len(lost)}"


@cocotb.test()
async def status_in_holdover(dut):
    """Locked, then the reference stops: holdover is read on pclk while
    ck_upd is still, with locked and no error bit; after the return the
    holdover count reads 1 (R14)."""
    loop = await start(dut, 10, 41)
    assert await lock(loop) is not None, "no first lock"
    await loop.run(20)
    for _ in range(30):
        await loop.period(ref="low")
    st = await pclk_read(dut, 8)
    await loop.run(40)                                  # back: the count moves on ck_upd
    ev = await pclk_read(dut, 14)
    assert st is not None and st & 0x3 == 0x3 and st & 0x1c == 0 and ev is not None \
        and ev >> 8 == 1, f"status {st}, events {ev}"


@cocotb.test()
async def registers_manual_and_override(dut):
    """Written registers read back; manual mode drives band, i and p from
    them within 32 edges; the kp, ki override reaches the loop; leaving
    manual mode searches again and locks with the override's gains."""
    loop = await start(dut, 10, 61)
    await loop.run(20)
    writes = {2: 5, 3: 1234, 4: 0x7b, 5: 140, 6: 8}       # p = -5
    for a, v in writes.items():
        await pclk_write(dut, a, v)
    await pclk_write(dut, 0, 0b0111)                    # enable, manual, override
    back = {a: await pclk_read(dut, a) for a in writes}
    await loop.run(32)
    r = loop.log[-1]
    got = (7 - r["band"], r["i"], r["p"], r["kp"], r["ki"])
    await pclk_write(dut, 0, 0b0101)                    # manual off
    k = await lock(loop)
    await loop.run(10)                                  # status through its synchronisers
    st = await pclk_read(dut, 8)
    kp = await pclk_read(dut, 12)
    assert back == writes and got == (5, 1234, -5, 140, 8) and k is not None \
        and st is not None and st & 1 and kp == 140, \
        f"read back {back}; manual (band, i, p, kp, ki) {got}; locked after {k}; " \
        f"status {st}; kp register {kp}"


@cocotb.test()
async def lost_lock_searches_current_band(dut):
    """Locked at N = 10, the ring's frequency falls 8 % at once: lock is
    lost, the search covers only the bands next to the current one (R4),
    and the loop locks again."""
    loop = await start(dut, 10, 71)
    assert await lock(loop) is not None, "no first lock"
    b0 = 7 - loop.log[-1]["band"]
    loop.dco.params = shift_freq(loop.params, 0.92)
    first = len(loop.log)
    k = await loop.run_until(lambda r: r["state"] == 3, 200)
    k2 = await lock(loop)
    searched = {7 - r["band"] for r in loop.log[first:] if r["state"] == 3}
    assert k is not None and k2 is not None and searched <= {b0 - 1, b0, b0 + 1}, \
        f"search after {k} edges, bands {sorted(searched)} from band {b0}, relocked after {k2}"


@cocotb.test()
async def status_at_slow_pclk(dut):
    """R57: with pclk at 4 MHz (25 reference periods a pclk period), the
    status words still arrive whole: kp, ki and {band, i} read on pclk
    equal the loop's own values while locked."""
    loop = await start(dut, 10, 81, pclk_ns=250)
    assert await lock(loop) is not None, "no lock"
    await loop.run(200)
    got = {a: await pclk_read(dut, a) for a in (8, 11, 12, 13)}
    r = loop.log[-1]
    codes = got[11]
    ok = (got[8] is not None and got[8] & 1 and got[12] == r["kp"] and got[13] == r["ki"]
          and codes is not None and codes >> 12 == 7 - r["band"] and abs((codes & 0xfff) - r["i"]) <= 2)
    assert ok, f"read {got}; loop band {7 - r['band']}, i {r['i']}, kp {r['kp']}, ki {r['ki']}"


@cocotb.test()
async def slow_ring_passes_check(dut):
    """R34: a ring at 0.65 of the model's frequencies (band 0 at mid-scale
    5.4 cycles a reference period, as the slow corner's band 0 runs about
    5): the ring check (3 to 30 cycles) passes at once, and the loop locks
    at N = 8 with no error bit."""
    params = shift_freq(Params.nominal(), 0.65)
    loop = await start(dut, 8, 25, params=params)
    k = await lock(loop, limit=2500)
    st = await pclk_read(dut, 8)
    dut._log.info("slow ring: locked after %s edges, status %s", k, st)
    assert k is not None and st is not None and st & 0x1c == 0, f"locked after {k} edges, status {st}"
