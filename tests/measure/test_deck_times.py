import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import deck_times  # noqa: E402

RUSAGE = "Circuit: x\nTotal elapsed time (seconds) = 30.5 \n"


def write(folder, text):
    folder.parent.mkdir(parents=True, exist_ok=True)
    folder.write_text(text)


def test_decks_summed_per_bench_and_corner(tmp_path):
    spec = tmp_path / "spec"
    write(spec / "model" / "typ" / "mid0.log", RUSAGE)
    write(spec / "model" / "typ" / "mid1.log", RUSAGE.replace("30.5", "90"))
    write(spec / "taps" / "typ_sample_1" / "run.log", RUSAGE)
    write(spec / "taps" / "typ_sample_2" / "run.log", RUSAGE)
    write(spec / "model" / "typ" / "command.log", "mid0: 31 s\n")      # not a deck's log
    sums, missing = deck_times.tally(tmp_path)
    assert sums[("model", "typ")] == [120.5, 2]
    assert sums[("taps", "typ")] == [61.0, 2]
    assert missing == []


def test_a_deck_with_no_rusage_is_listed(tmp_path):
    write(tmp_path / "spec" / "osc" / "fast" / "run.log", "Circuit: osc\ntran simulation(s) aborted\n")
    sums, missing = deck_times.tally(tmp_path)
    assert not sums and missing == [str(tmp_path / "spec" / "osc" / "fast" / "run.log")]
