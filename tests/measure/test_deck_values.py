import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "..", "benches"))
import deck_values  # noqa: E402


def test_names_and_numbers(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("f_b4_c2048 = 1.0125e+09\n"
                   "  kvdd.pct=-0.8  \n"
                   "tdel = 1e-9 targ= 2e-9 trig= 1e-9\n"       # a .meas with its instants: not one figure
                   "Warning: vcc is a scalar = none\n"
                   "x = nan-ish\n"
                   "f_b4_c2048 = 2e9\n")                        # the last print of a name wins
    values = deck_values.read_values(log)
    assert values == {"f_b4_c2048": 2e9, "kvdd.pct": -0.8}


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        deck_values.read_values(tmp_path / "none.log")
