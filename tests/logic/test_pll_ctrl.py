"""pll_ctrl entering closed loop at its presets, against the model's ring."""

import os
import random

import cocotb
from cocotb.triggers import Timer
from cocotb.types import LogicArray

from harness import encode_lsb, sval, uval
from model.dco import Dco
from model.params import CounterTiming, Params
from model.pdc import johnson

N = int(os.environ.get("PLL_N", "10"))
PRESET_BAND = int(os.environ.get("PLL_PRESET_BAND", "3"))
PRESET_I = int(os.environ.get("PLL_PRESET_I", "2000"))
KP16 = int(os.environ.get("PLL_KP", "150"))
KI16 = int(os.environ.get("PLL_KI", "9"))
KP = KP16 / 16.0

# Model DCO gain (Hz per DAC code) for which the build's kp gives
# alpha = 32*kp*K*T_ref = 0.18 (R1).
T_REF = 10e-9
K_HZ = 0.18 / (32 * KP * T_REF)
K_LSB = 16 * K_HZ * T_REF          # LSB per reference period per code

TIMING = CounterTiming()
UPD_FRAC = 0.48        # ck_upd 4.8 ns into the 10 ns period at typ


class Ring:
    """The model's DCO with a straight tuning line: f = N f_ref at i_lock,
    k_lsb sixteenths per period per code, drift sixteenths per period."""

    def __init__(self, n, k_lsb, i_lock, phi0=0.0, drift=0.0, seed=1):
        k_hz = k_lsb / (16 * T_REF)
        f0 = n / T_REF + drift / (16 * T_REF)
        line = [(0, f0 - k_hz * i_lock), (4095, f0 + k_hz * (4095 - i_lock))]
        self.params = Params(tuning=[line] * 8, timing=TIMING)
        self.dco = Dco(self.params, band=PRESET_BAND, i=i_lock, p=0, phase=phi0 / 16.0)
        self.rng = random.Random(seed)

    @property
    def phi(self):
        return 16.0 * self.dco.phase

    @phi.setter
    def phi(self, value):
        self.dco.phase = value / 16.0

    def advance(self, code_old, code_new, periods=1):
        self.dco.set(PRESET_BAND, code_old, 0)
        self.dco.advance(UPD_FRAC * T_REF)
        self.dco.set(PRESET_BAND, code_new, 0)
        self.dco.advance((periods - UPD_FRAC) * T_REF)


def p_table(e):
    if abs(e) > 15:
        return 63 if e > 0 else -63
    mag = min((KP16 * abs(e) + 8) >> 4, 63)
    return mag if e >= 0 else -mag


def fixed_glitch(old, new):
    """Deterministic glitch value (neither old nor new)."""
    g = old ^ new ^ 0b10101
    return g if g not in (old, new) else g ^ 1


def inputs_at(phi):
    """Pins for a total phase phi (LSB), counts from the counter model."""
    sa, c1, c2, c3, _, _ = encode_lsb(phi, 1e4 / N, TIMING, None, mix=fixed_glitch)
    return sa, c1, c2, c3


async def period(dut, inputs=None, edge=True, late_sa=None):
    """One reference period; returns the plausibility flags just before
    ck_upd rises and, just after it, the registers and this edge's exact e
    and D (R - Phi_u)."""
    await Timer(1, unit="ns")
    if inputs is not None:
        sa, c1, c2, c3 = inputs
        dut.sa.value = LogicArray(sa) if isinstance(sa, str) else sa
        dut.c1.value, dut.c2.value, dut.c3.value = c1, c2, c3
    await Timer(2900, unit="ps")
    r = {"e_ok": uval(dut.u_dec.e_ok), "aligned": uval(dut.u_dec.aligned),
         "edge": edge}
    await Timer(100, unit="ps")
    if edge:
        dut.ck_upd.value = 1
    await Timer(500, unit="ps")
    if late_sa is not None:
        dut.sa.value = late_sa
    await Timer(100, unit="ps")
    # e and D of this edge, exact (the decoder's slow path, from registers)
    r.update(p=sval(dut.p), i=uval(dut.i), I=uval(dut.u_lf.i_acc),
             e=sval(dut.u_dec.e_prev), D=sval(dut.u_dec.d_now),
             hold_req=uval(dut.u_dec.hold_req), holdover=uval(dut.holdover),
             locked=uval(dut.locked))
    await Timer(4400, unit="ps")
    dut.ck_upd.value = 0
    await Timer(1, unit="ns")
    return r


