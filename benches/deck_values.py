"""The 'name = number' lines that a deck's .control block echoes or prints."""
import re

LINE = re.compile(r"^\s*([A-Za-z_][\w.+-]*)\s*=\s*(\S+)\s*$")


def read_values(path):
    values = {}
    with open(path) as fh:
        for line in fh:
            m = LINE.match(line)
            if not m:
                continue
            try:
                values[m[1]] = float(m[2])
            except ValueError:
                continue
    return values
