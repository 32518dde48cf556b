Loop bench
==========

The loop's lock at each corner is judged on transistors at 3.0 GHz (N = 24, msel = 2). The whole
transistor loop costs 20 to 40 CPU minutes for 0.6 us, and it would need 1.9 us at tt and 3.1 us at
ss_hot to reach five time constants of the zero. The ``loop`` bench therefore runs the two runs
that the specification allows in its place, and the whole run is kept as ``make loop``.

* The settling run closes the loop with ``pfd``, ``level_up`` (up and dn), ``pump_st``,
  ``pump_prop``, ``bias_gen`` and ``loop_filter`` on transistors, and a behavioural oscillator and
  dividers. It runs five time constants of the corner's zero past a phase step and gives the static
  phase error and the phase-error trace that the model is compared with.
* The ten-cycle run is the whole of ``spice/errclk.spice`` on transistors, started in lock with a
  small known phase error. It shows that fb counts with the reference and that both control
  voltages move to correct the error, and it gives the power.

The bench is ``python3 benches/loop/loop.py loop``. It characterises the blocks at the corner
(``python/errclk/characterise.py``), and ``python/errclk/settling.py`` then runs both loop runs
from the model's ``Blocks``. Under ``signoff`` the header and cells come from ``$SIGNOFF_HEADER`` and
``$SIGNOFF_NETLIST``. By hand, ``--corner`` picks the corner and the cells come from ``spice/``.

Starting point
--------------

Every deck of the loop, wake and spur benches starts from the power-up of ``python/errclk/start.py``
and solves no operating point. The deck is written as its own sequence from time zero, and the start
ramps the logic supply and then vdd from zero, holds every control at its reset level (the ring
stopped, the pumps off, C_I isolated and v_p reset to vmid) and moves the controls to the sequence at
3.5 us. Both runs begin from the codes and voltages that calibration leaves.

1. The band is the one that the controller's binary search and centring step leave at N = 24 on
   the model's ring table (``RingTable.search``), which the loop bench measures for N = 24 only.
   The pump curves are measured at M = 6 alone, as the loop runs and the model's step response
   need no other M.
2. One deck of ring runs on that band (``python/errclk/ring_runs.py``: ``ring_osc`` with
   ``ring_bias``, loaded by ``cml_div2`` and ``cml_outbuf`` into 200 fF a side) measures the
   frequency 0.1 V either side of the model's lock point with v_p at vmid through the loop filter's
   reset gate, and 0.1 V either side of vmid in v_p at the lock point. v_i is preset where the line
   through the first two points meets 3.0 GHz, and the other two give K_P for the stand-in. The
   table's stepped decks cannot stand in for this deck, because they hold v_p at the characterised
   vmid with a bench source, 3 to 5 mV below vmid in the loop at tt.
3. v_p starts at vmid, since the reset gate holds it there until the sequence starts.

The loop filter's force gate can only set v_i to vmid, so the preset v_i and c_pi are set by the
start's presets. A bench source pulls each node to the preset with 1 mS and lets go of it 100 ns
before the sequence starts, so nothing of the bench is connected in the measured window. Each run
prints v_i where its sequence starts (``settling_vi_start_v``, ``ten_cycle_vi_start_v``) and where
its measured window starts, half a reference period before the first compared edge
(``settling_vi_window_v``, ``ten_cycle_vi_window_v``). The bench stops with an error when either
lies more than 5 mV from the preset.

Settling run
------------

The oscillator and dividers are the subcircuit ``osc_div`` in
``benches/behavioural/stand_ins.spice``. It is the only behavioural part of the loop bench.

* Its frequency follows the line through the two measured points along v_i and the measured K_P
  along v_p. It is written as a cubic in v_i and v_p (``fit_stand_in``), which must stay within
  0.1 % of the law over v_i +- 0.3 V and v_p +- 0.5 V.
* Until the sequence starts it runs at its frequency at the preset, whatever its inputs do while the
  supplies ramp, so that its phase when the PFD is released is known. Its output is held low until
  then, as the dividers are held in reset on the chip. A free-running fb clocked the PFD's
  flip-flops through the whole power-up, which cost about 150 CPU s at tt.