async def reset_pll(dut):
    for sig in (dut.ck_watch, dut.pclk, dut.pwrite, dut.paddr, dut.pwdata):
        sig.value = 0
    dut.ck_upd.value = 0
    dut.sa.value = 1
    dut.c1.value = dut.c2.value = dut.c3.value = 0
    dut.rst_n.value = 0
    await period(dut)
    await period(dut)
    await Timer(1, unit="ns")
    dut.rst_n.value = 1
    await Timer(9, unit="ns")
    await period(dut)                  # the reset synchroniser's two edges
    await period(dut)


class Loop:
    """pll_ctrl closed around the ring model."""

    def __init__(self, dut, ring):
        self.dut, self.ring = dut, ring
        self.code = PRESET_I          # i + p out of reset
        self.log = []

    async def start(self):
        await reset_pll(self.dut)

    async def run(self, count, gaps=None):
        """count present edges; gaps[k] = reference edges lost after the
        k-th of them (counted over this call)."""
        gaps = gaps or {}
        for k in range(count):
            r = await period(self.dut, inputs_at(self.ring.phi))
            new = r["i"] + r["p"]
            lost = gaps.get(k, 0)
            for _ in range(lost):
                await period(self.dut, edge=False)
            self.ring.advance(self.code, new, periods=1 + lost)
            self.code = new
            r["lost_after"] = lost
            self.log.append(r)
        return self.log[-count:]


# out of reset


# cases that need the converter's ratio; other builds do not collect them
n10_test = cocotb.test() if N == 10 else (lambda case: case)

@cocotb.test()
async def outputs_out_of_reset(dut):
    """band = 7 - PRESET_BAND, i = PRESET_I, p = 0, bias_en = 1, locked = 0,
    holdover = 0, prdata = 0."""
    await reset_pll(dut)
    got = (uval(dut.band), uval(dut.i), sval(dut.p), uval(dut.bias_en),
           uval(dut.locked), uval(dut.holdover), uval(dut.prdata))
    want = (7 - PRESET_BAND, PRESET_I, 0, 1, 0, 0, 0)
    assert got == want, f"(band, i, p, bias_en, locked, holdover, prdata) {got} != {want}"


# R9

@cocotb.test()
async def r9_entry_edge(dut):
    """From a random counter start: on the first closed-loop edge R := Phi_u
    (R - Phi_u = 0, e = +1) and I = preset; on the next one R - Phi_u is in
    {-1, 0} (ring at the preset's frequency) and I is still the preset."""
    rng = random.Random(9)
    bad = []
    for trial in range(8):
        ring = Ring(N, K_LSB, i_lock=PRESET_I, phi0=rng.uniform(0, 16 * 512),
                    drift=0.0)
        loop = Loop(dut, ring)
        await loop.start()
        a, b, _ = await loop.run(3)
        row = (a["aligned"], a["D"], a["e"], a["I"], b["D"], b["I"])
        if not (a["aligned"] == 1 and a["D"] in (-1, 0) and a["e"] == 1
                and a["I"] == 16 * PRESET_I and b["D"] in (-1, 0)
                and b["I"] == 16 * PRESET_I and a["i"] == PRESET_I):
            bad.append((trial, row))
    assert not bad, f"(trial, (aligned, D1, e1, I1, D2, I2)): {bad}"


# R1

