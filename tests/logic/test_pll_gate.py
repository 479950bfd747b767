"""pll_ctrl as Yosys maps it onto the kit's cells, simulated with the kit's
cell models, where an unknown input stays unknown: reset with X on every
input, and X on each sa and c bit in turn (R31, R56)."""

import cocotb
from cocotb.clock import Clock
from cocotb.triggers import Timer
from cocotb.types import LogicArray

from harness import sval, uval   # (also puts the model on the path)
from model.pdc import johnson
from test_pll_ctrl import K_LSB, N, PRESET_I, Ring, inputs_at

OUTPUTS = ("prdata", "i", "p", "band", "bias_en", "locked", "holdover")
INPUTS = {"ck_upd": 1, "ck_watch": 1, "sa": 8, "c1": 5, "c2": 5, "c3": 5,
          "pclk": 1, "pwrite": 1, "paddr": 4, "pwdata": 16}
AFTER = 8                      # edges watched after the one with the unknown bit


def known(handle):
    return handle.value.is_resolvable


@cocotb.test()
async def outputs_known_from_t0(dut):
    """rst_n low from t = 0, every other input X for 50 ns, then the clocks
    run and the data inputs sit at idle levels, reset released at 200 ns:
    every output known at every ns up to 1 us."""
    dut.rst_n.value = 0
    for name, width in INPUTS.items():
        getattr(dut, name).value = LogicArray("X" * width)
    bad = []
    for t in range(1000):
        if t == 50:
            cocotb.start_soon(Clock(dut.pclk, 20, unit="ns").start())
            cocotb.start_soon(Clock(dut.ck_upd, 10, unit="ns").start())
            cocotb.start_soon(Clock(dut.ck_watch, 16, unit="ns").start())
            dut.sa.value = 0b0000_0001
            dut.c1.value = dut.c2.value = dut.c3.value = 0
            dut.pwrite.value = 0
            dut.paddr.value = 0
            dut.pwdata.value = 0
        if t == 200:
            dut.rst_n.value = 1
        await Timer(1, unit="ns")
        u = [n for n in OUTPUTS if not known(getattr(dut, n))]
        if u and len(bad) < 10:
            bad.append((t + 1, u))
    assert not bad, f"(ns, unknown outputs): {bad}"


async def period(dut, pins, unknown=None):
    """One reference period; `unknown` = (pin, bit): that bit is X from
    1 ns after the reference edge until 0.5 ns after ck_upd, then right.
    Returns the outputs 0.6 ns after ck_upd (None where unknown)."""
    await Timer(1, unit="ns")
    sa, c1, c2, c3 = pins
    shown = {"sa": sa, "c1": c1, "c2": c2, "c3": c3}
    width = {"sa": 8, "c1": 5, "c2": 5, "c3": 5}
    for name, v in shown.items():
        if unknown and unknown[0] == name:
            bits = list(f"{v:0{width[name]}b}")
            bits[width[name] - 1 - unknown[1]] = "X"
            getattr(dut, name).value = LogicArray("".join(bits))
        else:
            getattr(dut, name).value = v
    await Timer(3, unit="ns")
    dut.ck_upd.value = 1
    await Timer(500, unit="ps")
    if unknown:
        getattr(dut, unknown[0]).value = shown[unknown[0]]
    await Timer(100, unit="ps")
    out = {n: uval(getattr(dut, n)) for n in ("i", "band", "bias_en", "locked", "holdover")}
    out["p"] = sval(dut.p)
    await Timer(1400, unit="ps")
    dut.ck_upd.value = 0
    await Timer(4, unit="ns")
    return out


async def run_case(dut, phase, unknown=None, before=8):
    """Reset, closed loop around the straight-line ring from a start at
    `phase` (sixteenths), `before` edges, the edge under test, AFTER edges.
    Returns the outputs of the edge under test and of those after it."""
    for sig in (dut.ck_watch, dut.pclk, dut.pwrite, dut.paddr, dut.pwdata):
        sig.value = 0
    dut.ck_upd.value = 0
    dut.rst_n.value = 0
    ring = Ring(N, K_LSB, i_lock=PRESET_I + 3, phi0=16 * 40 + phase)
    idle = inputs_at(ring.phi)
    await period(dut, idle)
    await period(dut, idle)
    dut.rst_n.value = 1
    await period(dut, idle)                  # the reset synchroniser's two edges
    await period(dut, idle)
    code = PRESET_I
    outs = []
    for k in range(before + 1 + AFTER):
        pins = inputs_at(ring.phi)
        out = await period(dut, pins, unknown if k == before else None)
        outs.append((out, pins))
        new = (out["i"] if out["i"] is not None else code) + (out["p"] if out["p"] is not None else 0)
        ring.advance(code, new)
        code = new
    return outs[before:]


def boundary(p, j):
    """sa bit j borders the code of phase p: flipping it gives a neighbour."""
    return (johnson(p) ^ (1 << j)) in (johnson((p + 1) % 16), johnson((p - 1) % 16))


@cocotb.test()
async def unknown_input_bits(dut):
    """Each of the 8 sa bits at a phase in the first and in the second half
    of a ring period, and each of the 15 count bits in the second half
    (where the corrector takes C1). At the edge with the bit unknown, i,
    band, bias_en, locked and holdover stay known: the integral takes
    nothing of this edge (R53). A bit on the code boundary makes p unknown:
    X is not read as 0. Where p stays known it equals p of the run without
    the X. The first edge at which any output goes unknown is logged for
    every bit; the gate-level model keeps an X in the decoder's registers,
    where a real flop resolves it."""
    refs = {ph: await run_case(dut, ph) for ph in (3.5, 11.5)}
    bad, report = [], []
    cases = [(ph, ("sa", j)) for ph in (3.5, 11.5) for j in range(8)]
    cases += [(11.5, (f"c{c}", j)) for c in (1, 2, 3) for j in range(5)]
    for ph, unknown in cases:
        outs = await run_case(dut, ph, unknown)
        first = outs[0][0]
        ref_p = refs[ph][0][0]["p"]
        name = f"{unknown[0]}[{unknown[1]}]@{ph}"
        if any(first[n] is None for n in ("i", "band", "bias_en", "locked", "holdover")):
            bad.append((name, "i, band or status unknown at the edge", first))
        if unknown[0] == "sa" and boundary(int(ph), unknown[1]):
            if first["p"] is not None:
                bad.append((name, "boundary bit, p known", first["p"]))
        elif first["p"] is not None and first["p"] != ref_p:
            bad.append((name, "p known but not the run's without X", first["p"], ref_p))
        gone = next((k for k, (out, _) in enumerate(outs) if any(v is None for v in out.values())), None)
        report.append(f"{name} {'-' if gone is None else '+' + str(gone)}")
    dut._log.info("first edge with an unknown output (edge under test +0, '-' none within %d): %s",
                  AFTER, ", ".join(report))
    assert not bad, f"{bad}"