* An XSPICE ``d_osc`` integrates that frequency divided by N, a ``d_buffer`` adds the measured
  divider latency (``Blocks.divider_latency_s``, from the N-th ring edge after a divider release
  to the fb edge), and a ``dac_bridge`` with 30 ps edges drives ``fb`` through 1 kohm, about the
  output inverter of ``tspc_divm``. ``fb`` carries 13 fF for its wire and the ``tspc_div2`` clock
  pin.
* ``vi`` and ``vp`` carry the gate capacitance of the triode pfets of ``ring_osc`` and
  ``ring_bias`` (69 fF and 35 fF at tt).

Because the stand-in makes fb directly, the time step is not held to the ring's period. The step is
capped at 200 ps, which the edges of the PFD and the pumps shorten as they need. Note that the
stand-in's code models make ngspice lower trtol from 7 to 1 for the whole deck. It is left at 1,
because at 7 the error trace stepped by up to 16 ps between successive pairs and the static offset
at tt moved by 8 ps.

The reference is a 125 MHz pulse with 100 ps edges through 50 ohm. The PFD is held in reset until
half a period before the first compared reference edge, and the stand-in is phased so that its fb
edge follows that reference edge by the 0.5 ns step. The run lasts until ten reference cycles after
five time constants of the zero, 5 / (2 pi f_z), with f_z from the model's lock point
(``LoopPoint.zero_hz()``).

Ten-cycle run
-------------

The whole loop runs from the preset band, v_i and v_p, with ``cml_outbuf`` loaded by 200 fF of
cap_cmim a side. The ring starts with the sequence, when ring_en, pump_en, int_iso and prop_reset
take their locked levels, and the dividers leave reset 10 ns later, once the ring runs (it restarts
within about 3.5 ns). The run pauses at the first rising edge of fb after that, places the
reference so that the next fb edge leads it by 0.3 ns, releases the PFD half a period before that
reference edge, and runs ten reference cycles more. The pause uses ngspice's ``stop when`` and
``alter`` on the reference and PFD reset sources, so the first compared error is known from the run
itself and not from a latency measured elsewhere. The control block's times are the run's own,
3.5 us after the sequence's, so the new waveforms are set from vectors, because a ``$&``
substitution keeps six digits, 10 ps at that time. The step is capped at 6.5 ps, about 50 steps a
period of the ring.

The run passes when the ten reference edges of the window have ten fb edges, and both v_i (its
change) and v_p (its mean offset from vmid, less its offset at the start) move in the direction that
corrects the first error: up for a leading fb, down for a lagging one. Both are taken from the start
of the window until half a period before the first reference edge whose error has the other sign,
or to the window's end when the error keeps its sign. A loop that has corrected the first error
moves its controls back once the error has crossed zero, and at ss_hot it crosses after four or
five cycles, so the change over the whole window would not show the sign of the first correction.
The first error must be at least 100 ps, so that its sign is not that of a static offset. A smaller
one stops the bench.

Figures
-------

The three rows of the specification take their figures from these runs. Every other figure's name
begins with the run that makes it.

==============================  ===============  ===================================================
figure                          run              definition
==============================  ===============  ===================================================
locked                          both             1 when ``settling_locked`` and ``ten_cycle_passed``
                                                 are both 1
static_phase_error_ps           settling         magnitude of the mean fb - ref error over the
                                                 pairs from five time constants of the zero on
power_mw                        ten-cycle        both supplies over the ten cycles
vmid_excursion_mv               ten-cycle        largest deviation of vmid from its mean over the
                                                 measured window of the ten-cycle run on
                                                 transistors, from half a period before the first
                                                 compared reference edge to half a period after
                                                 the tenth
settling_locked                 settling         1 when every pair from five time constants on lies
                                                 within 25 ps of their mean, that mean is under half
                                                 the step, and the fb and reference edge counts
                                                 from the step on are equal
settling_offset_ps              settling         that mean, with its sign
settling_initial_error_ps       settling         the first compared error
settling_zero_mhz               settling         the zero that sets the run length
settling_static_from_us         settling         where the static window starts, after the step
ten_cycle_passed                ten-cycle        1 when the counts are equal and the correction has
                                                 the right sign