@cocotb.test()
async def r1_lsb_step_moves_p_by_2kp(dut):
    """With Phi advancing exactly 16N a period, a step of one LSB in Phi
    moves p by -2*kp at that very edge (+1 LSB: e falls by 2)."""
    await reset_pll(dut)
    phi = 16 * 7 + 4
    await period(dut, inputs_at(phi + 0.5))
    for _ in range(3):
        phi += 16 * N
        r = await period(dut, inputs_at(phi + 0.5))
    steps = [+1, +1, -1, -1, -1, -1, +1]
    bad = []
    prev = r
    for s in steps:
        phi += 16 * N + s
        r = await period(dut, inputs_at(phi + 0.5))
        dp = r["p"] - prev["p"]
        want = p_table(r["e"]) - p_table(prev["e"])
        if r["e"] - prev["e"] != -2 * s or dp != want or abs(dp + 2 * KP * s) > 1:
            bad.append((s, prev["e"], r["e"], prev["p"], r["p"]))
        prev = r
    assert not bad, f"2kp = {2 * KP}; (step, e0, e1, p0, p1): {bad}"


# R12

def with_bit(code, j, v):
    """8-char string of code with bit j set to v ('0', '1' or 'X')."""
    bits = list(f"{code:08b}")
    bits[7 - j] = v
    return "".join(bits)


async def replay(dut, phi0, p_target, j, v, late=False):
    """Entry at phi0, four exact periods, then the edge under test with sa
    bit j = v (late: X at ck_upd, resolving to the true value 0.5 ns after),
    then three exact periods. Returns the logs of the last four edges."""
    await reset_pll(dut)
    phi = phi0
    await period(dut, inputs_at(phi + 0.5))
    for _ in range(4):
        phi += 16 * N
        await period(dut, inputs_at(phi + 0.5))
    phi += 16 * N
    sa, c1, c2, c3 = inputs_at(phi + 0.5)
    assert sa == johnson(p_target)
    out = [await period(dut, (with_bit(sa, j, v), c1, c2, c3),
                        late_sa=(sa if late else None))]
    for _ in range(3):
        phi += 16 * N
        out.append(await period(dut, inputs_at(phi + 0.5)))
    return out


@cocotb.test()
async def r12_late_or_unknown_sa_bit(dut):
    """For phases 0, 3, 7, 8, 12, 15 and every sa bit: the edge is run with
    the bit 0, 1, X, and X-then-resolving-late. With the bit unknown, p and I
    stay definite (in RTL the decoder reads an unknown bit as 0, so this
    shows one resolution; test_pll_gate runs X through the kit's cells); p is one of the two resolutions, which lie one e step
    (2kp) apart when the bit is the code boundary (so p is within kp of the
    boundary value), and at most 2kp+1 apart for a bubble bit; I afterwards
    equals I of one resolution and moved by at most one normal update."""
    bad = []
    for p_target in (0, 3, 7, 8, 12, 15):
        phi0 = 16 * 21 + p_target
        src = johnson(p_target)
        for j in range(8):
            runs = {}
            for v in ("0", "1", "X"):
                runs[v] = await replay(dut, phi0, p_target, j, v)
            runs["late"] = await replay(dut, phi0, p_target, j, "X", late=True)
            r0, r1 = runs["0"], runs["1"]
            e_max = max(abs(r0[0]["e"]), abs(r1[0]["e"]))
            for name in ("X", "late"):
                rx = runs[name]
                defined = all(x["p"] is not None and x["I"] is not None for x in rx)
                p_ok = defined and rx[0]["p"] in (r0[0]["p"], r1[0]["p"])
                spread = abs(r0[0]["p"] - r1[0]["p"])
                boundary = ((src ^ (1 << j)) in (johnson((p_target + 1) % 16),
                                                 johnson((p_target - 1) % 16)))
                spread_ok = spread <= (round(2 * KP) + 1)
                i_ok = defined and all(
                    rx[k]["I"] in (r0[k]["I"], r1[k]["I"]) for k in range(4))
                jump_ok = defined and abs(rx[1]["I"] - rx[0]["I"]) <= KI16 * e_max
                if not (p_ok and spread_ok and i_ok and jump_ok):
                    bad.append((p_target, j, name, "boundary" if boundary else "bubble",
                                [x["p"] for x in rx][:1], r0[0]["p"], r1[0]["p"],
                                [x["I"] for x in rx], [x["I"] for x in r0],
                                [x["I"] for x in r1]))
    assert not bad, f"kp = {KP}; failures: {bad[:6]} ({len(bad)} in all)"


