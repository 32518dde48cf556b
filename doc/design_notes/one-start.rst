One start for the transistor decks
==================================

Every deck of more than one block powers up from zero in a single transient, as the chip does.
The supplies ramp, the controls are held as the controller holds them in reset, and the deck's
own sequence begins once the bias has settled. No operating point is solved, so a node that only
an off channel reaches starts at zero and is carried by its capacitance, as on the chip.

Using the start
---------------

You write a deck as its own sequence from t = 0, with its supplies at their levels and one
``.tran`` that gives its step, stop, start and step cap. ``start.deck(text, held=..., presets=...)``
in ``python/errclk/start.py`` turns it into the power-up run, and ``kit.run`` runs it. The
controller's levels in reset and standby are in ``start.RESET`` and ``start.STANDBY``. Pass them,
or any other level, as ``held`` for the sources that drive those nodes. ``start.sequence(time)``
maps a time of the run back to the deck's own time.

.. list-table::
   :header-rows: 1

   * - Phase
     - Time of the run
     - Step cap
   * - ``vdd_logic`` and the controls written from it rise
     - 0 to 0.5 us
     - 2 ns
   * - ``vdd`` and every other source rise
     - 0.5 to 1.5 us
     - 2 ns
   * - Bias settles, presets are released from 3.3 to 3.4 us
     - 1.5 to 3.5 us
     - 2 ns until 2.0 us, then 10 ns
   * - The deck's own sequence, shifted by ``start.READY``
     - from 3.5 us
     - the deck's own cap

Every source other than the two supplies rises from zero with the supply that its level is
written from. It holds its level at the deck's t = 0, or the one given in ``held``, and moves to
its sequence over 50 ps ending at 3.5 us. A pulse must rest at zero and is only delayed. A
zero-volt meter is left as it is, and so is every line inside a subcircuit or the control block.

The step cap comes from ``step_limit``, a Verilog-A device that carries no current and bounds the
step by the time of the run (``benches/behavioural/step_limit.va``, compiled by ``make osdi``).
The transient itself runs with ``uic``, which the start adds.

Timing
------

The logic supply and its controls rise before ``vdd``. With both supplies rising together, every
level_up whose input is low flipped at about 1.8 V of ``vdd``, all at the same instant, and the
run stopped there.

The step is capped at 2 ns through the ramps. At 10 ns the wake deck at ss_hot stopped at
0.75 us, with ``vdd`` at 0.78 V, on a NaN in the dividers' HBTs. At 2 ns it ran through.

The sequence starts at 3.5 us because every bias current of the start-up bench
(``benches/startup/startup.py``) is within 0.33 % of its settled value 2 us after the ramp, at
every corner and crossing.

Presets
-------

A preset sets a node (such as ``v_i`` and ``c_pi`` of the loop decks) to a voltage before the
sequence and leaves nothing of the bench on it afterwards. A B-source pulls the node towards its
level with 1 mS until 3.3 us and fades to zero by 3.4 us. Its scale factor then ends in a flat
segment one second long, because ngspice carries a B-source ``pwl`` past its last point with its
last slope. Without that segment the ten-cycle deck at ff_cold saw a growing negative conductance
on ``v_i`` and stopped 88.9 ns into its sequence. The decks that need ``v_i`` at ``vmid`` hold the
loop filter's force gate instead.

What the start refuses
----------------------

``start.deck`` raises ``StartError`` for a deck that it cannot run as a power-up:

* ``.ic`` or ``.nodeset``, or an option that sets ``rshunt``, ``gmin`` or ``gshunt``
* ``uic`` on the deck's own transient, a transient without its four values, or a second transient
* no ``vdd`` source, no transient, or neither a control block nor ``.end``
* a held node that no source drives
* a pulse that does not start at zero, a ``pwl`` that does not start at t = 0, a supply that is
  not a plain level, and any other waveform (``sin``, for example)

A deck that fails on the start is mended in the circuit or the bench at its cause. It is never
given a seed, a retry, a nudged preset, a shunt or a second start.

