# agree: the last edge's update not logged at slow once ck_upd moved later

**What failed.** The clean-clone `bash .ci/run` of 1d209d4 (empty HOME, 8
cores, 2026-12-22 23:41-00:41, /tmp/ci_qRqc) ended SIGNOFF FAIL. At slow
the agree bench stopped with "15 phase advances after the step; 16
needed", so loop_lock_corners and model_agreement had no value there. At
typ and fast the bench ran through: locked 1 / 1, step error 1.0 / 0.7 %.

**Cause.** The transistor deck stops 0.55 of a reference period after the
last edge (benches/model/agree.py, `timeline`), which is 5.5 ns. ck_upd now
comes 5.90 ns after the edge at slow (4.80 at typ, 3.79 at fast;
notes/ref_buf-upd-later.md), so the logic's row for the last edge, written
on ck_upd, came after the stop. The deck logged 16 rows where 17 were
needed. The settling run's stop (benches/settle/settle.py) used the same
0.55.

**Fix.** Both stop 0.7 of a period after the last edge (7 ns): ck_upd at
5.9 ns, then the flop's clock to output (0.25 ns at slow), with 0.85 ns to
spare. The deck runs 1.5 ns longer. tests/measure/test_agree.py's
known-answer stop times follow (129.0 and 999.0 ns).

**Run.** `PLL_LONE_CORES=8 signoff sim signoff/pll.toml agree --corner slow
-j 1 --out build/work/fix_agree_slow`, 2026-12-23 00:56-01:18: locked 1
(settled 1, count_right 1, correction_sign 1), step error 2.9 %, 16 phase
advances judged.
