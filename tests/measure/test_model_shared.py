import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "..", "benches", "model"))
from shared import Shared  # noqa: E402


@pytest.fixture
def run_dir(tmp_path, monkeypatch):
    bench = tmp_path / "out" / "spec" / "agree" / "typ"
    bench.mkdir(parents=True)
    monkeypatch.setenv("SIGNOFF_DIR", str(bench))
    monkeypatch.setenv("SIGNOFF_CORNER", "typ")
    monkeypatch.setenv("SIGNOFF_SEED", "")
    return tmp_path / "out"


def test_beside_the_bench_folders(run_dir):
    store = Shared("fit")
    assert store.path.parent == (run_dir / "shared").resolve()
    assert store.path.name == "fit-typ-.json"


def test_nothing_shared_yet(run_dir):
    store = Shared("fit")
    assert store.take()
    assert store.read() is None
    store.give()


def test_written_then_read_with_the_same_inputs(run_dir):
    first = Shared("settle", {"presets": (4, 2827), "k": 71.8e3})
    first.take()
    first.write("here", {"locked": 1, "e_first": 9})
    first.give()
    again = Shared("settle", {"presets": [4, 2827], "k": 71.8e3})
    assert again.read()["value"] == {"locked": 1, "e_first": 9}
    assert again.read()["made_in"] == "here"


def test_other_inputs_read_nothing(run_dir):
    first = Shared("settle", {"presets": (4, 2827)})
    first.write("here", {"locked": 1})
    assert Shared("settle", {"presets": (4, 2828)}).read() is None
    assert Shared("settle", {"presets": (4, 2827)}).read() is not None


def test_corners_apart(run_dir, monkeypatch):
    Shared("fit").write("typ", 1)
    monkeypatch.setenv("SIGNOFF_CORNER", "slow")
    assert Shared("fit").read() is None


def test_held_by_another(run_dir):
    holder, other = Shared("fit"), Shared("fit")
    assert holder.take()
    assert not other.take(wait=False)
    holder.give()
    assert other.take(wait=False)
    other.give()


def test_no_run_folder(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(RuntimeError):
        Shared("fit")
