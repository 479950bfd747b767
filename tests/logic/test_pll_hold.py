"""pll_ctrl locked at its presets: lost, runt and stopped reference edges."""

import os

import cocotb

from harness import Loop, hold_in_reset

N = int(os.environ["PLL_N"])
Q4_PS = 32 * 10000 // N            # q4 period at lock


async def locked_loop(dut, seed):
    """Reset, lock from the presets, 40 more edges; the loop and its mean I."""
    d = dut
    d.pclk.value = 0
    hold_in_reset(d)
    loop = Loop(dut, seed=seed)
    loop.bias = 1
    await loop.run(2, ref="low")
    d.rst_n.value = 1
    k = await loop.run_until(lambda r: r["locked"] == 1, 600)
    assert k is not None, "no lock from the presets"
    tail = [await loop.period() for _ in range(40)]
    return loop, sum(r["i"] for r in tail[-32:]) / 32.0


def settled(recs):
    """Index of the first record from which |e| <= 4 holds, or None."""
    for k in range(len(recs)):
        if all(abs(r["e"]) <= 4 for r in recs[k:]):
            return k
    return None


async def outage(dut, seed, stop_periods, level, ppm, lost_first=0):
    """Stop the reference (after lost_first single lost edges), return at
    ppm: holdover within 3 q4 periods, I held within 2 codes, p = 0, no band
    change, locked again within 64 periods of its return."""
    loop, i_ref = await locked_loop(dut, seed)
    band = loop.log[-1]["band"]
    for _ in range(lost_first):
        await loop.period(ref="low")
        await loop.period()
    # the first missing edge is one period after the last: time to holdover from it
    dut.ck_upd.value = level
    loop.now = 0
    t_hold = None
    for step in range(0, 20 * Q4_PS, 500):
        await loop.go(step + 500)
        if t_hold is None and dut.holdover.value == 1:
            t_hold = step + 500 - 10000
    loop.t_ps += 20 * Q4_PS
    await loop.stop(stop_periods - 20 * Q4_PS // 10000, level)
    i_held, p_held, hold = int(dut.i.value), dut.p.value.to_signed(), int(dut.holdover.value)
    loop.t_ref_ps = round(10000 / (1 + ppm * 1e-6))
    first = len(loop.log)
    await loop.run(100)
    after = loop.log[first:]
    k = settled(after)
    dut._log.info("stop %d periods (level %d, back at %+d ppm): holdover after %s ps, "
                  "i held %d (locked mean %.1f), |e| <= 4 from edge %s after the return",
                  stop_periods, level, ppm, t_hold, i_held, i_ref, k)
    problems = []
    if t_hold is None:
        problems.append("no holdover within 20 q4 periods")
    if not hold or abs(i_held - i_ref) > 2 or p_held != 0:
        problems.append(f"held: holdover {hold}, i {i_held} (locked mean {i_ref:.1f}), p {p_held}")
    if any(r["band"] != band for r in after):
        problems.append("band changed")
    if k is None or k > 64 or after[-1]["locked"] != 1 or after[-1]["holdover"] != 0:
        problems.append(f"relocked from edge {k}; locked {after[-1]['locked']}, "
                        f"holdover {after[-1]['holdover']}")
    if any(r["state"] == 3 for r in after):
        problems.append("band search ran")
    assert not problems, "; ".join(problems)
    return t_hold


@cocotb.test()
async def holdover_within_3_q4(dut):
    """R8: a stopped reference enters holdover within 3 q4 periods of its
    first missing edge (four stops, each phase of the last edge)."""
    late = []
    for seed in (51, 52, 53, 54):
        t = await outage(dut, seed, 100, seed % 2, 0)
        if t > 3 * Q4_PS:
            late.append(t)
    assert not late, f"holdover after {late} ps; 3 q4 periods are {3 * Q4_PS} ps"


@cocotb.test()
async def stop_low_1us_fast(dut):
    """Reference stopped low for 1 us, back at +100 ppm."""
    await outage(dut, 1, 100, 0, +100)


@cocotb.test()
async def stop_high_1us_slow(dut):
    """Reference stopped high for 1 us, back at -100 ppm."""
    await outage(dut, 2, 100, 1, -100)


@cocotb.test()
async def stop_low_100us_slow(dut):
    """Reference stopped low for 100 us, back at -100 ppm."""
    await outage(dut, 3, 10000, 0, -100)


@cocotb.test()
async def stop_high_100us_fast(dut):
    """Reference stopped high for 100 us, back at +100 ppm."""
    await outage(dut, 4, 10000, 1, +100)


@cocotb.test()
async def lost_edge_then_stop(dut):
    """One lost edge, one good edge, then the reference stops for 1 us."""
    await outage(dut, 5, 100, 0, +100, lost_first=1)


async def disturbed(dut, seed, plan):
    """Locked, then the plan {edge: 'lost' | runt offset ps}: lock held
    throughout, no holdover, no band search, |e| <= 4 again within 64 edges."""
    loop, _ = await locked_loop(dut, seed)
    first = len(loop.log)
    last = max(plan)
    for k in range(last + 100):
        what = plan.get(k)
        if what == "lost":
            await loop.period(ref="low")
        elif what is not None:
            await loop.period(runt_ps=what)
        else:
            await loop.period()
    recs = loop.log[first:]
    tail = recs[-(100 - 36):]
    problems = []
    if not all(r["locked"] == 1 for r in recs):
        problems.append("lock dropped")
    if any(r["holdover"] for r in recs):
        problems.append("holdover")
    if any(abs(r["e"]) > 4 for r in tail):
        problems.append(f"|e| up to {max(abs(r['e']) for r in tail)} after 36 edges")
    assert not problems, "; ".join(problems)


@cocotb.test()
async def one_lost_edge(dut):
    await disturbed(dut, 11, {5: "lost"})


@cocotb.test()
async def several_lost_edges(dut):
    """Three lost edges in a row, then two separated ones."""
    await disturbed(dut, 12, {5: "lost", 6: "lost", 7: "lost", 20: "lost", 30: "lost"})


@cocotb.test()
async def runts(dut):
    """Runt reference pulses 2.7, 4.1 and 3.3 ns after ck_upd falls, apart."""
    await disturbed(dut, 13, {5: 8700, 25: 10100 - 1000, 45: 9300})


@cocotb.test()
async def locked_10k_phase_swept(dut):
    """10^4 locked periods, the reference phase stepped by T_ref/64 every
    156 periods (one whole period in all): never holdover, never unlocked."""
    loop, _ = await locked_loop(dut, 21)
    first = len(loop.log)
    for k in range(10000):
        loop.t_ref_ps = 10000 + (156 if k % 156 == 155 else 0)
        await loop.period()
    recs = loop.log[first:]
    hold = sum(r["holdover"] for r in recs)
    unlocked = sum(1 - r["locked"] for r in recs)
    assert hold == 0 and unlocked == 0, f"holdover on {hold} edges, unlocked on {unlocked}"
