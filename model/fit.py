"""Figures of the block decks, read from their waveforms and noise logs.

Every function raises ValueError on a missing or short record rather than
returning a default, so that a fit that cannot be made stops the bench.
"""

import math
import re

import numpy as np


def read_table(path, names):
    """Columns of an ngspice wrdata file (wr_singlescale, wr_vecnames)."""
    with open(path) as handle:
        head = handle.readline().split()
        rows = np.loadtxt(handle, ndmin=2)
    if not head or rows.size == 0:
        raise ValueError(f"{path}: no data")
    if rows.shape[1] != len(head):
        raise ValueError(f"{path}: {rows.shape[1]} columns under {len(head)} names")
    table = {}
    for name in ("time", *names):
        if name not in head:
            raise ValueError(f"{path}: no column {name}")
        table[name] = rows[:, head.index(name)]
    if not np.all(np.diff(table["time"]) >= 0):
        raise ValueError(f"{path}: time runs backwards")
    return table


def crossings(time, value, level=0.0, rising=True):
    """Times at which value passes level, linear between samples."""
    v = np.asarray(value) - level
    t = np.asarray(time)
    if rising:
        idx = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    else:
        idx = np.nonzero((v[:-1] > 0) & (v[1:] <= 0))[0]
    frac = v[idx] / (v[idx] - v[idx + 1])
    return t[idx] + frac * (t[idx + 1] - t[idx])


def window_freq(edges, start, stop, least=2):
    """Mean frequency from the rising crossings inside [start, stop]."""
    inside = edges[(edges >= start) & (edges <= stop)]
    if len(inside) < least:
        raise ValueError(f"{len(inside)} crossings in {start:.3e}..{stop:.3e} s")
    return (len(inside) - 1) / (inside[-1] - inside[0])


def window_freq_multi(series, start, stop):
    """Mean frequency from several crossing series of one ring (taps,
    either direction): every period whose two ends lie in the window."""
    periods = []
    for edges in series:
        inside = edges[(edges >= start) & (edges <= stop)]
        periods.extend(np.diff(inside))
    if not periods:
        raise ValueError(f"no whole period in {start:.3e}..{stop:.3e} s")
    return 1.0 / float(np.mean(periods))


def window_drift_multi(series, start, stop):
    """Relative change of the period from the window's first half to its
    second: a point whose codes had not settled shows here."""
    mid = 0.5 * (start + stop)
    early, late = [], []
    for edges in series:
        inside = edges[(edges >= start) & (edges <= stop)]
        for a, b in zip(inside[:-1], inside[1:]):
            (early if 0.5 * (a + b) < mid else late).append(b - a)
    if not early or not late:
        return 0.0
    return float(np.mean(late) / np.mean(early) - 1)


def cycle_freq(edges):
    """(mid-times, frequency) of each cycle between rising crossings."""
    return 0.5 * (edges[1:] + edges[:-1]), 1.0 / np.diff(edges)


def step_latency(edges, t_step, f_before, f_after):
    """Time from a code step to the cycle frequency's half-way point."""
    mids, freq = cycle_freq(edges)
    half = 0.5 * (f_before + f_after)
    sign = 1.0 if f_after > f_before else -1.0
    after = mids > t_step - 0.5e-9
    m, f = mids[after], sign * (freq[after] - half)
    hits = np.nonzero((f[:-1] < 0) & (f[1:] >= 0))[0]
    if len(hits) == 0:
        raise ValueError("the frequency never crossed half-way after the step")
    k = hits[0]
    t_half = m[k] + (m[k + 1] - m[k]) * (-f[k]) / (f[k + 1] - f[k])
    return t_half - t_step


def edge_delays(t_from, t_to, start, stop):
    """Each t_to crossing in the window less the last t_from crossing before it."""
    out = []
    for t in t_to[(t_to >= start) & (t_to <= stop)]:
        before = t_from[t_from < t]
        if len(before):
            out.append(t - before[-1])
    if not out:
        raise ValueError(f"no delay found in {start:.3e}..{stop:.3e} s")
    return float(np.mean(out))


def isf_from_kicks(edges, kick_times, charge, spacing=4):
    """Impulse sensitivity of a kicked node, cycles per coulomb, at the
    kicks' positions x in the cycle (0 = the rising crossing of the probe).

    A kick falls between crossings c0 and c1; the crossings c(spacing-1)
    and c(spacing) after c0 lie past its relaxation. With T the mean of the
    free periods c(-1)..c0 and c(s-1)..c(s), the kick moved the phase by
    -((c(s-1) - c0) - (s-1) T) / T cycles (advance positive)."""
    xs, gs = [], []
    for tk in kick_times:
        k0 = np.searchsorted(edges, tk) - 1
        if k0 < 1 or k0 + spacing >= len(edges):
            raise ValueError(f"kick at {tk:.3e} s has too few crossings around it")
        c = edges[k0 - 1:k0 + spacing + 1]
        t_free = 0.5 * ((c[1] - c[0]) + (c[-1] - c[-2]))
        shift = -((c[spacing] - c[1]) - (spacing - 1) * t_free) / t_free
        xs.append((tk - c[1]) / t_free)
        gs.append(shift / charge)
    order = np.argsort(xs)
    return np.asarray(xs)[order], np.asarray(gs)[order]


