Loop bench
==========

The ``loop`` bench (``benches/loop/loop.py``) closes the whole PLL on transistors at 3.0 GHz
(N = 24, msel = 2) and judges lock from edge times. Under ``signoff`` it reads the corner's model
header and the cell netlists from ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``. By hand it takes
``--corner`` and builds the same decks from ``spice/``.

Sequence
--------

1. Band search. The ring runs with its replica bias, the loop filter, ``bias_gen`` and its real
   loads (both ``cml_div2`` stages and ``cml_outbuf`` into 200 fF a side) while v_i and v_p are
   forced to vmid through the filter's own switches. The bench searches the five band bits from
   the top, as the controller does, and then keeps the found band or the one above, whichever runs
   nearer 3.0 GHz at vmid. Each trial is 12 ns, measured over its second half.
2. Tuning gain. One more ring run with v_i preset 0.15 V above vmid gives K_I of the chosen band,
   and v_i is preset to the value where that band runs at 3.0 GHz. The run therefore starts with
   the phase error alone. Frequency acquisition from vmid is a case for the model.
3. Divider latency. A short run of the whole loop measures the time from the release of
   ``div_rst_n`` to the first fb edge.
4. Loop run. The reference is a 125 MHz pulse with 100 ps edges through 50 ohm into ``ref``. It is
   placed so that the first edge that the PFD compares leads the first fb edge by 0.5 ns. The
   dividers leave reset at 20 ns and the PFD half a reference period before the first compared
   edge, as the controller releases them on wake. The run lasts 0.6 us with trap integration,
   steps of at most 6.5 ps (over 50 a cycle at 3.0 GHz), KLU and one ngspice thread.

A failed operating point is retried with a 1e12 ohm shunt on every node and gmin raised to 1e-11
and then 1e-10. The log says when this happens.

Figures
-------

=========================  ================================================================
figure                     definition
=========================  ================================================================
locked                     1 when, over the last 30 reference cycles, every phase error lies
                           within 25 ps of the mean of the last 20, that mean is under half the
                           0.5 ns preset, and the fb and reference edge counts agree within one
static_phase_error_ps      magnitude of the mean of the last 20 phase errors (fb minus ref)
power_mw                   power of the 3.3 V and 1.2 V supplies over the last 96 ns, with
                           ``cml_outbuf`` loaded by 200 fF of cap_cmim a side
settle_us                  time of the first pair of that final settled run
loop_cpu_s                 CPU seconds of the loop run alone
=========================  ================================================================

The phase errors and the control voltages of the loop run are written to ``lock.csv`` and
``controls.csv`` in the run folder, and ``make plots`` draws ``doc/lock_transient.png`` from them.

CPU time
--------

The loop run takes about 40 CPU minutes at tt on this machine, against the 20 minutes that the
plan allows, and the whole bench about 44 minutes of wall time (2404 CPU s and 2608 s in the run recorded by
``make loop``). Every PSP MOS device costs about 11 us of CPU per
Newton iteration whether it switches or not, and the loop holds 554 of them, so a step costs about
17 ms even with KLU. The bench's time-out in ``signoff/errclk.toml`` is 80 minutes. The plan's
fallback for a loop over 30 minutes, a settling run with a behavioural oscillator and dividers
fitted at the corner plus ten reference cycles on transistors, is not built.
