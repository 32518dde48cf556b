Loop model
==========

The loop model (``python/errclk/model.py``) is a sampled loop that advances one reference cycle
at a time. Every parameter it uses is measured on the schematic at the corner in question, in the
same bench run, by ``python/errclk/characterise.py``. The model bench prints the phase margin,
crossover, bandwidth, relock and cold-start rows of the specification from it, the controller's
cocotb bench closes its loops around it, and the loop bench compares it with the transistor
settling run.

Each cycle
----------

A cycle starts at the rising edge of the reference and lasts T = 8 ns. Within it the model walks
from event to event (fb edges, the end of the PFD's reset pulse, the falling edge of the reference,
the ring's restart) in substeps of at most 0.25 ns while a pump is on and 1 ns, or 0.9 times the
divider latency, while both are off.

PFD
   The reference edge sets ``up`` and an fb edge sets ``dn``. When both are set they clear
   together ``reset_pulse_s`` after the later one, so at zero phase error both pumps are on for
   the measured reset pulse. Edges that arrive during the reset pulse are lost, as in the
   flip-flops.

Pumps
   With ``pump_en`` high, C_I receives ``pump_st``'s current at the present v_i and the
   proportional network receives ``pump_prop``'s current at v_p, each read from its measured DC
   curve at M = msel + 4: minus ``up`` while up alone is on, plus ``dn`` while dn alone is on,
   their difference while both are on and ``idle`` while neither is. With ``int_iso`` high or the
   pumps disabled, C_I loses ``leakage_a`` instead.

Loop filter
   v_i moves by i_I h / C_I in a substep h. The proportional current i_P flows through R_P in
   parallel with C_P into vmid, whose resistance at 1 MHz is taken as a series resistor, so

   v_P = vmid + v_C + R_vmid i_P,   C_P dv_C/dt = i_P - v_C / R_P,

   which is integrated exactly over each substep.

Ring
   The ring runs at f(band, v_i, v_P) from the ring table below and its phase is integrated over each
   substep, with v_i linear and v_C exponential in time and the ring linearised about the middle
   of the substep. It stops while ``ring_en`` is low and starts ``wake_restart_s`` after it rises.

Dividers
   While ``div_rst_n`` is low there are no fb or fb2 edges. After the release the first fb edge
   follows the N-th ring edge, and every N ring cycles after that the next one, each
   ``divider_latency_s`` after the ring edge that completes the count. fb2 toggles on every fb
   edge, high on the first.

The controller drives ``pfd_rst``, ``pump_en`` and ``int_iso`` from falling-edge flip-flops, so
``Loop.step`` applies those three at T/2 and the other controls at the start of the cycle.

Inputs
------

``Blocks`` holds everything the model takes from the schematic at one corner. ``Blocks.to_json``
writes it, and ``Blocks.from_json`` reads it back and refuses a missing, extra or garbled field.

======================  =============================================================================
field                   measured by ``characterise.measure`` as
======================  =============================================================================
``vdd``, ``vmid``       the corner's supply, and vmid at the operating point of bias_gen at M = 6,
                        with its pump references into 0.85 V as into the pumps' diodes
``pump_st``,            DC sweeps of each pump's output from 0.2 to 3.1 V in 50 mV steps with up,
``pump_prop``           dn or neither asserted, at M = 4 to 8, referenced by bias_gen (``Curve``)
``c_i``                 C_I from the admittance at v_i at 1 MHz, 1 A of AC current into cpi
``r_p``, ``c_p``        R_P from the network between vp and vmid at 10 kHz, C_P from its admittance
                        from 1 to 30 MHz
``z_vmid``              vmid's impedance from 10 kHz to 1 GHz with bias_gen, both pumps and the
                        loop filter attached
``ring``                the ring table below (``RingTable``)
``divider_latency_s``   from the ring crossing that clocks the first cml_div2 to the fb edge, summed
                        stage by stage on a chain driven at 3.0 GHz and released at N = 16
``reset_pulse_s``       how long both level_up outputs stay above vdd/2 when the reference and fb
                        reach the PFD together, with both pumps as the load
``leakage_a``           current drawn from v_i, held at vdd/2, with C_I isolated and pump_st
                        disabled; positive lowers v_i
``phase_good_lag_s``,   the PFD's phase-good thresholds for a late and an early fb, from the
``phase_good_lead_s``   threshold sweeps of ``python/errclk/phase_good.py``, which the pfd bench also
                        runs; null where no lock detection runs against the model (loop and noise
                        benches)
``wake_restart_s``      the ring's restart after ring_en, from the transistor wake at N = 24
                        (``python/errclk/wake.py``)
======================  =============================================================================

The pump sweeps, the reset pulse and the divider latency are power-ups from the one start
(``python/errclk/start.py``). The loop filter, vmid and the leakage are single blocks whose plain
operating point solves, and the vmid run is refused when bias_gen's references carry under 40 % of
their current, as in its zero-current state.

Ring table
----------

The ring is a table of measured frequencies at the corner, not a formula. It holds only what the
model reads, and ``ring_table.build`` measures it in stepped decks of ``python/errclk/ring_runs.py``.
A stepped deck holds one ring_osc with its replica bias, cml_div2 and cml_outbuf into 200 fF a side,
powered up once, and steps it through its points in one transient, ordered by band. Between two
points the ring's tails are off for 150 ns, or 400 ns where the band changes, while bench sources
move v_i, v_P and the band bits and the replica loop settles. Each point then starts with a 1 mA kick, runs at 50 steps a period of its own frequency and
is measured over three periods, after 0.8 ns or five periods, whichever is longer. cml_div2 is held in
reset through the deck, as the controller holds it in standby, because a running divider oscillates
by itself near 20 GHz and stalls the solver at such steps
(``doc/design_notes/ring-table-stepped-decks.rst``).

A point "at vmid" takes v_i or v_P from a bench source at the vmid that the characterisation
measured on bias_gen in the same run, which is also the table's ``vmid_vi`` and ``vmid_vp``. Any
other level is a bench source as well. ``ring_table.build`` runs, one deck a step:

1. the bands that band search visits at vmid. It starts with band 16, then, round by round, runs
   the bands that the controller's binary search and centring step (``model.band_search``) can
   reach at each N from the counts of the bands run so far. A count within 1.25 of a decision is
   followed both ways, because the window can hold one fb2 edge more or less with its phase. A round
   also takes the bands that the search will visit beyond the next trial, where the estimate of
   their count lies clear of the decision by its own spread;
2. the bands that the search finds and their upper neighbours at v_i = 0.9 and 2.4 V, with v_P at
   vmid, together with the bands that centring leaves at v_P = vmid - 0.8 V and vmid + 0.8 V, with
   v_i at vmid. When the table serves every N, bands 0 and 31 join the v_i runs for the cold start's
   reference that no band fits;
3. at N = 16 and 32, a v_i pair 50 mV either side of the lock point that the axes give, with v_P
   at vmid;
4. a v_P pair 50 mV either side of vmid, with v_i at the lock point that the table gives with the
   v_i pair in it. The v_i pair is run again there, with the v_P pair, when that lock point lies
   more than 25 mV from its centre.

Each point's step and window come from a bracket of its estimated frequency. A point that makes too
few edges, has a last period more than 0.2 % off its first, or runs more than 1.25 times faster
than its bracket (so with fewer than 40 steps a period) is run once more in a deck of its own, with
the bracket widened or taken from the failed run and, after a drift, twice the settle. A second
failure stops the bench.

A band's frequency is its run at vmid plus a change along v_i and a change along v_P:

   f(band, v_i, v_P) = f_0 + D_i(v_i) + D_P(v_P)

D_i is a cubic through the band's runs along v_i (v_P at vmid), and D_P through its runs along v_P
(v_i at vmid). The slope at each knot is that of the parabola through it and its neighbours, kept
between zero and three times the smaller secant beside it, so the cubic falls wherever the runs do.
Where the band has a pair, its K_P is the slope at vmid along v_P. Knots within 10 mV of another are
left out. The table refuses a band whose runs rise with v_i or v_P, a run off vmid in both, a band
run off vmid but never at it, and a pair whose gains are not negative.

A state that the chip can reach but the table does not cover holds the nearest measured value:

* beyond a band's runs the frequency stays at the end run and the gain is zero;
* a band that ran only at vmid takes its changes from the nearest band (by code) that ran along
  v_i or v_P, and counts as inside within 5 mV of vmid;
* a band that never ran takes the nearest run band's frequency.

Every such lookup counts in ``RingTable.outside`` by kind (band, vi, vp). The time-domain loop goes
on, so the cold start and the controller's cocotb cases run through a rail or a band not run.
Each reported figure reads the table strictly and stops with a ``ModelError`` at such a point:
``lock_point`` (lock point, static error, crossover, bandwidth, margin), ``lock_state``,
``relock_case`` and any ``Loop(blocks, strict=True)``.

At an N listed in ``margin_divides`` (16 and 32 in the model bench) ``lock_point`` takes K_I and K_P
from that N's pair, whose centre must lie within 25 mV of the lock point in both voltages, and
``LoopPoint.gain_source`` says ``pair``. K_I is the chord of the v_i pair and K_P the chord of the
v_P pair. At other N the gains are the table's slopes.

The bench prints these figures of the table:

=========================  ==========================================================================
figure                     meaning
=========================  ==========================================================================
``ring_runs``              points measured, each a ring run at one band, v_i and v_P
``ring_decks``             stepped decks, each one ngspice run with one power-up
``ring_retries``           points run a second time after a failed check
``ring_cpu_s``             CPU time of the decks
``ring_power_up_steps``    time points of the decks before their sequence starts
``ring_sequence_steps``    time points of the points, their off times included
``ring_bands``             bands run at vmid
``ring_pairs``             pairs for the margin rows
``ring_band_n<N>``         the band that search and centring leave at vmid on the table
=========================  ==========================================================================

``characterise.measure(..., divides=(24,))`` builds the table for N = 24 alone, with no pair and
without bands 0 and 31, as the loop bench needs. ``RingTable.sample(function)`` makes a table of a
known function, for tests.

Linearised loop
---------------

``lock_point(blocks, n, band)`` finds the v_i at which the band runs at N times 125 MHz, the
static phase error at which pump_st puts no net charge on C_I in a cycle, and the v_P that
pump_prop's net current leaves across R_P. At that point the continuous open loop is

   L(s) = [ I_I (-K_I) Z_I(s) + I_P (-K_P) Z_P(s) ] exp(-s t_d) / (N s)

   Z_I = 1 / (s C_I + g_I),  Z_P = 1 / (1 / (R_P / (1 + s R_P C_P) + Z_vmid(s)) + g_P)

where I_I and I_P are the means of up and dn at the lock point, K_I and K_P the ring's gains, g the
pumps' output conductance (the slope of the idle current, and of the up and dn mismatch over the
reset pulse) and t_d the divider latency. The pumps deliver one charge packet a cycle, so the
sampled open loop is the sum of L over the images f + k 125 MHz, 2000 on either side. The zero is
I_I K_I / (2 pi C_I I_P K_P (R_P + Re Z_vmid)).

