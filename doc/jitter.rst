Jitter estimate
===============

ngspice has no periodic noise analysis, and its devices make no noise in a transient run. The
integrated jitter of errclk is therefore an estimate, made by ``python/errclk/noise.py`` from
simulated sensitivities and simulated device noise: the ring's impulse sensitivity function (ISF)
from small charge kicks in one transient, and the noise of every block from ``.noise`` at bias
points that the block passes through in lock. Each source is carried to the 3.0 GHz output through
the linearised loop of the model at the lock point that calibration picks, and the sum is
integrated from 10 kHz to 62.5 MHz. The timing spread of a noiseless transient run is never
reported as random jitter.

The specification's row ``jitter`` holds ``model.jitter_rms_ps`` to 8 ps at every corner.

Running it
----------

Under ``signoff``, the model bench (``benches/loop/loop.py model``) calls ``noise.estimate`` at
N = 24 on the band that the RTL cold start leaves and prints ``jitter_rms_ps``. By hand, run

::

   make noise

which runs ``benches/noise/noise.py`` at tt, ss_hot and ff_cold, records each in
``doc/results/noise_<corner>.txt`` and draws ``doc/phase_noise.png`` at the corner with the most
jitter. The estimate itself is 14 runs of 160 to 180 CPU s in all, most of it the kicked ring,
and the block characterisation before it, which leaves out the transistor wake run because the
estimate takes nothing from it, takes most of a corner's time. You can run
one corner with ``python3 benches/noise/noise.py --corner ss_hot``, and ``--blocks FILE`` skips
the characterisation by reading a ``blocks.json`` that the model bench wrote.

Each estimate leaves ``estimate.json`` and ``phase_noise.csv`` (L(f) in dBc/Hz by source) in its
folder, by default ``build/work/noise/<corner>/noise``.

Sources
-------

=================  ==============================================  ================================
source             simulated as                                    enters the loop at
=================  ==============================================  ================================
``ring``           ISF from kicks, with the noise currents into    the ring phase, ``from_vco``
                   the stage nodes held along the cycle
``ring_bias``      ``.noise`` of ``ring_bias`` at ``vtail``,       the ring phase, ``from_vco``
                   times the ring's gain from its tail bias
``pump_st``        ``.noise`` of the held pump output with both    v_i, ``from_int_current``
                   sides on, less idle, with its reference's
                   noise, gated by the on time
``pump_prop``      the same at v_P                                 v_P, ``from_prop_current``
``r_p``            ``.noise`` of the loop filter alone into the    v_P, ``from_prop_current``
                   held v_P
``vmid``           ``.noise`` of ``bias_gen`` at vmid, through     v_P, ``from_prop_current``
                   R_P and C_P
``dividers_pfd``   edge jitter of the dividers, PFD and level      the reference phase,
                   shifters, sampled once a reference cycle        ``from_reference``
``reference``      assumed, see below                              ``from_reference``
=================  ==============================================  ================================

The estimate prints the jitter of each source alone (``jitter_<source>_ps``), the total
(``jitter_rms_ps``) and the total without the reference (``jitter_without_reference_ps``).

Ring
----

The kicked run is the free-running ring at the lock point's band, v_i and v_P, with
``ring_bias``, the first ``cml_div2`` and ``cml_outbuf`` into 200 fF a side, as the ring bench
drives it. It starts from the power-up with the ring's tails held off, which are enabled at the
start of the sequence, and the first kick comes 8 ns later. A B source, a measurement stimulus
outside the IP, injects 25 Gaussian charge pulses into the stage node s1p: 20 of 0.4 fC and 5 of
0.8 fC. Each kick has a slot of 6 periods. A small kick is offset into its slot by the
bit-reversed fraction of its number of periods, and every fourth is followed by a double kick at
the same offset in the next slot. The ring never runs at exactly the planned period, and the
bit-reversed order keeps the small kicks spread over the cycle when it does not. The pulses are
0.04 of a period wide (sigma). The edges of outp - outn, each placed by a cubic through the
samples around its crossing, are fitted with one line before each kick and one after it, from 2.5
periods on, and the gap between the lines at the kick gives the phase shift. The run uses 40
steps a period. ``doc/design_notes/noise-kick-shape.rst`` explains the pulse shape and
``doc/design_notes/noise-kick-phase.rst`` the plan and the crossings.

The ISF is a Fourier series of four harmonics fitted to the small kicks at their measured phases.
Four checks fail the estimate:

* coverage: no stretch of more than a quarter of the cycle may lack a small kick;
* linearity: the least-squares ratio of the double kicks' ISF to the series at their own phases
  must lie within 5 % of 1, or the kicks are not small;
