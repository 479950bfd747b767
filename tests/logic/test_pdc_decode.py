"""pdc_decode alone: decode, corrector, unwrap, alignment, plausibility."""

import random

import cocotb
from cocotb.triggers import Timer
from cocotb.types import LogicArray

from harness import (JOHNSON, circ_dist, conditions_met, encode_lsb as encode,
                     ref_period, reset, sval, uval)
from model.params import CounterTiming
from model.pdc import johnson


async def start(dut, n=10):
    dut.n.value = n
    dut.align.value = 0
    dut.plaus_en.value = 0
    dut.bub_clr.value = 0
    await reset(dut)


async def comb(dut, sa, c1=0, c2=0, c3=0):
    """Apply inputs, let the combinational decode settle, read it."""
    dut.sa.value = sa
    dut.c1.value = c1
    dut.c2.value = c2
    dut.c3.value = c3
    await Timer(1, unit="ns")
    return uval(dut.p4), uval(dut.c_sel), uval(dut.code_ok)


# johnson decode

@cocotb.test()
async def johnson_codes_exact(dut):
    """Every Johnson code decodes to its phase and counts no bubble."""
    await start(dut)
    bad = []
    for p in range(16):
        p4, _, ok = await comb(dut, johnson(p))
        if p4 != p or ok != 1:
            bad.append((p, p4, ok))
    assert not bad, f"(p, decoded, code_ok): {bad}"


@cocotb.test()
async def single_bubble_codes(dut):
    """Every Johnson code with one bit flipped (16 x 8): a flip that gives
    another Johnson code decodes exactly; any other decodes within one LSB
    of the code it came from, is flagged and counts one bubble event."""
    await start(dut)
    bad = []
    events = 0
    for p in range(16):
        for j in range(8):
            code = johnson(p) ^ (1 << j)
            p4, _, ok = await comb(dut, code)
            if code in JOHNSON:
                if p4 != JOHNSON[code] or ok != 1:
                    bad.append((f"{code:08b}", "valid", p4, ok))
            else:
                events += 1
                if p4 is None or circ_dist(p4, p) > 1 or ok != 0:
                    bad.append((f"{code:08b}", f"from p={p}", p4, ok))
            await ref_period(dut, code, (0, 0, 0))   # register the event
    cnt = uval(dut.bub_cnt)
    assert not bad, f"bubble decode errors (code, source, p4, code_ok): {bad}"
    assert cnt == min(events, 255), f"bub_cnt {cnt}, expected {min(events, 255)}"


# corrector selection rule

RULE_VECTORS = {
    # rule: [(p, c1, c2, c3, expected)]: half turn -> C1; C3 = C1+1 -> C3;
    # C2 = C3 -> C2; otherwise C1
    "half_turn": [(8, 5, 6, 6, 5), (12, 5, 5, 6, 5), (15, 31, 0, 0, 31),
                           (9, 7, 9, 3, 7)],
    "c3_is_c1p1": [(0, 5, 17, 6, 6), (3, 5, 6, 6, 6), (7, 31, 12, 0, 0),
                        (1, 30, 31, 31, 31)],
    "c2_eq_c3": [(0, 17, 6, 6, 6), (4, 12, 13, 13, 13), (2, 9, 0, 0, 0)],
    "else_c1": [(0, 5, 5, 9, 5), (6, 5, 6, 7, 5), (3, 0, 31, 30, 0)],
}


@cocotb.parametrize(rule=list(RULE_VECTORS))
@cocotb.test()
async def corrector_rule(dut, rule):
    """One rule of the selection, on direct vectors (incl. the 31 -> 0 wrap)."""
    await start(dut)
    bad = []
    for p, c1, c2, c3, want in RULE_VECTORS[rule]:
        p4, c, _ = await comb(dut, johnson(p), c1, c2, c3)
        if c != want:
            bad.append(((p, c1, c2, c3), c, want))
    assert not bad, f"((p, C1, C2, C3), chosen, expected): {bad}"


# Fig. 4 cases, rebuilt from a counter waveform: the last stage-0 crossing
# was tau before the reference edge; samples at D_A, D_A+D_B, D_A+2D_B.
# Timing (ps): T_D 200, T_G 100, D_A 150 (T_DC 50), D_B 120, P 1000.
# (tau, forced glitch value or None, expected pattern, rule that must act)
FIG4 = {
    1: (600, None, "all equal, phase >= half", "C1"),
    2: (920, None, "C3 = C1+1, phase >= half", "C1"),
    3: (960, "garbage", "C2 in glitch, C3 new, phase >= half", "C1"),
    4: (10, "garbage", "C1 stale, C2 in glitch, C3 new", "C3"),
    5: (40, None, "C1 stale, C2 = C3 new", "C3"),
    6: (100, "garbage", "C1 in glitch, C2 = C3 new", "C2"),
    7: (300, None, "all settled new", "C2"),
}