What failed before
------------------

The loop, wake and spur decks used to solve an operating point first. At some corners they
solved only from a seed solved at another supply, a retry, or a preset moved by 0.13 mV, and the
tt wake deck then stopped 33 ns into its transient in bias_gen's level stack. At ff_cold the whole
deck at zero supply gave NaN on 739 of 896 nodes in the first Newton step, while every block alone
solved. The causes were these:

* ngspice's gmin does not reach the kit's PSP devices, which are OSDI models. Two stacked off
  sg13_hv nmos carried 6e-15 A at gmin 1e-12 and at 1e-3, so a node whose only DC path is an off
  channel has no defined voltage.
* A standalone ``op`` ignores ``.ic``, and ngspice ignores ``.ic`` and ``.nodeset`` on the 7531
  device-internal nodes of the wake deck, so no seed sets the whole state.
* The npn13G2 self-heating model is fed the NaN ("The temperature limiting function received
  NaN"). Self-heating off helped some decks, but power and tail temperature need it on.
* A shunt of 1e9 or 1e6 ohm solved the ff_cold deck, but 1e6 ohm moved ``vmid`` to 0.87 V. A shunt
  stepped from 1e6 ohm to none, each step seeded from the last, solved 4 of 9 loop, wake and spur
  decks.

The same decks powered up from zero with ``uic`` ran 3.5 us with no warning in 8 of 9 cases, in
29 to 130 CPU s, which made the power-up the start to build on.

Causes found in the circuits
----------------------------

The power-up then met nodes that the circuits left undefined. Each was given a path by a
device of its own block, and none of these devices carries current in normal running.

.. list-table::
   :header-rows: 1

   * - Block
     - Cause
     - Fix
   * - ``pump_st``, ``pump_prop``
     - ``sink_out`` and ``source_out`` floated while ``en`` was low
     - ``xpark_sink`` and ``xpark_source`` tie them to the dump
   * - ``level_up``
     - ``dis`` floated while the input rested low
     - ``xpark_dis`` holds it at ``vdd_logic``
   * - ``loop_filter``
     - ``cpi`` floated while ``int_iso`` was high
     - ``xnpark`` and ``xppark`` park it at ``vmid``
   * - ``cml_div2``
     - The switched-off reset tail and slave tail left their chains floating, with a Vce near the
       model's 1.6 V warning, and ``xqdum``'s emitter connected to nothing
     - Each switched tail has a 2.5 uA bleed around its switch, and ``xqdum`` is gone. An off
       reset tail runs its bleed at 1.5 V to 1.65 V of Vce
   * - ``tspc_divm``, ``tspc_div2``
     - In reset, a clk4 edge during the ramp lifted the stack nodes below each flop output above
       the supply, and ``x1`` to ``x4`` floated with the clock resting high
     - ``xp_1n`` to ``xp_4n`` (``xp_n``) and ``xp_1x`` to ``xp_4x`` (``xp_x``) hold them at
       ``vdd_logic`` in reset
   * - ``cml_to_cmos``
     - ``bp`` and ``bn`` balanced at 0.861 V at ss_hot with no input
     - ``xm1np`` is 2 % narrower than ``xm1pp``, so the keeper settles with ``out`` high

Series stack nodes inside the kit's standard cells and the TSPC decode are left as they are. Their
junction and wire capacitance holds them through the transient, and the start solves no operating
point.

The start-up bench's dead case shows that the start cannot hide bias_gen's zero-current state.
The start's preset source holds ``pgate`` and ``punit`` at ``vdd`` through the ramp and lets go at
2.0 to 2.1 us. Both pump references read below 1 % of design before the release and reach the
working state after it at all seven corners and crossings. An ``.ic`` of the same state with
``uic`` under the full supply had stopped within 75 ns at five of them.

With these changes the wake and ten-cycle decks run to their stop from the start at tt, ss_hot
and ff_cold. Every run prints how far its transient reached and its CPU time, and the table of
decks (``doc/results/runs.rst``) collects the runs that recorded themselves.