=========================  =========================================================================
method                     gives
=========================  =========================================================================
``open_loop(f)``           sampled open-loop gain, f below f_ref/2 (``sampled=False`` for L(s))
``crossover_hz()``         where the open-loop gain falls through 1
``phase_margin_deg()``     180 degrees plus the open loop's phase at the crossover
``bandwidth_hz()``         where the closed loop L/(1 + L) first falls below 1/sqrt(2)
``zero_hz()``              the zero above
``from_reference(f)``      output phase per reference phase, N L/(1 + L)
``from_vco(f)``            output phase per ring phase, 1/(1 + L)
``from_prop_current(f)``   output phase in rad per A injected into v_P
``from_int_current(f)``    output phase in rad per A injected into v_i
=========================  =========================================================================

Using the model
---------------

``Loop(blocks)`` starts with the ring stopped, the dividers and PFD in reset and v_i at vmid.
``Loop.step(Controls(...))`` advances one cycle and returns a ``Cycle``:

=================  ===================================================================================
field              meaning
=================  ===================================================================================
``fb_edges``       rising fb edges in the cycle, in s after its reference edge
``fb2_edges``      rising fb2 edges in the cycle
``fb2_levels``     every change of fb2 in the cycle as (time, level)
``phase_error_s``  fb edge minus reference edge of the pair whose reset pulse ended in this cycle, or
                   None