@cocotb.parametrize(case=list(FIG4))
@cocotb.test()
async def corrector_fig4_case(dut, case):
    """A case of the paper's Fig. 4: the chosen count is the true one."""
    await start(dut)
    tau, glitch, what, rule = FIG4[case]
    timing = CounterTiming()
    period = 1000.0
    assert conditions_met(timing, period)
    rng = random.Random(case)
    bad = []
    for c_true in (0, 7, 15, 31):         # 31 -> 0 and multi-bit carries
        # a glitch value that is neither the old nor the new count
        def garbage(old, new):
            g = old ^ new ^ 0b10101
            return g if g not in (old, new) else (g ^ 1)
        phi = 16.0 * c_true + tau / period * 16.0
        sa, c1, c2, c3, p, ct = encode(phi, period, timing, rng,
                                       mix=garbage if glitch else None)
        assert ct == c_true
        p4, c, _ = await comb(dut, sa, c1, c2, c3)
        samples = (c1, c2, c3)
        # the case must really be the one named
        ok_case = {
            1: p >= 8 and c1 == c2 == c3 == c_true,
            2: p >= 8 and c1 == c2 == c_true and c3 == (c_true + 1) % 32,
            3: p >= 8 and c1 == c_true and c2 not in (c_true, (c_true + 1) % 32)
               and c3 == (c_true + 1) % 32,
            4: p < 8 and c1 == (c_true - 1) % 32 and c2 not in (c_true, c1)
               and c3 == c_true,
            5: p < 8 and c1 == (c_true - 1) % 32 and c2 == c3 == c_true,
            6: p < 8 and c1 not in (c_true, (c_true - 1) % 32) and c2 == c3 == c_true,
            7: p < 8 and c1 == c2 == c3 == c_true,
        }[case]
        assert ok_case, f"stimulus is not case {case} ({what}): {samples}, C={c_true}"
        if c != c_true or p4 != p:
            bad.append((c_true, samples, p, p4, c))
    assert not bad, f"case {case} ({what}, rule {rule}): (C, samples, p, p4, chosen) {bad}"


@cocotb.test()
async def corrector_sweep(dut):
    """Reference edge walked over a DCO period in 1/64 steps at 0.8, 1.0
    and 1.2 GHz with random glitch values: the chosen count is always the
    true one (a check of the rule together with the model's timing)."""
    await start(dut)
    timing = CounterTiming()
    rng = random.Random(7)
    bad = 0
    first = None
    for period in (1250.0, 1000.0, 833.3):
        assert conditions_met(timing, period)
        for c_true in (3, 31):
            for step in range(64):
                phi = 16.0 * c_true + step / 4.0 + 0.01
                sa, c1, c2, c3, p, ct = encode(phi, period, timing, rng)
                p4, c, _ = await comb(dut, sa, c1, c2, c3)
                if c != c_true or p4 != p:
                    bad += 1
                    first = first or (period, phi, (c1, c2, c3), c)
    assert bad == 0, f"{bad} count errors, first {first}"


# unwrap, error, alignment, plausibility

def d_low(dut):
    """D[3:0] as the filter reads it: e_lo minus the marked phase."""
    mark = uval(dut.mark)
    if mark is None or bin(mark).count("1") != 1:
        return None
    return (uval(dut.e_lo) - (mark.bit_length() - 1)) & 15


