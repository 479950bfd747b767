#!/usr/bin/env python3
"""Draws doc/floorplan.png, the IP's floorplan with every route between
blocks and its length, and checks that analog/pll_top.sp carries each
route's length.

    python3 doc/plots/floorplan.py [OUT.png]

Block outlines are estimates: the kit PCells' bounding boxes summed over a
block's devices (doc/plots/floorplan_areas.txt, from floorplan_areas.py)
times a fill factor for wiring, guard rings and wells; the logic's from its
flop count. A route's length is its Manhattan path between pins plus the
depth of the pins inside their blocks. Exit 1 if an outline is smaller than
its estimate or pll_top.sp's length for a net differs from the path here.
"""
import os
import re
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
from matplotlib.patches import Rectangle

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
AREAS = os.path.join(ROOT, "doc", "plots", "floorplan_areas.txt")
TOP = os.path.join(ROOT, "analog", "pll_top.sp")

# fill factors over the PCell sum: hbt, mim and resistor blocks; small cmos
# blocks, where wiring dominates; the dac's regular array
FILL = {"hbt": 2.0, "cmos": 2.5, "array": 1.6}
# the logic: 949 flops (the tdc bench's clock-tree count) of the kit's scan
# flop with set and reset (16.8 x 3.78 um), as much again of gates, at 70 %
LOGIC_UM2 = 949 * 16.8 * 3.78 * 2 / 0.7

PITCH = 36.0                        # ring stage pitch; the sa flops share it
RING_X, RING_Y, RING_H = 100.0, 200.0, 50.0
ORDER = [0, 7, 1, 6, 2, 5, 3, 4]    # interleaved ring: every hop within two pitches
GAP = 8.0                           # between blocks: guard rings, supply straps

# blocks: name -> (x, y, w, h, domain, [(cell in floorplan_areas.txt, count, fill)])
BLOCKS = {
    "ring_core": (RING_X, RING_Y, 8 * PITCH + 40, RING_H, "vcc", [("ring_core", 1, "hbt")]),
    "sa_flop x8": (RING_X, 180, 8 * PITCH, 12, "vddr", [("sa_flop", 8, "cmos")]),
    "cml_div2 0": (100, 258, 44, 48, "vcc", [("cml_div2", 1, "hbt")]),
    "cml_div2 1": (48, 258, 44, 48, "vcc", [("cml_div2", 1, "hbt")]),
    "counter": (48, 200, 44, 44, "vdd",
                [("cml2cmos", 2, "cmos"), ("tspc_count", 1, "cmos"), ("cnt_sampler", 3, "cmos")]),
    "sec_delay": (64, 176, 28, 16, "vddr", [("sec_delay", 1, "cmos")]),
    "ref_buf": (202, 134, 44, 32, "vddr", [("ref_buf", 1, "cmos")]),
    "cml_latch": (208, 258, 36, 42, "vcc", [("cml_latch", 1, "hbt")]),
    "cml_buf": (252, 258, 36, 42, "vcc", [("cml_buf", 1, "hbt")]),
    "bias": (436, 266, 120, 118, "vcc", [("bias", 1, "hbt")]),
    "fine_dac": (436, 10, 240, 248, "vdd", [("fine_dac", 1, "array")]),
    "pll_ctrl": (20, -300, 410, 420, "vdd", []),
}
IP = (20, -300, 660, 690)
COLOURS = {"vcc": "#f4c7a1", "vddr": "#b9d7f0", "vdd": "#cfe8c4"}


def stage_x(stage):
    return RING_X + PITCH * ORDER.index(stage)


def path(points):
    return sum(abs(x1 - x0) + abs(y1 - y0) for (x0, y0), (x1, y1) in zip(points[:-1], points[1:]))


