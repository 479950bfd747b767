"""One ngspice process a core across the benches of a sign-off run.

signoff's pool gives each bench one slot (make signoff: -j SIGNOFF_JOBS, 6
of the machine's 8 cores). A command bench that runs several decks holds
its slot for its first deck and takes a core from the run's pool for each
further one: PLL_CORE_POOL names the pool's folder and PLL_EXTRA_CORES its
size (8 - 6 = 2), so that the slots and the pool together never run more
ngspice processes than cores. Run alone (signoff sim, no pool named), a
bench runs at most LONE decks at once (PLL_LONE_CORES, 4 unless set). A core is a lock on a file, freed
when its deck ends; nothing is written to it.
"""

import fcntl
import os
import threading
import time
from contextlib import contextmanager

LONE = int(os.environ.get("PLL_LONE_CORES", "4"))   # decks at once of a bench run alone
_slot = threading.Lock()          # the bench's own slot in signoff's pool
_alone = threading.Semaphore(LONE - 1)


def _pool():
    folder = os.environ.get("PLL_CORE_POOL")
    if not folder:
        return None, 0
    extra = int(os.environ.get("PLL_EXTRA_CORES", "0"))
    if extra < 0:
        raise ValueError(f"PLL_EXTRA_CORES = {extra}")
    os.makedirs(folder, exist_ok=True)
    return folder, extra


def _take_pool(folder, extra):
    for k in range(extra):
        handle = open(os.path.join(folder, f"core{k}"), "a")
        try:
            fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
        except BlockingIOError:
            handle.close()
            continue
        return handle
    return None


@contextmanager
def core():
    """Hold one core for one ngspice process: the bench's own slot when it
    is free, else one of the pool's, waiting until one frees."""
    folder, extra = _pool()
    while True:
        if _slot.acquire(blocking=False):
            try:
                yield "slot"
            finally:
                _slot.release()
            return
        if folder is None:
            if _alone.acquire(blocking=False):
                try:
                    yield "alone"
                finally:
                    _alone.release()
                return
        else:
            handle = _take_pool(folder, extra)
            if handle is not None:
                try:
                    yield "pool"
                finally:
                    fcntl.flock(handle, fcntl.LOCK_UN)
                    handle.close()
                return
        time.sleep(0.5)