# second review, case 2: missing reference edges

def settle_stats(log):
    es = [abs(x["e"]) for x in log]
    codes = [x["I"] / 16 for x in log]
    return max(es), sum(codes) / len(codes)


async def missing_edges_case(dut, gaps, expect_hold_req):
    """Lock from a small frequency offset, run with reference edges lost
    after the listed edges, then check that the loop is undisturbed after
    re-alignment (I within 2 codes of its locked mean, |e| <= 3)."""
    ring = Ring(N, K_LSB, i_lock=PRESET_I + 12, phi0=16 * 100 + 3.3, drift=0.0)
    loop = Loop(dut, ring)
    await loop.start()
    await loop.run(150)
    before = await loop.run(40)
    e_b, i_b = settle_stats(before)
    ev = await loop.run(12, gaps=gaps)
    after = await loop.run(100)
    e_a, i_a = settle_stats(after)
    problems = []
    # the edge after each gap is implausible: p holds, I takes the e of the
    # edge before the gap (R53) and the next edge adds nothing
    for k, lost in gaps.items():
        edge, prev, nxt = ev[k + 1], ev[k], ev[k + 2]
        fed = prev["e_ok"] and not prev["aligned"]
        taken = prev["I"] + KI16 * max(-15, min(15, prev["e"])) if fed else prev["I"]
        if edge["e_ok"] != 0 or edge["p"] != prev["p"] or edge["I"] != taken or nxt["I"] != edge["I"]:
            problems.append(f"edge after gap {k}: e_ok {edge['e_ok']}, p {prev['p']}->{edge['p']}, "
                            f"I {prev['I']}->{edge['I']}->{nxt['I']} (want {taken}, {taken})")
    # the first plausible edge after an implausible one re-aligns
    for k in range(1, len(ev)):
        if ev[k - 1]["e_ok"] == 0 and ev[k]["e_ok"] == 1 and ev[k]["aligned"] != 1:
            problems.append(f"edge {k}: plausible after implausible but not re-aligned")
    hold = any(x["hold_req"] for x in ev)
    if hold != expect_hold_req:
        problems.append(f"hold_req seen {hold}, expected {expect_hold_req}")
    if any(x["holdover"] for x in loop.log):
        problems.append("holdover rose on lost edges (q4 is not driven here)")
    if e_a > 3 or abs(i_a - i_b) > 2 or e_b > 3:
        problems.append(f"|e| max before {e_b}, after {e_a}; mean I before "
                        f"{i_b:.2f}, after {i_a:.2f}")
    assert not problems, "; ".join(problems)


@cocotb.test()
async def missing_one_edge(dut):
    """One reference edge lost."""
    await missing_edges_case(dut, {3: 1}, expect_hold_req=False)


@cocotb.test()
async def missing_two_edges_in_a_row(dut):
    """Two reference edges lost in a row (one 3-period gap)."""
    await missing_edges_case(dut, {3: 2}, expect_hold_req=False)


@cocotb.test()
async def missing_edges_back_to_back_gaps(dut):
    """An edge lost, then the next edge lost too: two implausible edges in
    a row, which raise the holdover request; the loop resumes after."""
    await missing_edges_case(dut, {3: 1, 4: 1}, expect_hold_req=True)


@cocotb.test()
async def missing_edges_separated(dut):
    """An edge lost, four good edges, another edge lost."""
    await missing_edges_case(dut, {2: 1, 7: 1}, expect_hold_req=False)


# closed loop