``phase_good``     1 when that pair's error lies inside the PFD's window (``phase_good_lead_s``
                   early to ``phase_good_lag_s`` late), and 1 in a cycle whose reference edge meets
                   the PFD in reset, the value that the PFD presents at the next reference edge;
                   None when the Blocks carry no window
``vi``, ``vp``     control voltages at the end of the cycle
``f_vco``          ring frequency at the end of the cycle, 0 while it is stopped
=================  ===================================================================================

``Controls`` carries the controller's outputs by port name (``band``, ``msel``, ``ring_en``,
``pump_en``, ``int_iso``, ``vint_force``, ``prop_reset``, ``div_rst_n``, ``pfd_rst``) and refuses
values out of range. ``lock_state(blocks, n, band)`` gives a state in lock just before a reference
edge, which you can assign to ``Loop.state``. ``Loop.place_next_fb(error)`` moves the dividers so
that the next fb edge lands ``error`` after the next reference edge, with the ring held at its
present frequency until then, which is how a phase step or a measured first error is applied.
``Loop(blocks, self_tracking=False)`` replaces pump_st's up and dn by their smallest mean inside
0.9 to 2.4 V at every voltage, and ``Loop(blocks, self_tracking=False, constant_at=v)`` by their
mean at v_i = v. ``lock_point`` and ``lock_state`` take the same options. A loop behind a reported figure
should be made with ``Loop(blocks, strict=True)``, which stops at a ring point outside the table
instead of holding it. ``blocks.ring.search(n)`` gives the band that band search and centring leave
at N on the table's own vmid frequencies.

