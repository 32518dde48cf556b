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
   The ring runs at f(band, v_i, v_P) from the fit below and its phase is integrated over each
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
``vdd``, ``vmid``       the corner's supply, and vmid at the operating point of bias_gen with both
                        pumps and the loop filter at M = 6
``pump_st``,            DC sweeps of each pump's output from 0.2 to 3.1 V in 50 mV steps with up,
``pump_prop``           dn or neither asserted, at M = 4 to 8, referenced by bias_gen (``Curve``)
``c_i``                 C_I from the admittance at v_i at 1 MHz, 1 A of AC current into cpi
``r_p``, ``c_p``        R_P from the network between vp and vmid at 10 kHz, C_P from its admittance
                        from 1 to 30 MHz
``z_vmid``              vmid's impedance from 10 kHz to 1 GHz with bias_gen, both pumps and the
                        loop filter attached
``ring``                the ring fit below (``RingFit``)
``divider_latency_s``   from the ring crossing that clocks the first cml_div2 to the fb edge, summed
                        stage by stage on a chain driven at 3.0 GHz and released at N = 16
``reset_pulse_s``       how long both level_up outputs stay above vdd/2 when the reference and fb
                        reach the PFD together, with both pumps as the load
``leakage_a``           current drawn from v_i, held at vdd/2, with C_I isolated and pump_st
                        disabled; positive lowers v_i
``wake_restart_s``,     from the transistor wake run, ``wake.measure`` in ``python/errclk/wake.py``,
``wake_first_error_s``  or null when that module is not there
======================  =============================================================================

The pump and loop-filter decks start bias_gen with a 1e12 ohm node shunt and retry with gmin
raised to 1e-11 and 1e-10, as the pump bench does.

Ring fit
--------

The fit describes the ring's load as a conductance u and a capacitance c, both relative to band 0
at v_i = v_P = 1.65 V:

   f = 1 GHz * u / (scale c + saturation u + quadratic u^2)

   u = 1 + G + (t(x_i) + vp_ratio t(x_P)) (1 + coupling G)

   G = sum over the set bits k of conductance_k

   c = 1 + sum over the set bits k of capacitance_k + gate (x_i + vp_ratio x_P)

   t(x) = strength width (softplus((knee - x) / width) - softplus(knee / width)) + curvature x^2

with x = v - 1.65 V. The softplus term is the triode pfets' conductance, which falls linearly with
their gate voltage and fades as they near cut-off. Outside 0.9 to 2.4 V the voltages are held at the
nearer edge, and the gains there are zero. The fit weights the runs within 0.4 V of vmid twice,
starts from three knees and keeps the best, and penalises any rise of frequency with v_i or v_P on a
grid of 31 points across the window for every band. It refuses a result that still rises by more
than 0.01 % in one grid step, because a tuning gain of the wrong sign would make the model's loop
run away.

The ring runs with its replica bias, the first cml_div2 and cml_outbuf into 200 fF a side, as in
the ring bench, and each run is measured over its last two periods. The fit takes 29 runs:

* bands 0, 8 and 31 at v_i = 0.9 V, vmid - 0.35 V, vmid, vmid + 0.35 V and 2.4 V;
* bands 1, 2, 4, 5, 10, 12, 16, 18, 20 and 24 at vmid;
* band 8 at v_P = 0.9 V, vmid - 0.35 V, vmid + 0.35 V and 2.4 V.

It is then checked against runs it was not fitted on: band 13 at v_i = 0.9 V, band 27 at
v_i = 2.4 V with v_P = 0.9 V, and the band nearest 3.0 GHz with v_i and then v_P 0.1 V either
side of vmid. The bench fails when the fit misses a check run by more than 1.5 % of frequency,
less than half the smallest band step up to 4.0 GHz at any corner, or K_I or K_P from a pair of
check runs by more than 10 %, which moves the crossover and bandwidth by 10 % and the margin by
about two degrees, less than any of those rows lies from its limit in the recorded runs.
``ring_fit_error_pct`` and ``ring_gain_error_pct`` report both.

