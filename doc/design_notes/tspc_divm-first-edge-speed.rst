tspc_divm: a faster first fb edge cost the top count
====================================================

What was seen
-------------

After a wake the first compare at ff_cold, N = 32, bounded over the ring's phase, lay 4.65 ps past
the PFD's late threshold (model bench in CI on a4035dd), and every corner was late-limited at
N = 32. The chain's first-edge latency, from the ring crossing that clocks the first
``cml_div2`` to the first ``fb`` edge after the release (divider deck of the characterisation),
was 320, 476 and 735 ps at ff_cold, tt and ss_hot, of which ``tspc_divm`` took 143, 197 and
280 ps from its clk4 edge and ``cml_to_cmos`` 135, 211 and 338 ps.

``out`` rises on the path clk, y1, q1, q1b, out. Sizing it up, with 1.2u in the y1 stack, 2.4u on
q1's pullup, q1b at 2.4u/1.6u and out at 4.5u/2.25u, took the latency to 296, 442 and 684 ps. A
chain run of ``make divider`` on that cell then counted fb wrong from 7.5 GHz of chain input at
tt, against 8.5 GHz before.

Cause
-----

q1 falls through its 0.3u pulldown stack, kept weak so that q1 dips little at each clk rise while
it stays high. Under q1b's larger gate and q1's larger pullup drain, that fall no longer ended in
time for the next count at the top of the range.

Fix
---

The q1 pulldown is 0.45u, a fifth of the pullup. Single chain runs (``benches/divider/chain.py``'s
run at one frequency, by hand, schematic with the extracted ring) counted at 8.0 and 8.5 GHz at tt,
at 5.68 GHz but not 6.0 GHz at ss_hot and at 10.0 GHz at ff_cold, as the cell before the change
did at the same drive. The latency is 298, 444 and 688 ps at ff_cold, tt and ss_hot, and the
highest lv node reached 1.295 V at tt against the 1.32 V limit. Sizing only the q1b and out
stages gave 317 to 728 ps and lost the 8.5 GHz count; doubling ``cml_to_cmos``'s driver made
the latency longer (328 to 753 ps).

The chain deck at the ss_cold crossing, which the cell before the change ran, now stops at
1.5025 us, at the end of the supply ramp, with the npn13G2 self-heating NaN at ``xcml2.xqshn`` at
5.0, 5.5, 6.0 and 6.5 GHz. A copy of the 6.0 GHz deck with ``cml_div2``'s HBTs at ``selft=0``
(``wake.isothermal``), run by hand, reached its end and counted fb wrong, as the cell before the
change did at that frequency with self-heating on. The chain bench keeps self-heating, so no chain
run at ss_cold has a figure on this cell (``signoff/pending``, divider_chain_ss_cold).