def routes():
    """net group -> (nets, [polylines], pin depth added, length drawn at)."""
    r = {}
    # taps: each stage's pair straight down into the flop under it; 4 um in
    # the ring, the gap, 6 um in the flop, a 6 um jog to the flop's pair
    for stage in range(8):
        x = stage_x(stage)
        r[f"ph{stage}/ph{stage + 8}"] = (
            [f"ph{stage}", f"ph{stage + 8}"],
            [[(x + 9, RING_Y + 4), (x + 9, RING_Y - GAP - 6 + 0), (x + 15, RING_Y - GAP - 6)],
             [(x + 27, RING_Y + 4), (x + 27, RING_Y - GAP - 6), (x + 21, RING_Y - GAP - 6)]], 0, None)
    # counter and latch pairs: up into the block above, the same shape
    for nets, stage in ((["ckp", "ckn"], 0), (["lp", "ln"], 6)):
        x = stage_x(stage)
        top = RING_Y + RING_H
        r["/".join(nets)] = (nets, [[(x + 9, top - 4), (x + 9, top + GAP + 6), (x + 15, top + GAP + 6)],
                                    [(x + 27, top - 4), (x + 27, top + GAP + 6), (x + 21, top + GAP + 6)]],
                             0, None)
    # ck_sa: an h-tree in the channel under the flops, trunk from ref_buf
    tree = [[(224, 166), (224, 172)]]
    for level, half in enumerate((72, 36, 18)):
        for k in range(2 ** level):
            centre = 224 + (2 * k + 1 - 2 ** level) * 2 * half
            tree.append([(centre - half, 172), (centre + half, 172)])
    for p in range(8):
        x = RING_X + PITCH * p + 18
        tree.append([(x, 172), (x, 182)])
    r["ck_sa"] = (["ck_sa"], tree, 0, (300, 168))
    r["ck_sec"] = (["ck_sec"], [[(204, 156), (96, 156), (96, 184), (90, 184)]], 0, (140, 158))
    r["ck_upd"] = (["ck_upd"], [[(224, 134), (224, 114)]], 0, None)
    r["s1..s3"] = ([f"s{k}" for k in (1, 2, 3)], [[(78, 190), (78, 214)]], 0, None)
    r["b0p/b0n"] = (["b0p", "b0n"], [[(102, 282), (90, 282)], [(102, 262), (96, 262), (96, 240), (86, 240)]],
                    10, None)
    r["b1p/b1n"] = (["b1p", "b1n"], [[(70, 258), (70, 240)],
                                     [(86, 302), (86, 312), (226, 312), (226, 296)]], 8, (160, 314))
    r["q0..q4"] = ([f"q{k}" for k in range(5)], [[(60, 238), (60, 213)]], 0, None)
    r["c1..c3, ck_watch"] = ([f"c{s}_{b}" for s in (1, 2, 3) for b in range(5)] + ["ck_watch"],
                             [[(52, 200), (52, 114)]], 4, None)
    r["sa0..sa7"] = ([f"sa{k}" for k in range(8)], [[(RING_X + 8, 180), (RING_X + 8, 114)]], 4, None)
    r["vbn"] = (["vbn"], [[(440, 312), (70, 312)], [(226, 312), (226, 296)], [(270, 312), (270, 296)],
                          [(122, 312), (122, 302)], [(70, 312), (70, 302)],
                          [(440, 270), (420, 270), (420, 246)]], 4, (470, 314))
    r["iref"] = (["iref"], [[(500, 270), (500, 250)]], 0, None)
    r["ifine/pfine"] = (["ifine", "pfine"], [[(440, 236), (422, 236)]], 6, None)
    r["band0..2"] = ([f"band{k}" for k in range(3)], [[(410, 114), (410, 204)]], 0, None)
    r["i0..i11, p0..p6"] = ([f"i{k}" for k in range(12)] + [f"p{k}" for k in range(7)],
                            [[(424, 60), (450, 60)]], 14, None)
    r["fl_p/fl_n"] = (["fl_p", "fl_n"], [[(240, 280), (256, 280)]], 4, None)
    r["fsp/fsn"] = (["fsp", "fsn"], [[(270, 300), (270, 390)]], 0, None)
    return r


def lengths(r):
    """net -> length (um). A tap pair's nets take one polyline each; every
    other group's nets each take the sum of its polylines (the branches of
    one net, drawn once for a bus)."""
    out = {}
    for group, (nets, lines, depth, _) in r.items():
        if group.startswith(("ph", "ckp", "lp")):
            for net, line in zip(nets, lines):
                out[net] = path(line) + depth
        else:
            total = sum(path(line) for line in lines) + depth
            for net in nets:
                out[net] = total
    return out


def from_netlist():
    """net -> length in pll_top.sp's route subcircuits ({L*cw})."""
    found = {}
    for line in open(TOP):
        m = re.match(r"^C\S+\s+(\S+)\s+vss\s+\{(\d+(?:\.\d+)?)\*cw\}", line)
        if m:
            found[m.group(1)] = float(m.group(2))
    return found


def areas():
    table = {}
    for line in open(AREAS):
        if line.startswith("#") or not line.strip():
            continue
        words = line.split()
        table[words[0]] = float(words[2])
    return table


