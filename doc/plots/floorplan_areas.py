"""Writes doc/plots/floorplan_areas.txt: for each block of analog/, its kit
devices and the sum of their PCells' bounding boxes, drawn by the kit's own
PCell library (SG13_dev) as the netlist sizes them, one finger each.

    KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout \\
        klayout -zz -rd root=. -r doc/plots/floorplan_areas.py

doc/plots/floorplan.py reads the table and sizes each block's outline from it.
"""
import math
import os
import re

import pya

ROOT = os.path.abspath(globals().get("root", "."))
BLOCKS = ["ring_core", "fine_dac", "bias", "cml_div2", "cml2cmos", "tspc_count", "sa_flop",
          "ref_buf", "sec_delay", "cnt_sampler", "cml_latch", "cml_buf"]
# netlist model -> (kit PCell, the parameters it takes from the instance)
PCELLS = {
    "sg13_lv_nmos": ("nmos", ("w", "l")), "sg13_lv_pmos": ("pmos", ("w", "l")),
    "sg13_hv_nmos": ("nmosHV", ("w", "l")), "sg13_hv_pmos": ("pmosHV", ("w", "l")),
    "rppd": ("rppd", ("w", "l")), "rhigh": ("rhigh", ("w", "l")), "rsil": ("rsil", ("w", "l")),
    "cap_cmim": ("cmim", ("w", "l")), "npn13G2": ("npn13G2", ("Nx",)),
}
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


def value(text, env):
    """A netlist value (3.18u, {2*cu_w}, {rl}) in SI units."""
    text = text.strip("{}'")
    def number(match):
        base, suffix = match.group(1), (match.group(2) or "").lower()
        return repr(float(base) * SCALE.get(suffix, 1.0))
    text = re.sub(r"(?<![A-Za-z_])(\d+\.?\d*(?:e[-+]?\d+)?)(meg|[fpnumk])?(?![A-Za-z_\d])", number, text,
                  flags=re.I)
    return eval(text, {"__builtins__": {}, "pow": pow, "sqrt": math.sqrt}, env)


def statements(path):
    """Lines with continuations joined, comments dropped."""
    out = []
    for raw in open(path).read().splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and out:
            out[-1] += " " + line.lstrip()[1:]
        else:
            out.append(line.strip())
    return out


def subcircuits():
    """name -> (default parameters, body lines) over every analog file."""
    subs = {}
    for block in BLOCKS:
        stack = []
        for line in statements(os.path.join(ROOT, "analog", block + ".sp")):
            words = line.split()
            if words[0].lower() == ".subckt":
                params = dict(w.split("=", 1) for w in words[2:] if "=" in w)
                stack.append((words[1], params, []))
            elif words[0].lower() == ".ends":
                name, params, body = stack.pop()
                subs[name] = (params, body)
            elif stack:
                stack[-1][2].append(line)
    return subs


def devices(name, subs, env_in, count=1, found=None):
    """(model, parameter tuple) -> count, flattened under subcircuit name."""
    found = {} if found is None else found
    defaults, body = subs[name]
    env = {}
    for key, text in defaults.items():
        env[key] = value(text, env)
    env.update(env_in)
    for line in body:
        words = line.split()
        if words[0].startswith("."):
            continue
        params = {}
        nodes = []
        for word in words[1:]:
            if "=" in word:
                key, text = word.split("=", 1)
                params[key] = value(text, env)
            else:
                nodes.append(word)
        model = nodes[-1]
        if model not in PCELLS and model not in subs:
            if words[0][0].lower() in "crvib":
                continue                      # a plain element: a wire estimate or a source
        mult = int(round(params.pop("m", 1)))
        if model in PCELLS:
            keys = PCELLS[model][1]
            key = (model, tuple(params.get(k, 1) for k in keys))
            found[key] = found.get(key, 0) + count * mult
        elif model in subs:
            devices(model, subs, params, count * mult, found)
        else:
            raise SystemExit(f"floorplan_areas: {name} uses {model}, neither a kit device nor a subcircuit")
    return found


def footprint(layout, model, params, cache):
    key = (model, params)
    if key not in cache:
        cell_name, keys = PCELLS[model]
        given = {}
        for k, v in zip(keys, params):
            given[k] = f"{v * 1e6:.4g}u" if k != "Nx" else int(v)
        cell = layout.create_cell(cell_name, "SG13_dev", given)
        box = cell.dbbox()
        cache[key] = box.width() * box.height()
    return cache[key]


def main():
    subs = subcircuits()
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    cache = {}
    rows = []
    for block in BLOCKS:
        found = devices(block, subs, {})
        kinds = {}
        area = 0.0
        for (model, params), n in found.items():
            area += n * footprint(layout, model, params, cache)
            kinds[PCELLS[model][0]] = kinds.get(PCELLS[model][0], 0) + n
        rows.append((block, sum(kinds.values()), area, kinds))
    out = os.path.join(ROOT, "doc", "plots", "floorplan_areas.txt")
    with open(out, "w") as handle:
        handle.write("# generated by doc/plots/floorplan_areas.py from analog/*.sp and the kit's PCells\n")
        handle.write("# block devices pcell_um2 kinds\n")
        for block, n, area, kinds in rows:
            text = ",".join(f"{k}:{v}" for k, v in sorted(kinds.items()))
            handle.write(f"{block} {n} {area:.0f} {text}\n")
    print(open(out).read())


main()