Linearised loop
---------------

``lock_point(blocks, n, band)`` finds the v_i at which the band runs at N times 125 MHz, the
static phase error at which pump_st puts no net charge on C_I in a cycle, and the v_P that
pump_prop's net current leaves across R_P. At that point the continuous open loop is

   L(s) = [ I_I (-K_I) Z_I(s) + I_P (-K_P) Z_P(s) ] exp(-s t_d) / (N s)

   Z_I = 1 / (s C_I + g_I),  Z_P = 1 / (1 / (R_P / (1 + s R_P C_P) + Z_vmid(s)) + g_P)

where I_I and I_P are the means of up and dn at the lock point, K_I and K_P the fit's gains, g the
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
``phase_good``     1 when both pulses of that pair were narrower than 1 ns, the value that the PFD
                   presents at the next reference edge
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
mean at v_i = v. ``lock_point`` and ``lock_state`` take the same options.

Rows
----

The model bench runs as ``python3 benches/loop/loop.py model``. It characterises the blocks,
writes them to ``blocks.json`` in its folder, runs the controller's RTL cold start against the
model at every N (``python/errclk/coldstart.py``) and takes the band that the cold start leaves
at each N.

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
``relock_n32_us``          error stays within 50 ps, over a run of 4 us
``st_speedup_pct``         the smaller, over N = 16 and 32, of the relock time saved against the same
                           loop with pump_st held at the current it gives at the lock point, in % of
                           the latter
``coldstart_locked``       1 when the RTL cold start locks at every N
``coldstart_us``           the slowest cold start to lock
``jitter_rms_ps``          from ``python/errclk/noise.py``
=========================  ==========================================================================

The relock case starts in lock, parks for 20 us with the controls of standby (ring, pumps and
dividers stopped, C_I isolated, PFD reset), so that v_i droops by the leakage, then wakes as the
controller does: ring_en first, the dividers on the fourth reference edge after it and the PFD,
pumps and C_I on the falling edge that follows. The first compared pair is placed at the wake
run's first error.

The jitter row is ``noise.estimate`` at the lock point of N = 24. Its other figures are printed
with the prefix ``noise_``. When the estimate's own checks refuse it, the bench says so and leaves
the jitter row out, and the missing row fails in sign-off; a simulation that fails ends the bench.

The bench also prints, for every N, the band, v_i, I_I, I_P, the zero, crossover, bandwidth and
margin, K_I and K_P of the 3.0 GHz band, the fit's checks, each measured block figure, the wake
run's restart and first error, and the CPU time of the block runs without the wake run
(``characterise_cpu_s``), of the wake run (``wake_cpu_s``), of everything up to the Blocks
(``blocks_cpu_s``) and of the whole bench (``cpu_s``).

Run as ``python3 benches/loop/loop.py loop``, the same script characterises the blocks and then
calls ``settling.loop_runs`` from ``python/errclk/settling.py``, which makes the settling run on
transistors with the behavioural oscillator and dividers and the ten cycles of the whole loop. It
prints their figures, runs the model from the same band and the same first phase error, and
prints ``step_error_pct``: the largest difference between the model's and the settling run's phase
error, pair by pair, as a share of the 0.5 ns step.

By hand, ``--corner`` picks the corner and ``--out`` the folder (by default
``build/work/model/<mode>/<corner>``). ``--blocks FILE`` reads the blocks from a JSON instead of
simulating them, and ``--wake RESTART,ERROR`` (ns) runs the relock case with a restart and first
error that you give, printed under names that end in ``_given``. Sign-off refuses both options.

What the model leaves out
-------------------------

* The PFD and level shifters have no delay of their own and no up-to-dn skew, so the model's
  static phase error comes from pump mismatch and leakage alone. The transistor loop's static error
  is judged by the loop bench.
* A pump's current follows its DC curve at once; charge sharing at its switches is left out.
* ``vint_force`` sets v_i to vmid at once, and ``prop_reset`` sets v_P to vmid at once.
* vmid is a resistor of its impedance at 1 MHz in the time domain; the linearised loop uses the
  whole measured impedance.
