"""Tuning curves of ring_core from the blk_ring_core log.

Reads the f_b<band>_c<code> figures that benches/blocks/ring_core.sp prints
and draws f against the I code for the eight bands (SVG, turned into PNG by
ImageMagick, so no plotting package is needed).

    python3 benches/blocks/ring_core_plot.py \
        build/signoff/pll.sim.blk_ring_core/spec/blk_ring_core/typ/run.log \
        docs/ring_core_tuning.png
"""
import re
import subprocess
import sys
import tempfile

W, H = 560, 380
X0, X1, Y0, Y1 = 60, 540, 330, 20          # plot box (pixels)
FMIN, FMAX = 0.6, 1.5                       # GHz
CODES = [0, 1024, 2048, 3072, 4095]


def read(log):
    f = {}
    for line in open(log):
        m = re.match(r"f_b(\d)_c(\d+) = ([0-9.eE+-]+)", line)
        if m:
            f[(int(m[1]), int(m[2]))] = float(m[3])
    return f


def px(code, ghz):
    x = X0 + (X1 - X0) * code / 4095
    y = Y0 + (Y1 - Y0) * (ghz - FMIN) / (FMAX - FMIN)
    return x, y


def svg(f):
    out = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{W}" height="{H}">',
           f'<rect width="{W}" height="{H}" fill="white"/>']
    for xa, ya, xb, yb in [(X0, Y0, X1, Y0), (X1, Y0, X1, Y1), (X1, Y1, X0, Y1), (X0, Y1, X0, Y0)]:
        out.append(f'<line x1="{xa}" y1="{ya}" x2="{xb}" y2="{yb}" stroke="black"/>')
    for g in [0.7, 0.8, 0.9, 1.0, 1.1, 1.2, 1.3, 1.4]:
        _, y = px(0, g)
        out.append(f'<line x1="{X0}" y1="{y}" x2="{X1}" y2="{y}" stroke="#cccccc"/>')
        out.append(f'<text font-family="DejaVu Sans" x="{X0 - 34}" y="{y + 4}" font-size="11">{g:.1f}</text>')
    for g, col in [(0.72, "#cc0000"), (1.32, "#cc0000")]:
        _, y = px(0, g)
        out.append(f'<line x1="{X0}" y1="{y}" x2="{X1}" y2="{y}" stroke="{col}" '
                   'stroke-dasharray="4,3"/>')
    for c in CODES:
        x, _ = px(c, FMIN)
        out.append(f'<text font-family="DejaVu Sans" x="{x - 12}" y="{Y0 + 16}" font-size="11">{c}</text>')
    for b in range(8):
        pts = [px(c, f[(b, c)]) for c in CODES if (b, c) in f]
        if not pts:
            continue
        for (xa, ya), (xb, yb) in zip(pts, pts[1:]):
            out.append(f'<line x1="{xa:.1f}" y1="{ya:.1f}" x2="{xb:.1f}" y2="{yb:.1f}" '
                       'stroke="#1f4e9c" stroke-width="2"/>')
        x, y = pts[-1]
        out.append(f'<text font-family="DejaVu Sans" x="{x + 3}" y="{y + 4}" font-size="10">b{b}</text>')
    out.append(f'<text font-family="DejaVu Sans" x="{(X0 + X1) / 2 - 40}" y="{H - 12}" font-size="12">I code (P mid)</text>')
    out.append(f'<text font-family="DejaVu Sans" x="8" y="{Y1 - 6}" font-size="12">f (GHz) against I code, ring_core typ; limits 0.72 and 1.32 GHz</text>')
    out.append("</svg>")
    return "\n".join(out)


def main():
    log, png = sys.argv[1], sys.argv[2]
    f = read(log)
    with tempfile.NamedTemporaryFile("w", suffix=".svg", delete=False) as t:
        t.write(svg(f))
    subprocess.run(["convert", t.name, "PNG8:" + png], check=True)


if __name__ == "__main__":
    main()
