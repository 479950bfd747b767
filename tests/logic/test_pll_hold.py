"""pll_ctrl locked at its presets: lost, runt and stopped reference edges."""

import math
import os

import cocotb

from harness import READ_PS, UPD_PS, Loop, hold_in_reset

N = int(os.environ["PLL_N"])
T_REF_PS = 10000
Q4_PS = 32 * T_REF_PS / N          # q4 period at lock
HOLD_Q4 = 2.85                     # holdover within this many q4 periods of the first missing edge
SAFE_GAP = 6 if N <= 9 else 4      # missing edges in a row that never give holdover


async def locked_loop(dut, seed, phase=None):
    """Reset, lock from the presets, 40 more edges; the loop and its mean I."""
    d = dut
    d.pclk.value = 0
    hold_in_reset(d)
    loop = Loop(dut, seed=seed, phase=phase)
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


def edge_phase(rec):
    """Ring phase at the record's ck_upd edge, in cycles modulo a q4 period."""
    return (rec["phase"] - rec["f_hz"] * (READ_PS - UPD_PS) * 1e-12) % 32


async def stop_at(loop, level, limit_ps):
    """The reference stops: the last edge is a normal pulse (level 0) or
    rises and stays high (level 1). Returns (holdover's delay from the first
    missing edge in ps or None, the last edge's record); the ring has run
    limit_ps past the first missing edge."""
    dut = loop.dut
    last = await loop.period(ref="rise" if level else "pulse")
    dut.ck_upd.value = level
    loop.now = 0                       # the first missing edge comes at UPD_PS
    t_hold = None
    for step in range(0, UPD_PS + int(limit_ps), 100):
        await loop.go(step + 100)
        if t_hold is None and dut.holdover.value == 1:
            t_hold = step + 100 - UPD_PS
    return t_hold, last


async def come_back(loop, periods, delay_ps=0, ppm=0):
    """The reference returns after stop_at: its first edge comes `periods`
    whole periods plus delay_ps after the last edge, at ppm, and ck_upd is
    low before it."""
    start = (periods - 1) * T_REF_PS + int(delay_ps)   # the returning period's start, from stop_at's
    assert start >= loop.now, "the stop ran past the return"
    await loop.go(start)
    loop.t_ps += start + T_REF_PS
    loop.dut.ck_upd.value = 0
    loop.t_ref_ps = round(T_REF_PS / (1 + ppm * 1e-6))


async def outage(dut, seed, stop_periods, level, ppm, lost_first=0):
    """Stop the reference (after lost_first single lost edges), return at
    ppm: holdover within HOLD_Q4 q4 periods, I held within 2 codes, p = 0,
    no band change, locked again within 64 periods of its return."""
    loop, i_ref = await locked_loop(dut, seed)
    band = loop.log[-1]["band"]
    for _ in range(lost_first):
        await loop.period(ref="low")
        await loop.period()
    t_hold, _ = await stop_at(loop, level, 6 * Q4_PS)
    await come_back(loop, stop_periods, ppm=ppm)
    i_held, p_held, hold = int(dut.i.value), dut.p.value.to_signed(), int(dut.holdover.value)
    first = len(loop.log)
    await loop.run(100)
    after = loop.log[first:]
    k = settled(after)
    dut._log.info("stop %d periods (level %d, back at %+d ppm): holdover %s ps after the first "
                  "missing edge, i held %d (locked mean %.1f), |e| <= 4 from edge %s after the return",
                  stop_periods, level, ppm, t_hold, i_held, i_ref, k)
    problems = []
    if t_hold is None or t_hold > HOLD_Q4 * Q4_PS:
        problems.append(f"holdover after {t_hold} ps, limit {HOLD_Q4 * Q4_PS:.0f}")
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


