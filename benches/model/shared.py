import fcntl
import json
import os
from pathlib import Path


class Shared:
    """A result that the benches of one run share: the fit at a corner, or
    the settling run, made once by the first bench that needs it while the
    others wait. It lives beside the run's bench folders (SIGNOFF_DIR is
    OUT/spec/BENCH/CORNER), which signoff empties at every run, and holds
    the inputs it was made from: a reader with other inputs makes its own."""

    def __init__(self, kind, inputs=None):
        run = os.environ.get("SIGNOFF_DIR")
        if not run:
            raise RuntimeError("SIGNOFF_DIR is not set")
        corner = os.environ.get("SIGNOFF_CORNER", "")
        seed = os.environ.get("SIGNOFF_SEED", "")
        folder = Path(run).resolve().parents[2] / "shared"
        folder.mkdir(parents=True, exist_ok=True)
        self.path = folder / f"{kind}-{corner}-{seed}.json"
        self.inputs = json.loads(json.dumps(inputs))
        self.handle = None

    def take(self, wait=True):
        """The right to make it; False when another bench holds it (wait False)."""
        self.handle = open(self.path.with_suffix(".lock"), "w")
        try:
            fcntl.flock(self.handle, fcntl.LOCK_EX | (0 if wait else fcntl.LOCK_NB))
        except BlockingIOError:
            self.handle.close()
            self.handle = None
            return False
        return True

    def read(self):
        """What was shared, if it was made from the same inputs; else None."""
        if not self.path.exists():
            return None
        saved = json.loads(self.path.read_text())
        if saved.get("inputs") != self.inputs:
            return None
        return saved

    def write(self, made_in, value):
        tmp = self.path.with_suffix(".tmp")
        tmp.write_text(json.dumps({"inputs": self.inputs, "made_in": str(made_in), "value": value}))
        os.replace(tmp, self.path)

    def give(self):
        if self.handle is not None:
            fcntl.flock(self.handle, fcntl.LOCK_UN)
            self.handle.close()
            self.handle = None
