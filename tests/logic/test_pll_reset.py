"""Outputs known from t = 0 with X on every input but rst_n (R31)."""

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import Timer
from cocotb.types import LogicArray

OUTPUTS = ("prdata", "i", "p", "band", "bias_en", "locked", "holdover")
INPUTS = {"ck_upd": 1, "ck_watch": 1, "sa": 8, "c1": 5, "c2": 5, "c3": 5,
          "pclk": 1, "pwrite": 1, "paddr": 4, "pwdata": 16}


def unknown(dut):
    return [n for n in OUTPUTS if not getattr(dut, n).value.is_resolvable]


@cocotb.test()
async def outputs_known_from_t0(dut):
    """rst_n low from t = 0, all other inputs X for 50 ns, then the clocks
    run with X on the data inputs, reset released at 200 ns: scanned every
    ns up to 2 us."""
    dut.rst_n.value = 0
    for name, width in INPUTS.items():
        getattr(dut, name).value = LogicArray("X" * width)
    bad = []
    for t in range(2000):
        if t == 50:
            cocotb.start_soon(Clock(dut.pclk, 20, unit="ns").start())
            cocotb.start_soon(Clock(dut.ck_upd, 10, unit="ns").start())
            cocotb.start_soon(Clock(dut.ck_watch, 16, unit="ns").start())
        if t == 200:
            dut.rst_n.value = 1
        await Timer(1, unit="ns")
        u = unknown(dut)
        if u and len(bad) < 10:
            bad.append((t + 1, u))
    assert not bad, f"(ns, unknown outputs): {bad}"