@cocotb.test()
async def closed_loop_phase_offset(dut):
    """Locked loop, ring phase kicked by +6 LSB: back to |e| <= 3 within 40
    edges, no implausible edge, no lasting change of I."""
    ring = Ring(N, K_LSB, i_lock=PRESET_I + 5, phi0=16 * 7 + 9.7, drift=0.0)
    loop = Loop(dut, ring)
    await loop.start()
    await loop.run(150)
    before = await loop.run(30)
    ring.phi += 6.0
    kick = await loop.run(40)
    after = await loop.run(60)
    e_b, i_b = settle_stats(before)
    e_a, i_a = settle_stats(after)
    first_good = next((k for k in range(len(kick))
                       if all(abs(x["e"]) <= 3 for x in kick[k:])), None)
    assert kick[0]["e"] <= -9, f"kick not seen: e {kick[0]['e']}"
    assert all(x["e_ok"] for x in kick + after), "an edge was judged implausible"
    assert first_good is not None and e_a <= 3 and abs(i_a - i_b) <= 2, (
        f"settled from edge {first_good}; |e| after {e_a}; I {i_b:.2f} -> {i_a:.2f}")


@cocotb.test()
async def closed_loop_frequency_offset(dut):
    """Entry with the ring 40 codes off the preset and drifting: the
    integral takes up the offset (I within 3 codes of the lock code) and
    |e| <= 3 within 200 edges."""
    drift = 0.002                 # LSB per period, i.e. 0.2 codes
    ring = Ring(N, K_LSB, i_lock=PRESET_I + 40, phi0=16 * 300 + 1.1, drift=drift)
    loop = Loop(dut, ring)
    await loop.start()
    await loop.run(200)
    tail = await loop.run(60)
    e_t, i_t = settle_stats(tail)
    i_want = PRESET_I + 40 - drift / K_LSB
    assert e_t <= 3 and abs(i_t - i_want) <= 3, (
        f"|e| max {e_t}; mean I {i_t:.2f}, lock code {i_want:.2f}")


# pull-in (R25)

async def pull_in(dut, offset, kfac):
    """Entry with the lock code `offset` codes from the preset, the ring's
    gain kfac times the one kp was sized for: locked within 800 edges
    (the acquire time-out), then |e| <= 4 and I within 3 codes of the lock
    code over 32 edges."""
    ring = Ring(N, K_LSB * kfac, i_lock=PRESET_I + offset, phi0=16 * 41 + 5.5)
    loop = Loop(dut, ring)
    await loop.start()
    k = None
    for n in range(800):
        r = (await loop.run(1))[0]
        if r["locked"]:
            k = n + 1
            break
    tail = await loop.run(32)
    e_t, i_t = settle_stats(tail)
    d_max = max(abs(x["D"]) for x in loop.log)          # R27: D stays where it is exact
    dut._log.info("offset %+d codes, K x%.1f: locked after %s edges, |e| <= %d, I %.1f, |D| <= %d",
                  offset, kfac, k, e_t, i_t, d_max)
    assert k is not None and e_t <= 4 and abs(i_t - (PRESET_I + offset)) <= 3 and d_max < 256, (
        f"locked after {k} edges; |e| max {e_t}; mean I {i_t:.1f}, lock code {PRESET_I + offset}; "
        f"|D| up to {d_max}")


@cocotb.parametrize(offset=[80, -80, 400, -400, 1000, -1000], kfac=[0.7, 1.0, 1.3])
@n10_test
async def pull_in_from_preset(dut, offset, kfac):
    await pull_in(dut, offset, kfac)


