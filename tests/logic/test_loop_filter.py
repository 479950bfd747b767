"""loop_filter alone: the p table, the integral path, its clamps."""

import cocotb
from cocotb.triggers import Timer

from harness import sval, uval

I_RST = 2048      # the build's I_RST parameter (run.py)


def p_table(kp16, e):
    """sat7(round(kp*e)) for |e| <= 15, +-63 beyond; (p, saturated)."""
    if abs(e) > 15:
        return (63 if e > 0 else -63), 1
    mag = (kp16 * abs(e) + 8) >> 4
    if mag > 63:
        return (63 if e > 0 else -63), 1
    return (mag if e >= 0 else -mag), 0


LAST_E = [1]      # the decoder's e_prev: e of the last edge
EDGES = [0]


async def edge(dut, e, upd=1, code_ok=1, aligned=0, load=0):
    """Present one edge as pdc_decode does (this edge's D = (e-1)/2 as a
    phase mark m against an expected phase e_lo, D[3:0] = e_lo - m, with
    the in-table flag and sign; e_prev = the last edge's e),
    clock it, return (p, I as 12.4, p_sat). e is odd (2D+1)."""
    assert e % 2 == 1
    d = (e - 1) // 2
    rot = EDGES[0] % 16              # vary the expected phase edge to edge
    EDGES[0] += 5
    dut.e_lo.value = rot
    dut.mark.value = 1 << ((rot - d) % 16)
    dut.d_in.value = int(-8 <= d <= 7)
    dut.d_neg.value = int(d < 0)
    dut.e_prev.value = max(-127, min(127, LAST_E[0]))
    LAST_E[0] = e
    dut.upd.value = upd
    dut.code_ok.value = code_ok
    dut.aligned.value = aligned
    dut.load.value = load
    await Timer(1, unit="ns")
    psat = uval(dut.p_sat)
    dut.ck_upd.value = 1
    await Timer(5, unit="ns")
    dut.ck_upd.value = 0
    await Timer(4, unit="ns")
    return sval(dut.p), uval(dut.i_acc), psat


async def start(dut, kp16=150, ki16=9, preset=1000):
    dut.kp.value = kp16
    dut.ki.value = ki16
    dut.i_preset.value = preset
    dut.ck_upd.value = 0
    LAST_E[0] = 1
    dut.mark.value = 1
    dut.e_lo.value = 0
    dut.d_in.value = 1
    dut.d_neg.value = 0
    dut.e_prev.value = 1
    dut.upd.value = 0
    dut.code_ok.value = 1
    dut.aligned.value = 0
    dut.load.value = 0
    dut.rst_n.value = 0
    await Timer(5, unit="ns")
    dut.rst_n.value = 1
    await Timer(5, unit="ns")


@cocotb.test()
async def reset_state(dut):
    """Out of reset p = 0 and i = I_RST."""
    await start(dut)
    assert sval(dut.p) == 0 and uval(dut.i) == I_RST


@cocotb.test()
async def p_table_every_e(dut):
    """p and p_sat for every e in -127..127 at several kp (incl. 0 and max);
    e = 2D'+1 is odd by construction, so only odd e are presented."""
    await start(dut)
    bad = []
    for kp16 in (0, 3, 16, 88, 150, 511):
        dut.kp.value = kp16
        for e in range(-127, 128, 2):
            p, _, psat = await edge(dut, e)
            want, wsat = p_table(kp16, e)
            if p != want or psat != wsat:
                bad.append((kp16, e, p, want, psat))
    assert not bad, f"(kp16, e, p, want, p_sat): {bad[:10]}"


@cocotb.test()
async def integral_one_period_later(dut):
    """e at edge k moves I by ki*e at edge k+1 (not at k)."""
    await start(dut, ki16=9)
    _, i0, _ = await edge(dut, 1, load=1)
    _, i1, _ = await edge(dut, 5)
    _, i2, _ = await edge(dut, -3)
    _, i3, _ = await edge(dut, 1)
    want = (i0, i0, i0 + 9 * 5, i0 + 9 * 5 - 9 * 3)
    assert (i0, i1, i2, i3) == want, f"I: {(i0, i1, i2, i3)}, want {want}"