Rows
----

The model bench runs as ``python3 benches/loop/loop.py model``. It characterises the blocks,
writes them to ``blocks.json`` in its folder, runs the controller's RTL cold start against the
model at every N (``python/errclk/coldstart.py``) and takes the band that the cold start leaves
at each N. The cold start reads the table without strictness, and ``coldstart.cold_start`` says
for each N how many of its lookups fell outside the table.

=========================  ==========================================================================
figure                     definition
=========================  ==========================================================================
``pm_n16_deg``,            sampled phase margin at the lock point of N = 16 and 32
``pm_n32_deg``
``fc_min_mhz``,            smallest and largest crossover over N = 16 to 32
``fc_max_mhz``
``bw_min_mhz``,            smallest and largest closed-loop bandwidth over N = 16 to 32
``bw_max_mhz``
``relock_n16_us``,         from the wake request to the first compared pair after which every phase
``relock_n32_us``          error stays within 50 ps, a recalibration included, over 25 us after the
                           wake, with the controller RTL in the loop; the slower of the two starts
                           at the wake sweep's bounds at that N
wake_first_error_bound_ps  largest magnitude of the bounds of the first error after a wake over one
                           ring period, at N = 16, 24 and 32, from the transistor wake runs
``wake_window_margin_ps``  smallest distance by which those bounds lie inside the PFD's phase-good
                           window, over N = 16, 24 and 32
``wake_good_low_run``      longest run of low phase_good samples in the transistor wake runs
``st_speedup_pct``         the smaller, over N = 16 and 32, of the relock time saved against the same
                           loop with pump_st held at the current it gives at the lock point, in % of
                           the latter
``coldstart_locked``       1 when the RTL cold start locks at every N
``coldstart_us``           the slowest cold start to lock
``jitter_rms_ps``          from ``python/errclk/noise.py``
=========================  ==========================================================================

The wake rows come from the transistor wake runs of ``python/errclk/wake.py`` at N = 16, 24 and
32, which the characterisation makes with the ring table's band for each N. Each wakes the whole
IP from standby as the controller does, reads the first error and the next compare, and samples
phase_good as lock_detect does. The first error is a fixed offset plus the wait from the dividers'
release to the ring edge that they count first, and that wait lies within one ring period that
starts less than half a period after the release, so one run bounds the error over every phase of
the ring at the release (``wake.release_bounds``). ``make wake`` runs the same wake at four phases
of the ring and on for twelve compares. The wake deck runs the HBTs of ``cml_div2`` and
``cml_outbuf`` without self-heating (``wake.isothermal``), since with it ngspice stopped at the
dividers' release (design note "Wake runs stopped on a self-heating NaN").