* scatter: the rms difference of each double kick from the scaled series must stay below 10 % of
  the ISF's rms, or the step is too coarse for single kicks;
* settling: no edge may stray from its fit by more than 5 % of a small kick's shift, or the ring
  has not settled between kicks.

The ratio separates the kicks' nonlinearity from the numerical noise of single kicks, which has
no sign. ``isf_largest_gap``, ``isf_linearity_pct``, ``isf_scatter_pct`` and ``isf_settling_pct``
report the four.

The device noise comes from ``ring_osc`` alone, with its six stage nodes and its tail line held
by voltage sources at their values at 8 phases of an undisturbed cycle of the kicked run. The
thermal node of each HBT is held too, at its mean over that cycle, because the devices' thermal
time constant is about 15 periods (``doc/design_notes/noise-held-ring-temperature.rst``). At each
phase ``.noise`` gives the short-circuit noise current into s1p and into s1p - s1n. The noise of s1n is that of
s1p half a cycle later, and the difference gives the cross-spectrum of the two nodes. With the
ISF g(x) in rad/C, the rate of phase change has the PSD

   S_rate(f) = mean over x of [ g_p^2 S_p + g_n^2 S_n + 2 g_p g_n S_pn ] + DC terms of the excess

where the white levels S are taken at 3.0 GHz and the excess over the floor of each spectrum
converts through the mean of g times its amplitude, the ISF's DC term. The part of the excess
that both nodes share converts as one source. The three stages are taken as equal, and the
ring's open-loop phase noise is S_phi = 3 S_rate / (2 pi f)^2.

``ring_bias`` is left out of the held runs. Its noise at ``vtail`` comes from ``ring_bias`` alone,
whose tail line carries the current that the ring's tails drew in the kicked run, through 10 kohm
(``doc/design_notes/noise-tail-load.rst``). It is converted with the ring's gain from its tail
bias, which the kicked run measures by stepping a 0 V source in the tail line by 10 mV after the
last kick: S_phi = K^2 S_vtail / f^2.

Pumps, R_P and vmid
-------------------

Each block runs alone with its operating point held by bench sources. ``bias_gen`` at the lock
point's M gives the noise current of each pump reference into its diode's level and vmid's noise
voltage. Each pump runs on a noiseless current source of bias_gen's own reference current, with
its output held at the lock point's v_i or v_P and its switch gates at the level shifters'
levels. ``.noise`` gives the current noise at the held output with the pump idle and with both
sides on, referred to the reference source, so the same run gives the pump's gain from its
reference. A state's noise is the pump's own plus the reference's noise times that gain, and the
pump's noise while on is the difference of the two states. The pumps are on for the reset pulse
plus the static phase error, a share d of the reference cycle, so their white noise is weighted by
d and their slow noise by d^2, the mean of the gate squared. The idle current noise at v_i stays in
``pump_st`` at all times.

vmid's noise reaches v_P through R_P and C_P, as its voltage over
``|R_P / (1 + j w R_P C_P)|^2``. R_P's own noise is the current noise into v_P of the loop filter
alone, with v_P, vmid and cpi held, and ``r_p_over_thermal_1mhz`` gives it over 4kT/R_P at 1 MHz,
which should be near 1.

Reference
---------

The reference clock is the integrator's, not the IP's, so its phase noise is an input assumption:

==========  =============
offset      L(f)
==========  =============
1 kHz       -130 dBc/Hz
10 kHz      -140 dBc/Hz
100 kHz     -150 dBc/Hz
1 MHz up    -155 dBc/Hz
==========  =============

It is multiplied by N^2 inside the loop bandwidth. ``jitter_without_reference_ps`` leaves it out.

Dividers and PFD
----------------

Each edge on the feedback path and in the PFD is taken at its output driver, on the cell alone.
The cell's inputs and any internal nodes that set the driver's state (the master outputs of
``cml_div2``, the gates behind the coupling capacitors of ``cml_to_cmos``, the flop outputs of
``pfd``) are held at their levels just after the edge, and the output is held at the middle of its
swing. ``tspc_divm`` is held in reset, which is its state just after a rising fb. The hold source
gives the driving current I, ``.noise`` the noise current S into the node, and the rise of the
node's admittance between 1 and 10 GHz its capacitance. The next stage's input capacitance at the
same levels, from an AC run on that stage's own deck, is added to give C: ``cml_div2``'s input pair
on div1, ``cml_to_cmos``'s on div2, ``tspc_divm``'s clock on ``cml_to_cmos``, ``tspc_div2``'s clock
and the PFD's fb on ``tspc_divm``, ``level_up``'s input on the PFD, and both pumps' up gates on
``level_up``. A charge q on the node before the crossing moves the edge by
q / I, and the node collects noise for t_w = C V_swing / (2 I), so

   sigma_t^2 = stages (S / 2) t_w / I^2