@cocotb.test()
async def integral_clamped(dut):
    """I stops at code 4095(+15/16) and at 0; it never wraps."""
    await start(dut, kp16=16, ki16=511, preset=4080)
    await edge(dut, 1, load=1)
    trace = []
    for _ in range(12):
        trace.append((await edge(dut, 15))[1])
    top = trace[-1]
    for _ in range(60):
        trace.append((await edge(dut, -15))[1])
    bottom = trace[-1]
    mono_up = all(b >= a for a, b in zip(trace[:12], trace[1:12]))
    assert top == 0xFFFF and bottom == 0 and mono_up, f"top {top}, bottom {bottom}"
    assert all(0 <= t <= 0xFFFF for t in trace)


@cocotb.test()
async def integrand_clamped_no_freeze(dut):
    """R25: an edge whose p saturates still feeds I, with e clipped to
    +-15 (kp = 9.375: e = 7 gives 66 > 63, e = 5 gives 47)."""
    await start(dut, kp16=150, ki16=9)
    _, i0, _ = await edge(dut, 1, load=1)
    p_a, _, sat_a = await edge(dut, 7)       # saturated
    _, i_a, _ = await edge(dut, 1)           # integrates e = 7
    p_b, _, sat_b = await edge(dut, 5)       # adds the e = 1
    _, i_b, _ = await edge(dut, 1)           # adds e = 5
    p_c, _, _ = await edge(dut, -61)         # beyond the table; adds e = 1
    _, i_c, _ = await edge(dut, 1)           # adds e = -15, clipped
    assert (p_a, sat_a, i_a) == (63, 1, i0 + 63), f"e=7: p {p_a}, sat {sat_a}, I {i_a}"
    assert (p_b, sat_b, i_b) == (47, 0, i_a + 9 + 45), f"e=5: p {p_b}, sat {sat_b}, I {i_b}"
    assert (p_c, i_c) == (-63, i_b + 9 - 135), f"e=-61: p {p_c}, I {i_c}"


@cocotb.test()
async def implausible_edge_holds(dut):
    """upd = 0 holds p at that edge, and its own e is never integrated;
    I still takes the e of the plausible edge before it (R53: nothing of the
    integral depends on this edge's plausibility)."""
    await start(dut, kp16=150, ki16=9)
    _, i0, _ = await edge(dut, 1, load=1)
    p1, _, _ = await edge(dut, 3)
    p2, i2, _ = await edge(dut, 101, upd=0)
    p3, i3, _ = await edge(dut, 1)
    _, i4, _ = await edge(dut, 1)
    assert (p2, i2) == (p1, i0 + 9 * 3), f"held edge: p {p2} (was {p1}), I {i2} (want {i0 + 27})"
    assert i3 == i2 and i4 == i2 + 9 and p3 == 9, f"I {i3}, {i4} (from {i2}), p {p3}"


@cocotb.test()
async def not_integrated_bubble_or_realign(dut):
    """A non-Johnson code or a re-alignment edge updates p but not I."""
    await start(dut, kp16=150, ki16=9)
    _, i0, _ = await edge(dut, 1, load=1)
    p1, _, _ = await edge(dut, 3, code_ok=0)
    _, i1, _ = await edge(dut, 1, aligned=1)
    _, i2, _ = await edge(dut, 1)
    assert p1 == 28 and i1 == i0 and i2 == i0, f"p {p1}, I {i1}, {i2} (from {i0})"


@cocotb.test()
async def load_sets_preset(dut):
    """load: I := i_preset and the pending update is dropped."""
    await start(dut, kp16=150, ki16=9, preset=1234)
    await edge(dut, 5)
    _, i_l, _ = await edge(dut, 5, load=1)
    _, i_n, _ = await edge(dut, 1)
    assert i_l == 1234 * 16 and i_n == 1234 * 16, f"I after load {i_l}, next {i_n}"
