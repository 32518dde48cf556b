Kicked ring off its planned period
==================================

At ff_cold the jitter estimate refused its kicked ring: the double kicks gave 7.2 % more or less
ISF than the small ones, over the 5 % check. The same refusal was reproduced on the power-up start
with the extracted ring at ff_cold (band 4, v_i 1.69 V, v_P 1.733 V, ``noise.kick_deck`` run by
hand), which read 14.4 % with a scatter of 53 % and edges 7.4 % of a kick's shift off their fit.

Cause
-----
The kicks are planned from the lock point's period, 1/(N f_ref), and that ring ran at 3.049 GHz,
1.6 % fast. Three things followed from that.

* A double kick came five planned periods after its small partner, which is 0.08 of a real cycle
  later. Where the ISF is steep that alone moved the pair's ratio from 0.87 to 2.0.
* The 40 steps a period no longer fitted a whole number of times into the ring's period, so the
  straight-line crossing between two samples misplaced each edge by a different amount, up to
  about 30 fs, which is 5 to 10 % of a small kick's shift.
* The planned phase step of 1/20 a kick added to a drift of 5 times the frequency error a kick.
  With the ring 0.4 % off, the twenty small kicks covered only 60 % of the cycle.

A run at tt that was 6 % slow showed a fourth fault: the last kick's window ran past the step of
the tail line that follows it, and its edges strayed by 0.9 ps.

Fix
---
Each double kick is compared with a Fourier series of four harmonics fitted to the small kicks, at
the double kick's own measured phase, and the ISF on its grid comes from the same series. Edge
crossings are taken from a cubic through the two samples on each side. Each kick has a slot of six
periods, and the small kicks are offset into their slots by the bit-reversed fraction of their
number, which keeps every gap in the cycle under a fifth of it up to 2 % off the planned period.
The estimate refuses a run whose small kicks leave more than a quarter of the cycle uncovered. The
last kick's window ends at the tail step, and edges within four sigma ahead of a kick are left out
of the window before it.

The same ff_cold run then gave a linearity of 1.1 %, a scatter of 1.7 % and edges within 0.35 % of
their fit. Rings 6 % slow at tt and 2 % slow at ss_hot passed all three checks as well.