ten_cycle_ref_edges,            ten-cycle        edges counted in the window of ten cycles
ten_cycle_fb_edges
ten_cycle_first_error_ps,       ten-cycle        first and last compared error
ten_cycle_last_error_ps
ten_cycle_vi_change_mv,         ten-cycle        the two control-voltage moves defined above
ten_cycle_vp_offset_mv
ten_cycle_correction_cycles     ten-cycle        cycles over which those moves are taken
settling_vi_start_v,            each             v_i where the sequence starts, within 5 mV of the
ten_cycle_vi_start_v                             preset
settling_vi_window_v,           each             v_i where the measured window starts, within 5 mV
ten_cycle_vi_window_v                            of the preset
preset_vi_v                     ring runs        the preset v_i of both runs
preset_k_p_mhz_per_v            ring runs        K_P of the band at the preset, for the stand-in
settling_cpu_s,                 each             CPU seconds of the run alone
ten_cycle_cpu_s,
preset_ring_cpu_s
step_error_pct                  settling, model  largest difference of the model and the settling
                                                 run on the same step, as a share of the step, from
                                                 ``benches/loop/loop.py``
==============================  ===============  ===================================================

The settling run writes ``lock.csv``, ``controls.csv`` and ``run.csv`` in its folder, so you can draw
it with ``scripts/plot_lock.py``.

Results
-------

The figures below were printed by the loop bench in CI on a clean clone of 0f660d0 (sign-off of
``signoff/errclk.toml``), on the schematics with the extracted ``ring_osc`` and R_P at 2.3 kohm.
CPU seconds were measured while CI ran up to eight simulations at once on the eight-core machine.
``make loop-runs CORNER=C`` runs the same bench by hand and records it in
``doc/results/loop_runs_C.txt``.

==============================  ==========  ==========  ==========
figure                          tt          ss_hot      ff_cold
==============================  ==========  ==========  ==========
locked                          1           1           1
static_phase_error_ps           6.41        21.28       1.10
step_error_pct                  4.09        4.11        7.93
vmid_excursion_mv               3.95        3.75        3.82
power_mw                        37.35       26.57       53.70
band                            9           16          4
preset_vi_v                     1.752       1.444       1.739
settling_zero_mhz               0.410       0.222       0.815
ten_cycle_first_error_ps        -296.4      -279.4      -300.5
ten_cycle_last_error_ps         -23.9       193.3       -35.4
ten_cycle_vi_window_v           1.751       1.444       1.738
characterisation CPU s          135         146         179
preset rings CPU s              78          76          92
ten-cycle run CPU s             599         549         796
settling run CPU s              664         1141        366
whole bench CPU s               1476        1913        1433
==============================  ==========  ==========  ==========

The bench still needs more than the 900 CPU s a corner that CI's budget leaves for it. The
ten-cycle run is held to 50 steps a ring period for its whole 103 ns, and the settling run to five
time constants of the zero at trtol = 1. The two runs read nothing of each other, so the ten-cycle
run goes in a thread beside the settling run, and the bench's wall time follows the longer of
the two rather than their sum; each run's CPU time is that of its own ngspice process.

Whole transistor run
--------------------

``make loop CORNER=tt`` (also ``ss_hot`` and ``ff_cold``) runs ``benches/loop/whole.py``, the whole
transistor lock, and records it in ``doc/results/loop_<corner>.txt``. It picks the band nearest
3.0 GHz at vmid with ring runs (``wake.pick_band``, described under the wake run), presets v_i from
one more deck of ring runs 0.1 V either side of its guess (``settling.preset_rings``), and starts
the loop from the power-up with the same pause as the ten-cycle run, the first compared fb edge
0.5 ns behind the reference. It then runs 0.6 us, prints v_i where the sequence and the measured window start (``vi_start_v``,
``vi_window_v``, each within 5 mV of the preset) and ``vmid_excursion_mv`` over the run from the
first compared edge, and judges lock from the last 30 pairs (within 25 ps of the mean of the last
20, that mean under half the step, and the counts within one). Note that 0.6 us is less than two time constants of the zero at tt, so its static phase error
is taken before five time constants of the zero and still carries part of the integral path's
settling. The run takes about an hour of CPU a corner, so run one corner at a time.