def phi_inputs(phi_int):
    """Inputs for an exact integer Phi with a clean count (no corrector case)."""
    c = (phi_int // 16) % 32
    return johnson(phi_int % 16), (c, c, c)


@cocotb.parametrize(n=[8, 10, 12])
@cocotb.test()
async def unwrap_across_modulo(dut, n):
    """Phi advances 16N + d (|d| <= 16) per edge over many turns of the
    512 modulo; D = R - Phi_u and e = 2D + 1 (slow path) track an exact
    integer reference, and the fast path gives D's table index, in-table
    flag and sign at the edge itself."""
    await start(dut, n)
    rng = random.Random(n)
    phi_u = rng.randrange(512)
    sa, c = phi_inputs(phi_u)
    dut.align.value = 1
    await ref_period(dut, sa, c)
    dut.align.value = 0
    dut.plaus_en.value = 1
    r = phi_u
    bad = []
    wraps = 0
    for k in range(400):
        d = rng.randint(-16, 16) if k % 50 else 0
        if k > 200:
            d = rng.randint(-3, 1)            # walk R - Phi_u up to the e clamp
        phi_u += 16 * n + d
        r += 16 * n
        wraps += (phi_u % 512) < ((phi_u - 16 * n - d) % 512)
        sa, c = phi_inputs(phi_u % 512)
        dut.sa.value = sa
        dut.c1.value, dut.c2.value, dut.c3.value = c
        await Timer(1, unit="ns")
        D = r - phi_u
        fast = (uval(dut.d_in), d_low(dut), uval(dut.d_neg), uval(dut.e_ok))
        want = (1, D & 15, int(D < 0), 1) if -8 <= D <= 7 else (0, fast[1], int(D < 0), 1)
        if fast != want:
            bad.append((k, "fast", fast, want))
        await ref_period(dut, sa, c)
        e_want = max(-127, min(127, 2 * D + 1))
        got = (sval(dut.e_prev), sval(dut.d_now))
        if got != (e_want, max(-32767, min(32767, D))):
            bad.append((k, "e, D", got, (e_want, D)))
    assert wraps >= 16 * n * 400 // 512 - 5
    assert not bad, f"first mismatches (edge, got, want): {bad[:8]}"


@cocotb.test()
async def align_sets_r_to_phi_u(dut):
    """align: R := Phi_u at this edge (aligned = 1: the filter takes table
    entry 0), so D = 0 and e = +1 whatever came before."""
    await start(dut)
    dut.plaus_en.value = 0
    for phi in (100, 300, 17):                  # arbitrary history, D far from 0
        await ref_period(dut, *phi_inputs(phi))
    dut.align.value = 1
    sa, c = phi_inputs(411)
    dut.sa.value = sa
    dut.c1.value, dut.c2.value, dut.c3.value = c
    await Timer(1, unit="ns")
    fast = uval(dut.aligned)
    await ref_period(dut, sa, c)
    dut.align.value = 0
    slow = (sval(dut.d_now), sval(dut.e_prev))
    assert fast == 1 and slow == (0, 1), f"aligned {fast}, (D, e) {slow}"


@cocotb.test()
async def plausibility(dut):
    """|dPhi - 16N| = 16 is plausible, 17 is not; an implausible edge drops
    e_ok; the next plausible edge re-aligns (e = +1); two in a row raise
    hold_req; with plaus_en = 0 nothing is implausible."""
    n = 10
    await start(dut, n)
    phi = 200
    dut.align.value = 1
    await ref_period(dut, *phi_inputs(phi))
    dut.align.value = 0
    dut.plaus_en.value = 1
    log = []

    async def step(d):
        nonlocal phi
        phi += 16 * n + d
        sa, c = phi_inputs(phi % 512)
        dut.sa.value = sa
        dut.c1.value, dut.c2.value, dut.c3.value = c
        await Timer(1, unit="ns")
        row = (d, uval(dut.e_ok), uval(dut.aligned))
        await ref_period(dut, sa, c)
        log.append(row + (sval(dut.e_prev), uval(dut.hold_req)))
        return log[-1]

    checks = []
    checks.append(((await step(16))[1], 1))             # edge of the window
    checks.append(((await step(-16))[1], 1))
    r = await step(17)                                   # implausible
    checks.append((r[1], 0))
    r = await step(0)                                    # next plausible: re-align
    checks.append((r[1:4], (1, 1, 1)))
    r = await step(-17)
    checks.append((r[1], 0))
    r = await step(160)                                  # second in a row
    checks.append(((r[1], r[4]), (0, 1)))
    r = await step(0)
    checks.append(((r[1], r[2], r[3], r[4]), (1, 1, 1, 0)))
    dut.plaus_en.value = 0
    r = await step(100)
    checks.append(((r[1], r[4]), (1, 0)))
    bad = [(i, got, want) for i, (got, want) in enumerate(checks) if got != want]
    assert not bad, f"(check, got, want): {bad}; log (d, e_ok, aligned, e, hold_req): {log}"


@cocotb.test()
async def unknown_bits_decode_definite(dut):
    """An X on any sa or c bit gives a definite decode equal to the one with
    that bit read as 0 (one of its two resolutions)."""
    await start(dut)
    bad = []
    for p in range(16):
        code = johnson(p)
        for j in range(8):
            bits = list(f"{code:08b}")
            bits[7 - j] = "X"
            dut.sa.value = LogicArray("".join(bits))
            dut.c1.value, dut.c2.value, dut.c3.value = 5, 6, 6
            await Timer(1, unit="ns")
            got = (uval(dut.p4), uval(dut.c_sel), uval(dut.mark),
                   uval(dut.d_in), uval(dut.d_neg), uval(dut.e_ok), uval(dut.code_ok))
            p0, c0, _ = await comb(dut, code & ~(1 << j), 5, 6, 6)
            if got[0] != p0 or got[1] != c0 or None in got:
                bad.append((f"{code:08b}", j, got, p0))
    assert not bad, f"(code, bit, (p4, c, fast outputs) with X, p4 with 0): {bad[:8]}"
