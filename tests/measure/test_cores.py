import sys
import threading
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))
import cores  # noqa: E402


def most_at_once(workers, monkeypatch, pool=None, extra=0):
    if pool is None:
        monkeypatch.delenv("PLL_CORE_POOL", raising=False)
    else:
        monkeypatch.setenv("PLL_CORE_POOL", str(pool))
        monkeypatch.setenv("PLL_EXTRA_CORES", str(extra))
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


def test_slot_and_pool_bound_the_decks(tmp_path, monkeypatch):
    assert most_at_once(5, monkeypatch, tmp_path, extra=2) == 3
    assert most_at_once(3, monkeypatch, tmp_path, extra=0) == 1


def test_alone_at_most_four(monkeypatch):
    assert most_at_once(6, monkeypatch) == cores.LONE == 4