The three corners were recorded on dc77e73 (R_P at 2.3 kohm), each run with one ngspice thread
while up to eleven other simulations shared the eight cores, so their CPU times are high.

==============================  ==========  ==========  ==========
figure                          tt          ss_hot      ff_cold
==============================  ==========  ==========  ==========
band                            9           16          4
initial_phase_error_ps          503.6       520.9       499.0
settle_us                       0.104       none        0.360
locked                          1           0           1
static_phase_error_ps           29.63       53.44       14.15
power_mw                        37.36       26.59       53.71
vmid_excursion_mv               8.30        9.36        6.14
loop run CPU s                  3615        3326        4972
==============================  ==========  ==========  ==========

At ss_hot the zero lies at 0.22 MHz, a time constant of 0.72 us, so 0.6 us holds less than one time
constant and the run ends with the error still falling through 53 ps (v_i 26 mV below its preset).
The run is too short to judge lock there, and the loop bench's settling run of five time constants
(3.6 us) is the one that signs lock off at ss_hot. Its vmid excursion covers the acquisition, so it
is larger than the ten-cycle run's.

``make ripple CORNER=tt`` runs the same loop for 1.6 us with 30 mV of 1 MHz ripple in series with
vdd from the start of the sequence, and prints ``jitter_pp_ps``, the spread of the fb error over
the last ripple period. For ripple far below the reference, fb's time error follows the output's,
so that spread is the output's peak-to-peak jitter there. It still includes what is left of the
settling from the 0.5 ns preset error, so it is an upper bound.

``make plots`` draws ``doc/lock_transient.png`` from the settling run of ``make loop-runs``. The plot's
title names the run that made it.

``--behavioural all`` (``make loop-behavioural``) closes the same loop on the stand-ins of every
block, for checking the bench itself.

Runs on the power-up start
--------------------------

Every deck below was run by hand on this machine, one ngspice thread a run and two runs at a time
beside other work, on the schematics with the extracted ``ring_osc``. Two sets of cells were used
while the blocks were being revised for defined states: the committed schematics (head) and the
working tree's revision with cml_div2's bleed paths and vmid's decoupling (tree), which changed
between runs. The ss_hot wake decks ran first, before the revision of cml_div2 that the later tree
runs name was in place. Each deck reached the stop of its transient on its first run unless the
table says otherwise. CPU seconds are those that ``kit.run`` prints for the deck.

=========================  =======  =====  =========================  ==========  ==========================
deck                       corner   cells  reached                    CPU s       result
=========================  =======  =====  =========================  ==========  ==========================
wake band picks (2)        tt       tree   stop                       66, 94      band 9, K_I -794 MHz/V
pump currents              tt       tree   stop                       4           556.5 and 32.9 uA
wake run                   tt       tree   stop                       176         restart 1.96 ns, first
                                                                                  error 1.035 ns
wake band picks (2)        ss_hot   tree   stop                       54, 92      band 16, K_I -534 MHz/V
wake run                   ss_hot   tree   stop                       142         restart 2.87 ns, first
                                                                                  error 2.14 ns
wake band picks (2)        ff_cold  head   stop                       92, 130     band 4, K_I -1043 MHz/V
wake run                   ff_cold  head   stop                       202         restart 1.38 ns, first
                                                                                  error 0.60 ns
wake run                   ff_cold  tree   39.6 ns into the sequence  191         stopped at xdiv2.xqdt, a
                                                                                  bleed path since revised
preset rings               tt       tree   stop                       73          v_i preset 1.7515 V
ten-cycle run              tt       tree   stop                       478         passed, vmid excursion
                                                                                  3.95 mV, 37.3 mW
preset rings               ss_hot   head   stop                       77          v_i preset 1.4438 V
ten-cycle run              ss_hot   head   stop                       456         passed, 5 cycles judged,
                                                                                  vmid excursion 125.5 mV
ten-cycle run              ss_hot   tree   0.764 us, in the power-up  838         stopped at xdiv2.xqdt
ten-cycle run, again       ss_hot   tree   0.764 us, in the power-up  878         stopped at xbias.xqstack
preset rings               ff_cold  head   stop                       91          v_i preset 1.7388 V
ten-cycle run              ff_cold  head   stop                       621         passed, vmid excursion
                                                                                  92.7 mV, 53.6 mW
