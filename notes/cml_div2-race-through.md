# cml_div2: extra toggles with a slow sine clock

**What failed.** The first divider had equal NMOS clock switches (6u/0.13u
under both the track and the hold pair) and ~215 fF coupling caps. Clocked by
ideal sines at the EF tap levels (cm 0.55 V, 300 mV pp a side), bit 0 had
extra crossings: 30 crossings in 6 ns at 1.0 GHz where 6 belong, 28 at 1.2 GHz,
and bit 1 was worse; from 2.7 GHz up it divided cleanly (scratch sweep of the
cell with two dividers in a chain, a scratch deck at typ).

**Cause.** After the coupling divider the gates see about +-0.25 V of
differential clock, and an NMOS pair at ~100 uA/um needs ~0.2 V to steer
fully: a sine spends ~40 % of each period in the region where master and
slave are both half transparent, and the loop (master -> slave -> inverted
-> master) then runs at its own speed.

**Fix.** The hold switch is twice the track switch (6u and 12u in the final
cell). At clock balance each latch's hold pair carries two thirds of the tail
and keeps its state, so there is no instant at which both latches track.
The divider now toggles at every point from 0.4 GHz (250 mV pp sine) to
8.5 GHz at typ, slow and fast (`signoff sim signoff/pll.toml blk_cml --corner
CORNER`, div2_fmax_ghz = 8.5, plus the scratch sweep at 0.4 and 0.8 GHz).
Cost: the slave opens only once the clock is past balance, so ckp-to-bit-0
(~48 ps) follows the clock's slope; a ring edge, steeper than the sine,
shortens it.
