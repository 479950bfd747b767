# logic: a count-of-ones decode with sa[0] as the half bit is not bubble-safe

**What failed.** Decoding the Johnson code as p = k-1 (first half) or
15-k (second half), k the number of ones, with the half taken from sa[0],
puts 12 of the 128 single-bubble codes more than one LSB from the code
they came from (worst 7 LSB): a bubble on sa[0] itself flips the half.
Example: p = 3 is 00001111; with sa[0] flipped, 00001110 has k = 3 and
sa[0] = 0, and decodes as 12.

**Cause.** sa[0] is a single bit deciding between two phases up to 8 LSB
apart; the count of ones is robust to one bubble but the half bit is not.
Taking the half from where the ones sit (low nibble against high nibble)
leaves two codes, 01111110 and 10000001, that lie one bit from two
Johnson codes two LSB apart and decode 3 LSB from one of them.

**Fix.** Decode on the 16-bit circle t = {~sa, sa}: a 3-input majority of
neighbours repairs the bubble, and the end of the run of ones (one-hot)
gives p. Every Johnson code decodes exactly and every single-bubble code
within one LSB of its source (both ambiguous codes land between their two
sources); the half bit is ~tc[0], equal to the one-hot's index bit wherever
the mark is single. The same structure is also the short path's fastest
form (notes/logic-short-path-timing.md).

**Run that shows it.** An exhaustive check of the 16 x 8 single-bubble
codes (Python, during design) gave 12 misses for count-and-sa[0], 2 for
the nibble rule, 0 for the majority circle. In the bench,
`tests/logic/test_pdc_decode.py::single_bubble_codes` fails with the
majority removed (`tc = t`), and passes with it.
