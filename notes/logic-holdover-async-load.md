# logic: the holdover flop did not synthesise

**What failed.** Yosys (read_slang) stopped on ref_watch: "multiple
asynchronous loads unsupported" for the holdover flop, which had an
asynchronous reset (rst_n) and an asynchronous set (the q4 domain's
stopped-reference flag).

**Cause.** One flop with two asynchronous controls of different values.

**Fix.** One asynchronous load: the load is !rst_n or trip and loads
rst_n (0 in reset, 1 on trip); ck_upd releases it. Verilator's
SYNCASYNCNET note on rst_n as data is waived on that line.
