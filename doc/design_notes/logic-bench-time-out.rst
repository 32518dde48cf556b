Logic bench stopped at its time limit
=====================================

What was seen
-------------

In CI on clean clones of df3c03a and a4035dd, sign-off stopped the logic bench at its 30-minute
limit, so ``logic_bench``, ``logic_no_fit`` and ``logic_reset`` had no figure and the fault aimed
at ``logic_bench`` could not be judged. The run that checked 1c041f4 for landing also failed
``logic_bench``; the part of its output on record does not give the reason. Under the lighter load
of the fault step the same bench ended within that step's 21.7 minutes. Its
characterisation at tt took 1325 CPU s, of which the ring table's six decks took 953 s and its
40-point deck alone 566 s, and its short wake at N = 24 another 396 s, every run one after the
other.

Cause
-----

The bench measured the blocks in turn on one core, while sign-off ran it beside the three loop
and three model benches, whose wake runs use three more cores each. This machine ran the same
ring deck alone in 50.5 CPU s, against 17.5 s on the machine that recorded 0f660d0, so the sum of
the runs no longer fitted the limit.

Fix
---

``characterise.measure`` takes ``workers``, and the logic bench passes four. The ring table then
starts in a thread as soon as bias_gen's vmid is known, beside the pumps, PFD and divider, and
``ring_table`` splits a deck of six or more points into contiguous parts of at least three
points, one a worker, each with its own power-up. Every run's CPU time is now that of its own
ngspice process (``kit.run_timed``), so runs in threads do not count each other. The model bench
keeps one worker, so its decks are as before. The time limit is unchanged.

``signoff sim signoff/errclk.toml logic`` on ff4c1fa, with a wake sweep of three runs beside it,
took 747 s of wall time: the characterisation 366 s (22 runs, 1173 CPU s, the ring table in 12
decks for 864 CPU s), the short wake 322 CPU s, the cases 73 CPU s. Every case passed,
``no_fit_flagged`` was 1 and ``reset_unknowns`` 0. The ring table's frequencies differed from
those of the a4035dd run by at most 1e-4 of their value, and K_I and K_P by 0.3 %.