The relock rows run the controller RTL against the model in Icarus (``python/errclk/relock.py``,
one cocotb test for every case). Each case cold-starts to lock, holds two lock windows, parks for
20 us with the controls of standby, so that v_i droops by the leakage, and wakes as the controller
does. The first compared pair after the dividers' release is placed at the given first error, and
the run goes on for 25 us, long enough for a loss of lock, a band search and a new lock. The
model's phase_good, judged against the PFD's window at the corner, feeds lock_detect, so a first
error outside the window for eight compares drops lock, and the relock time then includes the
recalibration. Each N runs from both bounds of its first error, with pump_st self-tracking and with
it held at its lock-point current, and the slower start gives the row. A case that stops, breaks
one of the harness's checks or reads the ring table outside its runs leaves its row out, and the
bench says why. The missing row then fails in sign-off, and the bench goes on to the jitter row.

The jitter row is ``noise.estimate`` at the lock point of N = 24. Its other figures are printed
with the prefix ``noise_``. When the estimate's own checks refuse it, the bench says so and leaves
the jitter row out, and the missing row fails in sign-off; a simulation that fails ends the bench.

The bench also prints, for every N, the band, v_i, I_I, I_P, the zero, crossover, bandwidth and
margin, K_I and K_P of the 3.0 GHz band, the ring table's figures, each measured block figure, the wake
figures at each N (bounds, window margin, low runs and whether the first error follows the wait),
each relock case's flags (lock lost, v_i forced, low phase_good run, error at the end), and the CPU
time of the block runs without the wake runs (``characterise_cpu_s``), of the wake runs
(``wake_cpu_s``), of everything up to the Blocks (``blocks_cpu_s``) and of the whole bench
(``cpu_s``).

Run as ``python3 benches/loop/loop.py loop``, the same script characterises the blocks and then
calls ``settling.loop_runs`` from ``python/errclk/settling.py``, which makes the settling run on
transistors with the behavioural oscillator and dividers and the ten cycles of the whole loop. It
prints their figures, runs the model from the same band and the same first phase error, and
prints ``step_error_pct``: the largest difference between the model's and the settling run's phase
error, pair by pair, as a share of the 0.5 ns step.

By hand, ``--corner`` picks the corner and ``--out`` the folder (by default
``build/work/model/<mode>/<corner>``). ``--blocks FILE`` reads the blocks from a JSON instead of
simulating them, and ``--wake N:ERROR,...`` (ns, such as ``16:0.36,32:3.3``) runs the relock cases
from first errors that you give, printed under names that end in ``_given``. Sign-off refuses both
options.

What the model leaves out
-------------------------

* The PFD and level shifters have no delay of their own and no up-to-dn skew, so the model's
  static phase error comes from pump mismatch and leakage alone. The transistor loop's static error
  is judged by the loop bench.
* A pump's current follows its DC curve at once; charge sharing at its switches is left out.
* ``vint_force`` sets v_i to vmid at once, and ``prop_reset`` sets v_P to vmid at once.
* vmid is a resistor of its impedance at 1 MHz in the time domain; the linearised loop uses the
  whole measured impedance.
* The ring's frequency is held beyond the table's runs, and it restarts at full frequency.
* The first fb edge after a release may come up to one ring period away from the transistors',
  because the divider's count starts at the release; the relock cases take their first error from
  the wake runs instead.
* ``phase_good`` is judged from the compared error against the PFD's measured thresholds, not from
  the PFD's own delay cells and flops.
* There is no noise; the jitter row comes from ``python/errclk/noise.py``.

Results
-------

The figures below were printed by the model bench in CI on a clean clone of 9225df9 (sign-off of
``signoff/errclk.toml``; ``README.md``, Results), with R_P at 2.3 kohm. ring_osc is its extracted layout (``build/extracted/ring_osc_sim.spice`` from ``make
extract``) and every other block its schematic. The rows come from the model fitted to the blocks
of the same run, the wake rows from the transistor wake runs, and the jitter from the estimate of
``noise.py``. The CPU times were taken while CI ran eight or more simulations at once, on a machine
that ran the same ring deck alone in 50.5 CPU s against 17.5 s for the run on 0f660d0.
``make model CORNER=<corner>`` records the same bench in ``doc/results/model_<corner>.txt``.