def main():
    out = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "doc", "floorplan.png")
    bad = []
    table = areas()
    print("block            outline um2   estimate um2")
    for name, (x, y, w, h, _, cells) in BLOCKS.items():
        estimate = sum(table[c] * n * FILL[f] for c, n, f in cells) if cells else LOGIC_UM2
        print(f"{name:16s} {w * h:11.0f} {estimate:14.0f}")
        if w * h < 0.95 * estimate:
            bad.append(f"{name}: outline {w * h:.0f} um2 under its estimate {estimate:.0f}")
    r = routes()
    drawn = lengths(r)
    netlist = from_netlist()
    print("\nnet         drawn um   pll_top um")
    for net in sorted(drawn, key=lambda n: (re.sub(r"\d+", "", n), int(re.sub(r"\D", "", n) or 0))):
        print(f"{net:10s} {drawn[net]:9.0f} {netlist.get(net, float('nan')):11.0f}")
        if net not in netlist or abs(netlist[net] - drawn[net]) > 0.5:
            bad.append(f"{net}: {drawn[net]:.0f} um drawn, {netlist.get(net)} in pll_top.sp")
    for net in sorted(set(netlist) - set(drawn)):
        bad.append(f"{net}: in pll_top.sp, not drawn")

    fig, (whole, core) = plt.subplots(1, 2, figsize=(11.0, 5.6), dpi=90,
                                      gridspec_kw={"width_ratios": [1, 1.45]})
    groups = list(r.items())
    for ax, zoom in ((whole, False), (core, True)):
        ax.add_patch(Rectangle(IP[:2], IP[2], IP[3], fill=False, lw=1.2, ls="--", ec="k"))
        for name, (x, y, w, h, domain, _) in BLOCKS.items():
            ax.add_patch(Rectangle((x, y), w, h, fc=COLOURS[domain], ec="k", lw=0.6))
            if zoom and name == "ring_core":
                ax.text(x + w - 20, y + h / 2, "ring\nstrip", ha="center", va="center", fontsize=6)
            elif zoom or w > 100:
                label = name.replace(" ", "\n") if w < 60 else name
                ax.text(x + w / 2, y + h / 2, label, ha="center", va="center",
                        fontsize=6 if w < 60 else 8, clip_on=True)
        for k, (group, (nets, lines, depth, at)) in enumerate(groups):
            colour = "C3" if group.startswith(("ph", "ckp", "lp")) else f"C{k % 3}"
            for line in lines:
                xs, ys = zip(*line)
                ax.plot(xs, ys, color=colour, lw=0.9 if zoom else 0.6)
        ax.set_aspect("equal")
        ax.set_xlabel("um")
    for p, stage in enumerate(ORDER):
        core.text(RING_X + PITCH * p + PITCH / 2, RING_Y + RING_H / 2, f"s{stage}", ha="center", va="center",
                  fontsize=7)
        core.plot([RING_X + PITCH * p] * 2, [RING_Y, RING_Y + RING_H], color="k", lw=0.3)
    labels = {"ck_sa": (300, 160), "ck_sec": (130, 159), "b1p/b1n": (120, 316), "vbn": (300, 316),
              "s1..s3": (30, 206), "q0..q4": (20, 230), "b0p/b0n": (100, 240), "ck_upd": (228, 120),
              "c1..c3, ck_watch": (22, 104), "sa0..sa7": (112, 124), "ifine/pfine": (395, 226),
              "band0..2": (350, 150), "i0..i11, p0..p6": (370, 130), "fl_p/fl_n": (236, 306),
              "fsp/fsn": (274, 340), "iref": (504, 258)}
    for group, (x, y) in labels.items():
        core.text(x, y, f"{group} {drawn[r[group][0][0]]:.0f}", fontsize=6)
    core.text(104, 370, "ph0..ph15, ckp/ckn, lp/ln: 24 each (all 20 one shape)", fontsize=7, color="C3")
    core.set_xlim(10, 560)
    core.set_ylim(100, 400)
    core.set_title("analog core; route lengths in um, 0.18 fF/um", fontsize=9)
    whole.set_xlim(0, 700)
    whole.set_ylim(-320, 410)
    whole.set_ylabel("um")
    whole.set_title("the IP (estimated outlines)", fontsize=9)
    for domain, colour in COLOURS.items():
        whole.add_patch(Rectangle((0, 0), 0, 0, fc=colour, label={"vcc": "vcc 1.5 V", "vddr": "vdd, reference branch",
                                                                  "vdd": "vdd 1.2 V"}[domain]))
    whole.legend(loc="lower right", fontsize=7)
    fig.tight_layout()
    fig.savefig(out)
    if bad:
        print("\nfloorplan: " + "\n".join(bad), file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
