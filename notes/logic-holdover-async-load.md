# logic: the holdover flop did not synthesise

**What failed.** Yosys (read_slang) stopped on ref_watch: "multiple
asynchronous loads unsupported" for the holdover flop, which had an
asynchronous reset (rst_n) and an asynchronous set (the q4 domain's
stopped-reference flag).

**Cause.** One flop with two asynchronous controls of different values.

**Fix.** One asynchronous load: the load is !rst_n or trip and loads
rst_n (0 in reset, 1 on trip); ck_upd releases it. Verilator's
SYNCASYNCNET note on rst_n as data is waived on that line.

**Second failure (design review, R54).** The one-load flop synthesised,
but as an asynchronous-load flop, which the kit does not have: yosys with
the kit's library left it unmapped. Its raw output also fed ck_upd logic
(history freeze, good-edge count, run, hop), where a returning edge inside
its setup window could split the history flops.

**Fix.** The flag is the kit's scan flop with set and reset
(`sg13g2_sdfbbp_1`, scan held off), placed by `set_reset_flop` when
`SYNTHESIS` is defined and modelled behaviourally otherwise; the set is
`dead && locked` gated by the reset, the reset wins, ck_upd releases it.
The raw flag drives only the DAC mux; every ck_upd use reads it through
two ck_upd flops. The logic bench's synthesis step maps every cell (no
`$` cell left) and its hold cases pass at every N.
