import os
import sys
import threading
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
import cores  # noqa: E402


def most_at_once(workers, monkeypatch, pool=None, jobs=8, runs=1):
    """The most decks held at once by `workers` threads of one bench, under
    a signoff run of -j jobs that holds `runs` runs (this bench among them)."""
    if pool is None:
        monkeypatch.delenv("PLL_CORE_POOL", raising=False)
    else:
        monkeypatch.setenv("PLL_CORE_POOL", str(pool))
        monkeypatch.setattr(cores, "signoff_run", lambda pid=None: (4242, jobs))
        monkeypatch.setattr(cores, "children", lambda pid: runs)
        monkeypatch.setattr(cores, "LOOK_GAP", 0.0)
    held, most, lock = [0], [0], threading.Lock()

    def deck():
        with cores.core():
            with lock:
                held[0] += 1
                most[0] = max(most[0], held[0])
            time.sleep(0.3)
            with lock:
                held[0] -= 1
    threads = [threading.Thread(target=deck) for _ in range(workers)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    return most[0]


def test_free_cores_bound_the_decks(tmp_path, monkeypatch):
    # -j 8 with 6 runs under way: the bench's slot and two free cores
    assert most_at_once(5, monkeypatch, tmp_path, jobs=8, runs=6) == 3
    # every core held by a run: the bench's decks one after another
    assert most_at_once(3, monkeypatch, tmp_path, jobs=8, runs=8) == 1


def test_pool_without_signoff_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PLL_CORE_POOL", str(tmp_path))
    monkeypatch.setattr(cores, "signoff_run", lambda pid=None: None)
    try:
        with cores.core():
            pass
    except RuntimeError:
        return
    raise AssertionError("a pool with no signoff run above was taken")


def test_signoff_run_reads_its_jobs(tmp_path, monkeypatch):
    words = {10: ["python3", "-c", "from signoff.cli import main", "run", "x.toml", "-j", "5"], 9: ["bash"]}
    parents = {9: 10, 10: 1}
    monkeypatch.setattr(cores, "_cmdline", lambda pid: words.get(int(pid), []))
    monkeypatch.setattr(cores, "_stat", lambda pid: ("p", parents[int(pid)]))
    assert cores.signoff_run(9) == (10, 5)


def test_children_counts_this_process():
    assert cores.children(os.getppid()) >= 1


def test_alone_at_most_four(monkeypatch):
    assert most_at_once(6, monkeypatch) == cores.LONE == 4