@cocotb.parametrize(step=[80, -80], kfac=[0.7, 1.0, 1.3])
@n10_test
async def step_while_locked(dut, step, kfac):
    """Locked, then the ring's lock code moves by `step` codes at once: the
    lock holds or returns within 300 edges, I follows within 3 codes."""
    ring = Ring(N, K_LSB * kfac, i_lock=PRESET_I + 20, phi0=16 * 77 + 2.5)
    loop = Loop(dut, ring)
    await loop.start()
    await loop.run(200)
    ring.dco.params.tuning = [[(c, f - step * K_LSB * kfac / (16 * T_REF)) for c, f in band]
                              for band in ring.dco.params.tuning]
    log = await loop.run(300)
    k = next((j for j in range(len(log) - 32)
              if all(abs(x["e"]) <= 4 for x in log[j:j + 32])), None)
    e_t, i_t = settle_stats(log[-32:])
    assert k is not None and e_t <= 4 and abs(i_t - (PRESET_I + 20 + step)) <= 3 \
        and log[-1]["locked"] == 1, (
        f"settled from edge {k}; |e| max {e_t}; mean I {i_t:.1f}, "
        f"lock code {PRESET_I + 20 + step}; locked {log[-1]['locked']}")


# R31: X on the count bits

@cocotb.test()
async def x_on_every_count_bit(dut):
    """Locked, then one edge with one of c1..c3's 15 bits unknown (each in
    turn, four good edges apart; in RTL read as 0): p and i stay known, I moves by at most
    ki*15/16 + 1 codes, and the loop stays locked."""
    ring = Ring(N, K_LSB, i_lock=PRESET_I + 12, phi0=16 * 100 + 3.3)
    loop = Loop(dut, ring)
    await loop.start()
    await loop.run(150)
    bad = []
    for ci in range(3):
        for j in range(5):
            pins = list(inputs_at(ring.phi))
            bits = list(f"{pins[1 + ci]:05b}")
            bits[4 - j] = "X"
            pins[1 + ci] = LogicArray("".join(bits))
            before = loop.log[-1]
            r = await period(dut, tuple(pins))
            new = (r["i"] or 0) + (r["p"] or 0)
            ring.advance(loop.code, new)
            loop.code = new
            loop.log.append(r)
            after = await loop.run(4)
            di = max(abs(x["I"] - before["I"]) for x in [r] + after) / 16.0
            if r["p"] is None or r["i"] is None or di > KI16 * 15 / 256 + 1 \
                    or not all(x["locked"] for x in after):
                bad.append((f"c{ci + 1}[{j}]", r["p"], r["i"], round(di, 2)))
    assert not bad, f"(bit, p, i, |dI| codes): {bad}"


@n10_test
async def long_offset_realigns(dut):
    """R27: the lock code 2000 codes above the preset at three times the
    sized gain (about 57 LSB a period): D is re-aligned as it passes 216,
    so |D| stays under 216 plus one period's growth, and the loop locks."""
    ring = Ring(N, 3 * K_LSB, i_lock=PRESET_I + 2000, phi0=16 * 9 + 1.5)
    loop = Loop(dut, ring)
    await loop.start()
    k = None
    for n in range(800):
        r = (await loop.run(1))[0]
        if r["locked"]:
            k = n + 1
            break
    d_max = max(abs(x["D"]) for x in loop.log)
    step = 3 * K_LSB * 2000
    assert d_max <= 216 + step and k is not None, \
        f"|D| up to {d_max} (bound {216 + step:.0f}); locked after {k} edges"


@n10_test
async def acquire_beyond_table_realigns(dut):
    """R25, R56: the lock code 940 codes above the preset at twice the sized
    gain (about 18 LSB a period, beyond the table's 16): the acquire state
    re-aligns R after 8 edges beyond the table, long before D reaches the
    216 of R27, so |D| stays under 200; the loop locks within the acquire
    time-out."""
    ring = Ring(N, 2 * K_LSB, i_lock=PRESET_I + 940, phi0=16 * 23 + 4.5)
    loop = Loop(dut, ring)
    await loop.start()
    k = None
    for n in range(800):
        r = (await loop.run(1))[0]
        if r["locked"]:
            k = n + 1
            break
    d_max = max(abs(x["D"]) for x in loop.log)
    rate = 2 * K_LSB * 940
    dut._log.info("%.1f LSB a period: |D| up to %d, locked after %s edges", rate, d_max, k)
    assert rate > 16 and d_max < 200 and k is not None, \
        f"{rate:.1f} LSB a period: |D| up to {d_max}; locked after {k} edges"