The internal stages of a cell are counted at the jitter of its output driver:

================  ======  =======================================================
edge              stages  edges a reference cycle
================  ======  =======================================================
``div1``          1       1
``div2``          1       1
``cml_to_cmos``   3       1
``tspc_divm``     4       1
``pfd_rise``      6       2 (reference and feedback side)
``pfd_fall``      5       2
``level_rise``    2       2
``level_fall``    2       2
================  ======  =======================================================

The edges are sampled once a reference cycle, so their white variance spreads as
2 sigma^2 / f_ref over 0 to f_ref/2, and the input-referred phase noise is (2 pi f_ref)^2 times
the timing PSD.

Integration
-----------

The offset grid runs from 10 kHz to 62.5 MHz at 20 points a decade. The model's sampled loop is
defined below f_ref/2, so the grid ends 1e-4 short of 62.5 MHz. Between grid points each PSD is
integrated as a power law, and the jitter is sqrt(integral of S_phi) / (2 pi 3.0 GHz). L(f) is
S_phi / 2.

What the estimate leaves out
----------------------------

* The supplies are ideal, so supply and substrate noise are not in the estimate.
* The three ring stages are taken as copies of the first, and s1n as s1p half a cycle later. The
  input noise of ``cml_div2`` and ``cml_outbuf`` at outp and outn is not counted, nor is the shot
  noise of the ring tails' base current at ``vtail``.
* Each held phase is a DC operating point, so the device noise follows the node voltages but not
  their rate of change.
* The ring's HBTs are held at their mean temperature, so the slow electrothermal feedback of their
  own power is not in the ring's noise.
* The internal stages of the divider, PFD and level-shifter cells are counted at the jitter of the
  cell's output driver, which understates the smaller internal stages.
* The noise of the up and dn pumps is taken in the state with both on for the whole on time, which
  overstates the single pump that the static error leaves on.

Results
-------

The estimate at each corner, printed by the model bench in CI on a clean clone of 0f660d0, with
R_P at 2.3 kohm (design note loop-bandwidth-jitter.rst). By hand, ``python3 benches/noise/noise.py
--corner <corner> --blocks FILE`` gives the same estimate, where FILE is the ``blocks.json`` that
the model bench wrote at that corner. Every figure is a model estimate from the schematic blocks
and the extracted ring, with the reference as assumed above.

==============================  ======  ======  =======
figure                          tt      ss_hot  ff_cold
==============================  ======  ======  =======
band at N = 24                  9       16      4
closed-loop bandwidth (MHz)     4.49    4.97    3.55
``jitter_rms_ps``               6.25    7.78    6.38
without the reference (ps)      6.25    7.78    6.38
ring devices (ps)               6.12    7.52    6.31
``ring_bias`` (ps)              1.05    1.92    0.06
vmid (ps)                       0.67    0.53    0.90
``pump_st`` (ps)                0.14    0.14    0.15
``pump_prop`` (ps)              0.09    0.12    0.07
R_P (ps)                        0.09    0.07    0.10
dividers and PFD (ps)           0.09    0.15    0.05
reference, assumed (ps)         0.09    0.09    0.08
ring at the lock point (GHz)    2.990   2.998   3.000
ISF rms (rad/fC)                0.0298  0.0332  0.0293
ISF DC term (rad/fC)            0.0005  0.0036  0.0015
CPU of the estimate (s)         129     139     166
==============================  ======  ======  =======

The row's limit is 8 ps, and ss_hot meets it with 0.22 ps to spare. CI on a clean clone of
9225df9, after the dividers' reset and ``tspc_divm`` changed, gave 6.24, 7.67 and 6.39 ps at tt,
ss_hot and ff_cold,
and its breakdown has not been copied here. With R_P at 2.0 kohm the
estimate was 6.57, 8.08 and 6.77 ps (model bench on 37aa793), and the wider loop took it under the
limit. The ring's own devices set the estimate at every corner, through their white noise (10.1 to
11.4 pA/sqrt(Hz) into each stage node) above the loop bandwidth. At ff_cold the ring's frequency
moves little with its tail bias (0.22 MHz/mV against 2.4 to 2.6 MHz/mV at the other corners), so
``ring_bias`` adds almost nothing there. ``doc/phase_noise.png`` was drawn by
``scripts/plot_phase_noise.py`` from ``make model CORNER=ss_hot`` on 45dad9d, whose estimate equals
the ss_hot column of this table.

.. image:: phase_noise.png
