"""One ngspice process a core across the benches of a sign-off run.

signoff runs -j J benches at once, one slot each (make signoff: J = the
machine's cores). A command bench that runs several decks runs its first in
its own slot and never waits for another core: a further deck takes a core
only when one is free, that is when signoff holds fewer than J runs
(processes under it) and the benches' extra decks do not fill the rest;
else it waits for the bench's own slot. So a bench is never slower than
its decks one after another, and the machine never runs more ngspice
processes than cores. PLL_CORE_POOL names the folder of the extra cores'
lock files; without it (signoff sim), a bench runs at most LONE decks at
once (PLL_LONE_CORES, 4 unless set). A core is a lock on a file, freed when
its deck ends; nothing is written to it.
"""

import fcntl
import os
import threading
import time
from contextlib import contextmanager

LONE = int(os.environ.get("PLL_LONE_CORES", "4"))   # decks at once of a bench run alone
LOOKS = 3                        # a free core is taken when it is free at three looks,
LOOK_GAP = 1.0                   # a second apart: not in the gap between two of signoff's runs
_slot = threading.Lock()         # the bench's own slot in signoff's pool
_alone = threading.Semaphore(max(0, LONE - 1))


def _stat(pid):
    """(command name, parent pid) of a process, or None once it has ended."""
    try:
        text = open(f"/proc/{pid}/stat").read()
    except OSError:
        return None
    name = text[text.index("(") + 1:text.rindex(")")]
    return name, int(text[text.rindex(")") + 2:].split()[1])


def _cmdline(pid):
    try:
        return [w.decode(errors="replace") for w in open(f"/proc/{pid}/cmdline", "rb").read().split(b"\0") if w]
    except OSError:
        return []


def signoff_run(pid=None):
    """The nearest signoff process above this one: (its pid, its -j), the
    -j being the machine's cores where its command line gives none. None
    where no signoff process is above."""
    pid = os.getppid() if pid is None else pid
    while pid > 1:
        words = _cmdline(pid)
        if any("signoff.cli" in w for w in words):
            jobs = len(os.sched_getaffinity(0))
            for k, w in enumerate(words[:-1]):
                if w == "-j":
                    jobs = int(words[k + 1])
            return pid, jobs
        stat = _stat(pid)
        if stat is None:
            return None
        pid = stat[1]
    return None


def children(pid):
    """The processes whose parent is pid: signoff's runs under way."""
    count = 0
    for entry in os.listdir("/proc"):
        if entry.isdigit():
            stat = _stat(entry)
            if stat is not None and stat[1] == pid:
                count += 1
    return count


def _held(folder, cores):
    """Extra cores of this pool in use (locked files)."""
    used = 0
    for k in range(cores):
        with open(os.path.join(folder, f"extra{k}"), "a") as handle:
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
                fcntl.flock(handle, fcntl.LOCK_UN)
            except BlockingIOError:
                used += 1
    return used


def _pool():
    folder = os.environ.get("PLL_CORE_POOL")
    if not folder:
        return None
    run = signoff_run()
    if run is None:
        raise RuntimeError("PLL_CORE_POOL is set but no signoff process runs this bench")
    pid, jobs = run
    folder = os.path.join(folder, str(pid))
    os.makedirs(folder, exist_ok=True)
    return folder, pid, jobs


def _take_extra(folder, pid, jobs):
    """A free core's lock, or None: free when signoff's runs and the extra
    decks together hold fewer than its -j, at every look."""
    with open(os.path.join(folder, "lock"), "a") as guard:
        fcntl.flock(guard, fcntl.LOCK_EX)
        for look in range(LOOKS):
            if look:
                time.sleep(LOOK_GAP)
            if children(pid) + _held(folder, jobs) >= jobs:
                return None
        for k in range(jobs):
            handle = open(os.path.join(folder, f"extra{k}"), "a")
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
    is free, else a free core of the run's pool, else wait for either."""
    pool = _pool()
    while True:
        if _slot.acquire(blocking=False):
            try:
                yield "slot"
            finally:
                _slot.release()
            return
        if pool is None:
            if _alone.acquire(blocking=False):
                try:
                    yield "alone"
                finally:
                    _alone.release()
                return
        else:
            handle = _take_extra(*pool)
            if handle is not None:
                try:
                    yield "pool"
                finally:
                    fcntl.flock(handle, fcntl.LOCK_UN)
                    handle.close()
                return
        time.sleep(0.5)
