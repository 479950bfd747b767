# logic: register writes lost on their way to the ck_upd domain

**What failed.** The register case of the logic bench wrote five registers
and then the control word while ck_upd was still: none of them reached the
loop (manual mode never entered, the kp override never applied), though
each read back on pclk.

**Cause.** Each write toggled one bit that ck_upd synchronised; the loop
copied the registers when that bit changed. Six writes between two ck_upd
edges toggle it an even number of times, so no change was seen. The
reference stops in holdover, which is exactly when status is read and
settings may be written.

**Fix.** A req/ack handshake: a write marks the registers pending; pclk
loads a shadow that stays steady while req is high; ck_upd copies the
shadow two edges after req and acknowledges. Writes made meanwhile stay
pending and follow in the next handshake, so the last value of every
register always arrives. A write that changes N is found by comparing
the copied N with the one in use.

**The other direction (design review, R57).** Status words still crossed
to pclk on a toggle: ck_upd refreshed a snapshot every 8 edges and pclk
copied it when the toggle changed, which holds only while pclk samples
the toggle well inside 8 reference periods (above 37.5 MHz). They now
cross by the same kind of handshake: the snapshot is loaded only while
neither req nor ack is up, stays steady until ack returns, and pclk copies
it when req arrives, so any pclk serves.
