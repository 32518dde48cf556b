Ring table CPU time and stepped ring decks
==========================================

What was seen
-------------

The ring table took 1409 to 1796 CPU s a corner on the extracted ring, in 53 to 82 ring runs, and
the model bench, the loop bench and the fault run each build it. Every ring sat in a deck of up to
six rings with bias_gen, both pumps and the loop filter for vmid, and each ring paid a whole
power-up of its own.

Where the time went
-------------------

A deck of one ring with ring_bias, cml_div2 and cml_outbuf, stopped where its sequence starts,
takes 5.5 CPU s at tt (1190 time points of the power-up). Each time point of a running ring takes
about 6.4 ms, so a ring measured 4.2 ns after its enable at 5 ps steps took about 5 CPU s more.
The power-up was therefore half of every run.

Stepping the levels with the ring running did not pay. After v_i moved by 50 mV the ring took
9 ns to come within 1e-4 of its frequency, and after 0.75 V about 29 ns, because the replica loop
settles slowly. That is 2000 to 6000 time points at 5 ps.

Two faults stopped a deck that turned the ring off between points and let the step grow:

* cml_div2 oscillates by itself near 20 GHz when its clock rests at vdd. It is 0.3 mV at the ring's
  outputs and stays at that level. At any step over about 5 ps the solver then stops with "Timestep
  too small" in cml_outbuf's tail, whose self-heating node takes the NaN. A running divider does the
  same while a slow ring's clock crosses, which is what held every ring deck to 5 ps.
* Band 0 stopped in the same way when its band bits moved while the step grew 0.25 ns after the
  disable, because the slow ring had not decayed.

Fix
---

A table deck (``ring_runs.stepped_deck``) holds one ring and steps it through its points in one
transient, ordered by band. The tails are off between points while the bench levels of v_i, v_p
and the band bits move and the replica loop settles, 150 ns or, where the band changes, 400 ns. At
ss_hot band 22 ran 2.9e-3 slow 70 ns after a change from band 10, and exactly as a repeat of itself
after 300 ns, which had given a K_P of -150 against -259 MHz/V in the band above it. The levels move only after the ring has decayed and
the step has grown. Each point starts with a 1 mA kick and is measured over three periods after
0.8 ns or five periods, whichever is longer.

cml_div2 stays in reset through the deck, as the controller holds it in standby, so it does not
oscillate and every ring takes a fiftieth of its own period as its step. In reset the divider still
loads the ring through its clock followers and master latch. Bands 9 and 0 at tt ran within 1e-4 of
their frequency with the divider running (3.087200 against 3.086937 GHz, 1.014658 against
1.014581 GHz, both at 5 ps).

vmid is the value that the characterisation measures on bias_gen, driven by a bench source, so the
deck needs neither bias_gen, the pumps nor the loop filter.