* The ring's frequency is held beyond 0.9 to 2.4 V, and it restarts at full frequency.
* The first fb edge after a release may come up to one ring period away from the transistors',
  because the divider's count starts at the release; the relock case takes its first error from
  the wake run instead.
* ``phase_good`` is judged from the pulse widths against 1 ns, not from the PFD's own delay cells.
* There is no noise; the jitter row comes from ``python/errclk/noise.py``.

Results
-------

The model bench was run at each corner by hand with ``make model CORNER=<corner>`` on 0b30288, with
the ring fit's step cap at 5 ps and the wake bench's power-up seed. The ss_hot and ff_cold runs are
recorded in ``doc/results/model_<corner>.txt``. The step cap went back to 10 ps afterwards, because
the fit at 5 ps moved the tt lock point to v_i 1.5585 V, from which the loop bench's settling run
found no operating point in CI; ``doc/results/model_tt.txt`` therefore keeps the tt run at 10 ps
(pm 70.1 and 71.7 deg, bandwidth 3.56 to 3.79 MHz, relock 0.39 and 0.32 us, jitter 5.72 ps). The rows come from the model, the block figures from the schematic in the
same run, and the jitter from the estimate of ``noise.py``.

=========================  ============  ============  ============  ==============
figure                     tt            ss_hot        ff_cold       limit
=========================  ============  ============  ============  ==============
``pm_n16_deg``             70.0          69.6          58.4          50 min
``pm_n32_deg``             71.7          69.6          65.7          50 min
``fc_min_mhz``             2.57          2.89          2.20          1.5 min
``fc_max_mhz``             2.78          3.14          2.37          6 max
``bw_min_mhz``             3.56          4.24          3.13          1.5 min
``bw_max_mhz``             3.78          4.69          3.42          6 max
``relock_n16_us``          0.39          0.80          0.46          1.5 max
``relock_n32_us``          0.33          0.85          0.47          1.5 max
``coldstart_locked``       1             1             1             1 min
``coldstart_us``           12.4          12.6          12.2          20 max, stretch
``st_speedup_pct``         -10.8         12.4          0             30 min, stretch
``jitter_rms_ps``          5.55          6.28          refused       8 max
``ring_fit_error_pct``     0.72          0.81          1.15          1.5 max
``ring_gain_error_pct``    2.9           7.0           1.9           10 max
``characterise_cpu_s``     129           296           159
``wake_cpu_s``             155           279           283
``cpu_s``                  335           632           512
=========================  ============  ============  ============  ==============

At 5 ps every ring run of the fit passed on its first attempt at all three corners. The wake bench at
ss_hot found no operating point from the zero start or from seeds solved at 3.3 and 3.6 V, and its
wake run came from a seed of its own power-up run; at ff_cold the band-run trio and the wake run
came from the 3.6 V seed (``doc/design_notes/corner-operating-points-level_up.rst``). The bench
prints those failures, and sign-off voids a run whose output holds one, so the ss_hot and ff_cold
figures are recorded but not signed off. At ff_cold the jitter estimate refused its kicked ring:
double kicks gave 7.2 % more or less ISF than single ones, over its 5 % check, where the run before
the step change gave 6.33 ps (ISF linearity 1.05 %). The self-tracking pump saves little or no relock time
against a constant pump at its lock-point current. A relock starts from a small error (0.47 ns at
tt, 0.58 ns at ff_cold and 2.2 ns at ss_hot in the wake runs), and by a hand estimate that moves
v_i by about a millivolt a cycle, far inside the 0.6 V over which the pump's current doubles.

Run as the loop bench at tt, the model and the settling run agree within 7.4 % of the phase step
(``step_error_pct`` in ``doc/results/loop_runs_tt.txt``). Before the level shifter was revised
they differed by 65 %, because the shifter stretched the shorter of the up and dn pulses
(``doc/design_notes/loop-proportional-charge.rst``).