settling run               tt       tree   stop                       727         locked, 6.4 ps
settling run               ss_hot   head   stop                       928         locked, 20.8 ps
settling run               ff_cold  tree   stop                       631         locked, 0.3 ps
spur ring picks (2)        tt       tree   stop                       229 in all  band 9
spur lock runs (4)         tt       tree   stop                       43 to 48    -54.16 dBc
spur ring picks (2)        ss_hot   head   stop                       193 in all  band 16
spur lock runs (3)         ss_hot   head   stop                       46 to 51    -58.71 dBc
spur ring picks (2)        ff_cold  tree   stop                       272 in all  band 4
spur lock runs (3)         ff_cold  tree   stop                       45 to 48    -55.83 dBc
whole loop band picks (2)  tt       tree   stop                       72, 101     band 9
whole loop preset rings    tt       tree   stop                       82          v_i preset 1.7517 V
whole loop, 0.6 us         tt       tree   stop                       2581        locked, 32.7 ps, vmid
                                                                                  excursion 8.32 mV, 37.4 mW
=========================  =======  =====  =========================  ==========  ==========================

The ten-cycle and settling runs of this table were preset from their own ring runs with the
divider latency of the wake run and a zero of 0.42 MHz at tt, 0.26 MHz at ss_hot and 0.5 MHz at
ff_cold, by a driver that calls ``python/errclk/settling.py`` without the model. The ss_hot wake
run's first error is outside the 1.2 ns bound, because its dividers' latency from release to the
first fb edge was 1.93 ns against 0.98 ns at tt. The vmid excursion at ss_hot and ff_cold is from the
committed bias_gen, before its decoupling.

The power-up costs a ring deck about half of its CPU time and a spur lock run nearly all of it. The
loop bench's own CPU time at each corner is given under Results above, and the spur bench takes
about 7 minutes.

Wake run
--------

``python/errclk/wake.py`` wakes the whole loop from standby at 3.0 GHz and measures the ring's
restart time and the first phase error, which the model's relock rows use. It runs inside the model
bench (``python/errclk/characterise.py``), and ``benches/wake/wake.py`` runs it alone by hand.

1. Inside the model bench, the band is taken from the ring table (``pick_from_table``), and no
   band deck runs. It is the band nearest 3.0 GHz at vmid when the table holds both its neighbours
   there, and otherwise the band that the table's search leaves at N = 24. K_I at vmid comes from
   the table's law, and v_i is preset on the line through vmid with K_I.
2. Run alone, the wake picks the band nearest 3.0 GHz at vmid with ring runs (``pick_band``).
   Bands 6 and 18 at vmid give a first estimate, and one deck then runs the estimate and its
   neighbours at vmid with two more rings of the estimate 0.1 V either side of vmid in v_i. The
   trio moves until the nearest band has a measured neighbour on each side, and the gains are
   measured on the band chosen, with one more deck when that is not the estimate. v_i is preset on
   the line through vmid with K_I.
3. A deck of ``bias_gen`` and both pumps at msel = 2, their outputs held by sources at vmid and at
   the preset v_i, sources for 20 ns and then sinks for 20 ns. The smaller of each pump's two
   currents, averaged over the last 5 ns of each state, is the current that its turn-on is judged
   against.
4. The wake deck holds the whole loop in standby through the power-up (the start's standby levels:
   ring stopped, pumps off, C_I isolated, dividers and PFD in reset), with v_i and c_pi preset.
   The reference's first edge issues ring_en, the dividers leave reset four reference edges later
   (t0), and the PFD, pumps and C_I are released on the falling edge that follows, each control a
   flop's delay after its edge through 1 kohm.

The bench prints ``vi_start_v``, v_i where the sequence starts, and stops when it lies more than
5 mV from the preset. The wake run caps its step at 10 ps, 33 steps a cycle at 3.0 GHz, where the
ring runs about 0.3 % slower than in the band runs at 50 steps a cycle, which moves the first fb
edge by about 25 ps.

Reference spur
--------------

The first reference spur at 3.0 GHz is estimated from the ripple that the locked pumps leave on the
control voltages and from the oscillator gains. For narrowband FM the sideband at 125 MHz from the
carrier is