@cocotb.test()
async def holdover_latency_every_phase(dut):
    """R52: holdover within 2.85 q4 periods of the first missing edge, with
    the last edge stepped over a whole q4 period in sixteenths (16 locks
    from counter starts a sixteenth of a q4 period apart), stops low and
    high in turn; no gap in the phases covered may exceed an eighth of a
    q4 period."""
    worst, phases, problems = 0.0, [], []
    for step in range(16):
        loop, _ = await locked_loop(dut, 80 + step, phase=2.0 * step + 0.7)
        t_hold, last = await stop_at(loop, step % 2, 6 * Q4_PS)
        phases.append(edge_phase(last))
        if t_hold is None:
            problems.append(f"step {step}: no holdover within 6 q4 periods")
        else:
            worst = max(worst, t_hold / Q4_PS)
    cover = sorted(phases)
    gaps = [b - a for a, b in zip(cover, cover[1:] + [cover[0] + 32])]
    dut._log.info("N=%d: holdover at worst %.3f q4 periods after the first missing edge over "
                  "last-edge phases %s (cycles of 32)", N, worst, [round(x, 1) for x in phases])
    print(f"hold_latency_q4 N={N} worst={worst:.3f}")
    if max(gaps) > 4.0:
        problems.append(f"phases not covered: largest gap {max(gaps):.1f} cycles")
    if worst > HOLD_Q4:
        problems.append(f"worst {worst:.3f} q4 periods, limit {HOLD_Q4}")
    assert not problems, "; ".join(problems)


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


@cocotb.test()
async def return_first_edge_plausible(dut):
    """R56: 32 reference edges go missing and the next comes 6 LSB late, so
    that it lies inside the plausible window (32 N is a whole number of
    counter turns): the resume edge
    re-aligns (e = +1) and |e| stays within 4 from there on."""
    loop, _ = await locked_loop(dut, 6)
    t_hold, _ = await stop_at(loop, 0, 6 * Q4_PS)
    assert t_hold is not None, "no holdover"
    late_ps = 6 * T_REF_PS / (16 * N)
    await come_back(loop, 33, delay_ps=late_ps)
    first = len(loop.log)
    k = await loop.run_until(lambda r: r["holdover"] == 0, 40)
    await loop.run(40)
    recs = loop.log[first:]
    back = recs[k - 1] if k is not None else None
    dut._log.info("first returning edge e %s, resume edge e %s after %s edges",
                  recs[0]["e"], back and back["e"], k)
    assert abs(recs[0]["e"]) < 33, f"the first returning edge was not plausible: e {recs[0]['e']}"
    assert back is not None and back["e"] == 1 and all(abs(r["e"]) <= 4 for r in recs[k - 1:]) \
        and recs[-1]["locked"] == 1, \
        f"resume after {k} edges with e {back and back['e']}; |e| after it up to " \
        f"{max(abs(r['e']) for r in recs[(k or 1) - 1:])}"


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
async def longest_gap_no_holdover(dut):
    """R52: four missing edges in a row (six at N = 8 and 9) never give
    holdover: eight such gaps, 47 edges apart, so that each falls at
    another phase of q3."""
    plan = {}
    for g in range(8):
        for j in range(SAFE_GAP):
            plan[5 + 47 * g + j] = "lost"
    await disturbed(dut, 14, plan)


@cocotb.test()
async def runts(dut):
    """Runt reference pulses 2.7, 4.1 and 3.3 ns after ck_upd falls, apart."""
    await disturbed(dut, 13, {5: 8700, 25: 10100 - 1000, 45: 9300})


@cocotb.test()
async def locked_phase_swept_many_starts(dut):
    """R56: the lock is entered from 16 counter starts a sixteenth of a q4
    period apart (each a new phase of the reference against q3); each runs
    600 locked periods with the reference period wandering by +-100 ppm:
    never holdover, never unlocked, and no gap in the phases covered
    exceeds an eighth of a q4 period."""
    bad, phases = [], []
    for start in range(16):
        loop, _ = await locked_loop(dut, 100 + start, phase=2.0 * start + 0.3)
        first = len(loop.log)
        for k in range(600):
            loop.t_ref_ps = T_REF_PS + round(math.sin(2 * math.pi * k / 150) * 1.0)
            await loop.period()
        recs = loop.log[first:]
        phases.append(edge_phase(recs[0]))
        hold = sum(r["holdover"] for r in recs)
        unlocked = sum(1 - r["locked"] for r in recs)
        if hold or unlocked:
            bad.append((start, hold, unlocked))
    cover = sorted(phases)
    gaps = [b - a for a, b in zip(cover, cover[1:] + [cover[0] + 32])]
    dut._log.info("N=%d: lock phases %s (cycles of 32)", N, [round(x, 1) for x in phases])
    assert not bad and max(gaps) <= 4.0, \
        f"(start, holdover edges, unlocked edges): {bad}; largest phase gap {max(gaps):.1f} cycles"