=============================  ============  ============  ============  ================
figure                         tt            ss_hot        ff_cold       limit
=============================  ============  ============  ============  ================
``pm_n16_deg``                 68.8          65.4          62.6          50 min
``pm_n32_deg``                 71.0          65.8          64.9          50 min
``fc_min_mhz``                 3.06          3.13          2.49          1.5 min
``fc_max_mhz``                 3.64          3.63          2.98          6 max
``bw_min_mhz``                 4.32          4.77          3.55          1.5 min
``bw_max_mhz``                 5.20          5.68          4.26          6 max
``relock_n16_us``              0.13          0.32          0.43          1.5 max
``relock_n32_us``              0.14          0.17          0.37          1.5 max
``wake_first_error_bound_ps``  534.7         886.1         467.4         1200 max
``wake_window_margin_ps``      120.3         68.9          17.6          0 min
``wake_good_low_run``          0             0             0             0 max
``coldstart_locked``           1             1             1             1 min
``coldstart_us``               12.4          12.1          12.3          20 max, stretch
``st_speedup_pct``             0.0           4.4           0.0           30 min, stretch
``jitter_rms_ps``              6.24          7.67          6.39          8 max
=============================  ============  ============  ============  ================

With R_P at 2.0 kohm (model bench on 37aa793) the margins were 68.9, 68.6 and 58.8 degrees at
N = 16, bw_max was 4.39, 4.81 and 3.58 MHz, and the jitter 6.58, 8.08 and 6.81 ps
(design note loop-bandwidth-jitter.rst).

The CPU time of each part, in seconds, in the same run:

=========================  ============  ============  ============
figure                     tt            ss_hot        ff_cold
=========================  ============  ============  ============
``ring_runs``              64            70            53
``ring_decks``             6             7             6
``ring_cpu_s``             762           749           732
``characterise_cpu_s``     1060          1045          1070
``wake_cpu_s``             1227          1187          1516
``cpu_s``                  2678          2620          2998
=========================  ============  ============  ============

``characterise_cpu_s`` holds the pump sweeps (50 to 62 s), the reset pulse and divider latency
(about 15 s each) and the ring table. The ring table took 1409 to 1796 CPU s a corner before it
moved to stepped decks (``doc/design_notes/ring-table-stepped-decks.rst``), in 53 to 82 runs of
decks of up to six rings. A stepped deck pays its power-up (about 1200 time points, 5.5 CPU s at tt
on a quiet machine) once for all its points, and a point then costs about 770 time points, of which
about 600 are the ring's own at 50 a period. The pair gains at tt came out as before, K_I = -758
and K_P = -373 MHz/V at N = 16 (band 5) against -754 and -373 from the old table, and -740 and
-427 MHz/V at N = 32 (band 12) against -742 and -427.

The characterisation is budgeted at 500 CPU s a corner, so that CI stays within its 150 CPU
minutes. In CI on 0f660d0 it took 496 to 539 s, so only ff_cold was within it; in the CI run
above, on a slower machine, it took 1045 to 1070 s. The loop bench
builds the table for N = 24 alone, without pairs and without bands 0 and 31, and measures the
pumps at M = 6 alone. In ``make loop-runs CORNER=tt`` its characterisation took 107 CPU s, of which
the table's 11 points in 4 decks took 69 s and the pump sweep 10.5 s.

The first ss_hot run stopped in the jitter estimate. Its held ring (``noise.held_deck``) found no
operating point at the fourth of its eight phases, after gmin and source stepping, so
``jitter_rms_ps`` and ``cpu_s`` were not printed there. The later run that
``doc/results/model_ss_hot.txt`` records printed both.
The wake runs of CI on 0f660d0, before the dividers' reset changed, gave a first error of 499 ps
at tt, 2504 ps at ss_hot and 631 ps at ff_cold. The ss_hot relock from 2.5 ns took v_P 0.54 V below vmid, which is why the table's v_P runs lie 0.8 V
either side of it. At ss_hot the table does not hold band 15, the lower neighbour of the band
nearest 3.0 GHz, at vmid. The wake run used to run two band decks of its own there (154 CPU s).
It now takes the band that the table's search leaves at N = 24, the same band 16, with K_I from
the table's law (-449 MHz/V against -534 MHz/V from its own runs), and its first error moved from
2475 to 2504 ps.

Run as the loop bench at tt, the model and the settling run agree within 4.5 % of the phase step
(``step_error_pct`` in ``doc/results/loop_runs_tt.txt``). Before the level shifter was revised
they differed by 65 %, because the shifter stretched the shorter of the up and dn pulses
(``doc/design_notes/loop-proportional-charge.rst``).
