# usage: ring_core_plot.py OUT.png typ=RUN.log slow=RUN.log fast=RUN.log
# (svg through imagemagick: no plotting package)
import os
import re
import subprocess
import sys
import tempfile

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))
from deck_values import read_values  # noqa: E402
from osc_sweep import CODES  # noqa: E402

PW, PH = 300, 300                           # one panel
X0, X1, Y0, Y1 = 50, 285, 255, 30           # plot box inside a panel
FMIN, FMAX = 0.4, 2.4                       # GHz
NAME = re.compile(r"f_b(\d)_c(\d+)$")


def read(log):
    f = {}
    for name, v in read_values(log).items():
        m = NAME.match(name)
        if m:
            f[(int(m[1]), int(m[2]))] = v
    if len(f) != 8 * len(CODES):
        raise SystemExit(f"{log}: {len(f)} of {8 * len(CODES)} tuning points")
    return f


def panel(f, name, dx):
    def px(code, ghz):
        return dx + X0 + (X1 - X0) * code / 4095, Y0 + (Y1 - Y0) * (ghz - FMIN) / (FMAX - FMIN)

    out = []
    for xa, ya, xb, yb in [(X0, Y0, X1, Y0), (X1, Y0, X1, Y1), (X1, Y1, X0, Y1), (X0, Y1, X0, Y0)]:
        out.append(f'<line x1="{dx + xa}" y1="{ya}" x2="{dx + xb}" y2="{yb}" stroke="black"/>')
    for g in [0.4, 0.8, 1.2, 1.6, 2.0, 2.4]:
        _, y = px(0, g)
        out.append(f'<line x1="{dx + X0}" y1="{y}" x2="{dx + X1}" y2="{y}" stroke="#cccccc"/>')
        out.append(f'<text font-family="DejaVu Sans" x="{dx + X0 - 28}" y="{y + 4}" font-size="11">{g:.1f}</text>')
    for g in (0.8, 1.2):
        _, y = px(0, g)
        out.append(f'<line x1="{dx + X0}" y1="{y}" x2="{dx + X1}" y2="{y}" stroke="#cc0000" '
                   'stroke-dasharray="4,3"/>')
    for c in (0, 2048, 4095):
        x, _ = px(c, FMIN)
        out.append(f'<text font-family="DejaVu Sans" x="{x - 12}" y="{Y0 + 16}" font-size="11">{c}</text>')
    for b in range(8):
        pts = [px(c, f[(b, c)]) for c in CODES]
        for (xa, ya), (xb, yb) in zip(pts, pts[1:]):
            out.append(f'<line x1="{xa:.1f}" y1="{ya:.1f}" x2="{xb:.1f}" y2="{yb:.1f}" '
                       'stroke="#1f4e9c" stroke-width="1.5"/>')
        x, y = pts[-1]
        out.append(f'<text font-family="DejaVu Sans" x="{x - 14}" y="{y - 3}" font-size="9">b{b}</text>')
    out.append(f'<text font-family="DejaVu Sans" x="{dx + X0 + 5}" y="{Y1 - 10}" font-size="12">{name}</text>')
    return out


def main():
    png, runs = sys.argv[1], [a.split("=", 1) for a in sys.argv[2:]]
    if not runs:
        raise SystemExit("no run logs given")
    width = PW * len(runs)
    out = [f'<svg xmlns="http://www.w3.org/2000/svg" width="{width}" height="{PH}">',
           f'<rect width="{width}" height="{PH}" fill="white"/>']
    for i, (name, log) in enumerate(runs):
        out += panel(read(log), name, i * PW)
    out.append(f'<text font-family="DejaVu Sans" x="{width / 2 - 120}" y="{PH - 12}" font-size="12">'
               'f (GHz) against I code, bands 0 to 7, osc bench</text>')
    out.append("</svg>")
    with tempfile.NamedTemporaryFile("w", suffix=".svg", delete=False) as t:
        t.write("\n".join(out))
    subprocess.run(["convert", t.name, "PNG8:" + png], check=True)


if __name__ == "__main__":
    main()
