"""Drivers shared by the cocotb cases: one reference period at a time.

Timing of one period (T_ref = 10 ns): the reference edge at t0, sa and
c1..c3 settled at t0 + 1 ns, ck_upd rising at t0 + 4 ns, falling at
t0 + 9 ns. A missing reference edge is a period with no ck_upd pulse.
"""

from cocotb.triggers import Timer
from cocotb.types import Logic, LogicArray

T_REF_NS = 10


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


def drive_inputs(dut, sa, c1, c2, c3):
    """sa may be an int or an 8-character string (MSB first, may hold X)."""
    dut.sa.value = LogicArray(sa, 8) if isinstance(sa, str) else sa
    dut.c1.value = c1
    dut.c2.value = c2
    dut.c3.value = c3


async def ref_period(dut, sa=None, c=None, edge=True, late=None):
    """One reference period. sa/c are the values settled 1 ns after the
    reference edge; edge=False leaves ck_upd low (a lost reference edge).
    late = (sa_after,) puts sa_after on the pins 0.5 ns after ck_upd rises
    (a bit that resolved after the register sampled it)."""
    await Timer(1, unit="ns")
    if sa is not None:
        drive_inputs(dut, sa, *c)
    await Timer(3, unit="ns")
    if edge:
        dut.ck_upd.value = 1
    await Timer(500, unit="ps")
    if late is not None:
        dut.sa.value = late[0]
    await Timer(4500, unit="ps")
    dut.ck_upd.value = 0
    await Timer(1, unit="ns")


async def reset(dut, cycles=2, sa=0b0000_0001, c=(0, 0, 0)):
    """Hold rst_n low for a few periods with ck_upd running, then release it
    mid-period (away from a ck_upd edge)."""
    dut.ck_upd.value = 0
    drive_inputs(dut, sa, *c)
    dut.rst_n.value = 0
    for _ in range(cycles):
        await ref_period(dut, sa, c)
    await Timer(1, unit="ns")
    dut.rst_n.value = 1
    await Timer(T_REF_NS - 1, unit="ns")
