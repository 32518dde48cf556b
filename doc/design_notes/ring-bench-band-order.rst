Ring bench deck sized from bands out of order
=============================================

What was seen
-------------

In the first tt run of the ring bench on the power-up start, the third deck was sized for 6.9 to
9.6 GHz but held bands 0 to 3 at v_i = 0.9 V, and band 0 failed the drift check by 27 % a period
pair.

Cause
-----

The bench sizes each deck from the frequencies estimated for its rings. The estimate drew a line
through the two nearest bands already run, and on the extracted ring band 27 at v_i = 0.9 V ran
at 8.297 GHz, faster than band 28 at 8.282 GHz, where the third bit takes over from the two below
it. The line through them fell with the band code, so every lower band was estimated near 9 GHz,
and the fastest-first order put band 0 next.

Fix
---

An estimate now takes its slope from a straight-line fit over up to six bands run nearest it, and
never a falling one, with the nearest band as its anchor. The test of the deck plan includes a
band that runs faster than the band above it.