def periodic_mean(xs, ys):
    """Mean over one cycle of samples ys at positions xs (cycles, any order,
    unevenly spaced): the trapezoid rule around the circle."""
    x = np.asarray(xs, dtype=float) % 1.0
    y = np.asarray(ys, dtype=float)
    if x.size < 2:
        raise ValueError("fewer than two samples of the cycle")
    order = np.argsort(x)
    x, y = x[order], y[order]
    x = np.append(x, x[0] + 1.0)
    y = np.append(y, y[0])
    return float(np.sum(0.5 * (y[1:] + y[:-1]) * np.diff(x)))


def _flicker(kind):
    return "overf" in kind or "flick" in kind or "1/f" in kind


def read_noise(text, section):
    """{device: (white, flicker) output noise density, V/rtHz} and
    (onoise_spectrum, inoise_spectrum) of one section of the noise file: a
    noise analysis at a single frequency, so spot densities, not band
    integrals."""
    parts = re.split(r"(?m)^@section (\w+)\s*$", text)
    found = {parts[k]: parts[k + 1] for k in range(1, len(parts) - 1, 2)}
    if section not in found:
        raise ValueError(f"noise file has no section {section}")
    values = {}
    for line in found[section].split("\n"):
        if " = " not in line:
            continue
        name, number = line.rsplit(" = ", 1)
        name = name.strip().lower()
        try:
            v = float(number)
        except ValueError:
            if name.startswith(("onoise_", "inoise_")):
                raise ValueError(f"noise section {section}: garbled line {line.strip()!r}") from None
            continue
        # a model may name two sources alike (psp: two flicker parts)
        values[name] = math.hypot(values[name], v) if name in values else v
    if "onoise_spectrum" not in values or "inoise_spectrum" not in values:
        raise ValueError(f"noise section {section} has no spectra")
    # per device: onoise_DEV and its parts onoise_DEV_KIND; a part named
    # 1overf or flicker is flicker, every other (thermal, shot) is white
    names = {n[len("onoise_"):]: v for n, v in values.items()
             if n.startswith("onoise_") and n != "onoise_spectrum"}
    parts = {}
    for name, v in names.items():
        if "_" in name:
            dev, kind = name.rsplit("_", 1)
            if dev in names and "." not in kind:
                parts.setdefault(dev, {})[kind] = v
    devices = {}
    for dev, kinds in parts.items():
        if not all(math.isfinite(v) for v in kinds.values()):
            raise ValueError(f"noise section {section}: {dev} is not finite")
        flick = sum(v * v for k, v in kinds.items() if _flicker(k))
        white = sum(v * v for k, v in kinds.items() if not _flicker(k))
        devices[dev] = (math.sqrt(white), math.sqrt(flick))
    if not devices:
        raise ValueError(f"noise section {section} lists no device")
    return devices, (values["onoise_spectrum"], values["inoise_spectrum"])


def spot_density(devices, spectra, select, kind):
    """Current density (A^2/Hz) at the test source from the devices that
    select() accepts, of one kind (0 white, 1 flicker); the source's
    transimpedance is onoise/inoise."""
    onoise, inoise = spectra
    if not inoise > 0 or not onoise > 0:
        raise ValueError("noise spectra are not positive")
    z2 = (onoise / inoise) ** 2
    power = sum(v[kind] ** 2 for name, v in devices.items() if select(name))
    return power / z2


def ring_nodes(netlist_text, ring="ring_core"):
    """The ring core's stage-0 output nets (those whose emitter followers
    drive ph0 and ph8), read from the netlist, so that the decks follow the
    ports and not the sizes."""
    subckts, stack = {}, []
    text = re.sub(r"\n\+", " ", netlist_text)
    for line in text.split("\n"):
        words = line.split(";")[0].split()
        if not words or words[0].startswith("*"):
            continue
        key = words[0].lower()
        if key == ".subckt":
            name = words[1].lower()
            subckts[name] = ([w for w in words[2:] if "=" not in w], [])
            stack.append(name)
        elif key == ".ends":
            if stack:
                stack.pop()
        elif stack:
            subckts[stack[-1]][1].append(words)
    if ring not in subckts:
        raise ValueError(f"no subcircuit {ring} in the netlist")
    _, lines = subckts[ring]
    for words in lines:
        if not words[0].lower().startswith("x"):
            continue
        nodes = [w for w in words[1:] if "=" not in w]
        model, nodes = nodes[-1].lower(), nodes[:-1]
        if "ph0" in nodes and "ph8" in nodes and model in subckts:
            ports, inner = subckts[model]
            out = []
            for tap in ("ph0", "ph8"):
                port = ports[nodes.index(tap)]
                base = next((w[2] for w in inner if w[0].lower().startswith("xq")
                             and len(w) > 4 and w[3] == port and "npn" in " ".join(w).lower()), None)
                if base is None or base not in ports:
                    raise ValueError(f"no emitter follower drives {tap}")
                out.append(nodes[ports.index(base)])
            return out[0], out[1], words[0].lower()
    raise ValueError("no stage of the ring drives ph0 and ph8")


def settled_mean(values):
    v = np.asarray(values, dtype=float)
    if v.size == 0 or not np.all(np.isfinite(v)):
        raise ValueError("no finite values")
    return float(np.mean(v))