.. math::

   \mathrm{spur} = 20 \log_{10} \frac{\lvert K_P A_p + K_I A_i \rvert}{2 f_\mathrm{ref}}

where A_p and A_i are the complex amplitudes of the first harmonic of v_p and v_i, and K_P and K_I
are the gains in Hz/V. Both phasors are taken over the same window, so the two paths add with their
phases. The bench is ``python3 benches/spur/spur.py`` (``--corner`` by hand), and sign-off runs it as
the command bench ``spur`` at tt, ss_hot and ff_cold.

The bench runs these steps at the corner it is given:

1. Ring runs (``python/errclk/ring_runs.py``, several rings a deck) pick the band nearest 3.0 GHz
   at v_i = v_p = vmid, as the controller's search and centring step leave it, and measure K_I and
   K_P on that band from runs 0.1 V either side of vmid in v_i and in v_p. vmid reaches the ring
   through the loop filter's force and reset gates.
2. The lock circuit runs five reference cycles with v_i at vmid. It contains ``pfd``, both
   ``level_up`` instances for up and dn, ``pump_prop``, ``pump_st``, ``bias_gen`` at msel = 2,
   ``loop_filter``, and ``ring_osc`` with ``ring_bias`` on the chosen band with the ring stopped, so
   that v_i and v_p carry the ring's and the replica's tuning gates. Through the power-up the force
   gate holds v_i and c_pi at vmid, the reset gate holds v_p there and the pumps are off. All three
   are released when the sequence starts. ref and fb are 1.2 V pulses with 50 ps edges through
   100 ohm, and fb follows ref by a static offset.
3. The offset is searched by secant steps until the drift of v_i over the last cycle is zero, which
   is where pump_st delivers no net charge and the loop holds. The search starts at 0 ps and 20 ps
   toward the zero, and stops when its next step would be under 1 ps, after at most six runs.
4. The last cycle of the settled run, centred on the reference edge, gives A_p and A_i. The line
   through the window's end values is taken out first, so that any remaining drift does not enter
   the first harmonic.

Every figure from the lock runs depends on v_i, so the bench prints v_i at the start of the last
cycle (``vi_v``) and its distance from vmid in the same run (``vi_from_vmid_mv``), and stops with an
error when that distance exceeds 10 mV. ``ring_vi_v`` is v_i in the ring runs that gave K_I and K_P.

Note that the ring is stopped in the lock runs, so its own kickback onto v_i and v_p at the ring
frequency is not included. The gains are static, so the estimate also assumes that the replica bias
follows the control voltages at 125 MHz as it does at DC.

The figures below are from ``python3 benches/spur/spur.py --corner CORNER`` run by hand on this
machine, on the schematics with the extracted ``ring_osc`` (tt and ff_cold on the working tree's
cells, ss_hot on the committed ones, as in the table of runs above).

==========================  ==========  ==========  ==========
figure                      tt          ss_hot      ff_cold
==========================  ==========  ==========  ==========
ref_spur_dbc                -54.16      -58.71      -55.83
vi_v                        1.6549      1.5860      1.7367
vi_from_vmid_mv             -0.09       0.47        -0.04
a_p_uv (phase, degrees)     1156 (-76)  1033 (-64)  721 (34)
a_i_uv (phase, degrees)     11.0 (-63)  18.9 (-82)  6.5 (-40)
k_p_mhz_per_v               -416.1      -271.6      -557.5
k_i_mhz_per_v               -793.6      -534.2      -1043.0
band                        9           16          4
static_offset_ps            -7.93       -23.30      -3.80
lock_runs                   4           3           3
cpu_s                       413         340         411
==========================  ==========  ==========  ==========

The spur is now taken with v_i at vmid, where earlier revisions of this bench took it at the lock
v_i of a two-point fit, so these figures are not comparable with those of earlier revisions.

The band pick splits each of its decks' rings into up to three decks at once, each ring with its
own bias as in one deck, and the lock runs at zero offset and at both probe offsets run together;
the probe that the drift at zero offset does not pick is spare, counted in ``lock_cpu_s`` and
shown by ``lock_spare_runs`` (note "Spur bench stopped at its time limit").
