"""lock_detect alone: the lock and loss counts edge by edge."""

import cocotb
from cocotb.triggers import Timer

from harness import uval


async def edge(dut, e, valid=1, run=1, clr=0, i=2048):
    dut.e.value = e
    dut.valid.value = valid
    dut.run.value = run
    dut.clr.value = clr
    dut.i.value = i
    await Timer(4, unit="ns")
    dut.ck_upd.value = 1
    await Timer(5, unit="ns")
    dut.ck_upd.value = 0
    await Timer(1, unit="ns")
    return uval(dut.locked), uval(dut.lost)


async def start(dut):
    dut.ck_upd.value = 0
    dut.rst_n.value = 0
    await edge(dut, 1, valid=0)
    dut.rst_n.value = 1
    await edge(dut, 1, valid=0, clr=1)


def run_of(result, value):
    """Edges until `value` first shows (1-based), or None."""
    return next((k + 1 for k, v in enumerate(result) if v == value), None)


@cocotb.test()
async def lock_after_64_small(dut):
    """locked rises on the 64th edge in a row with |e| <= 4; one edge with
    |e| of 5, 17 or 127 anywhere in the run starts the count again; an
    invalid edge or a stopped loop leaves it as it is."""
    bad = []
    for big in (5, -5, 17, -127):
        for at in (0, 31, 62, 63):
            await start(dut)
            seq = [3 if k % 2 else -3 for k in range(64)]
            seq[at] = big
            got = [(await edge(dut, e))[0] for e in seq]
            tail = [(await edge(dut, 1))[0] for _ in range(64)]
            want = at + 1 + 64
            first = run_of(got + tail, 1)
            if first != want:
                bad.append((big, at, first, want))
    await start(dut)
    got = [(await edge(dut, 1, valid=(k % 3 != 1), run=(k % 5 != 2)))[0] for k in range(120)]
    counted = sum(1 for k in range(120) if k % 3 != 1 and k % 5 != 2)
    want = next(k + 1 for k in range(120) if sum(1 for j in range(k + 1) if j % 3 != 1 and j % 5 != 2) == 64)
    if run_of(got, 1) != want or counted < 64:
        bad.append(("gaps", run_of(got, 1), want))
    assert not bad, f"(e, at edge, locked on edge, want): {bad}"


@cocotb.test()
async def lost_after_8_large(dut):
    """Locked, then |e| > 16 on 8 edges in a row loses lock on the 8th;
    seven, an edge of 16, then eight more lose it only on the last."""
    await start(dut)
    for _ in range(64):
        await edge(dut, 1)
    seq = [17] * 7 + [16] + [-17] * 8
    got = [await edge(dut, e) for e in seq]
    lost_at = run_of([g[1] for g in got], 1)
    assert lost_at == 16 and got[14][0] == 1 and got[15][0] == 0, f"lost on edge {lost_at}: {got}"
