errclk datasheet
================

errclk is a forwarded-clock PLL for the transmit side of a die-to-die link on IHP SG13G2. It
multiplies a 125 MHz reference by N = 16 to 32, in steps of 4, to 2.0 to 4.0 GHz, and drives a
differential CML output into 200 fF per side. A band search picks one of 32 ring bands at cold
start, and a standby state holds the band and the integral voltage so that the loop relocks
quickly on wake.

Every figure below names its source. "Model" is the sampled loop model fitted to the blocks that
the same run simulated at that corner. "Schematic" is a simulation of the hand-written transistor
netlists with the kit's junction areas and estimated wire capacitance. "Extracted" marks a run that
holds ring_osc, the one drawn block, whose extracted layout it simulates beside the schematics of
the other blocks; a model figure of such a run rests on the extracted ring too. "Layout" is the
controller's routed layout in the stock OpenROAD flow. The run that made each figure is named in
the last column, and its full output is in ``doc/results/``, one file a bench and corner.

Operating conditions
--------------------

===================  ==============================  =====================================
parameter            value                           note
===================  ==============================  =====================================
analog supply        3.3 V +/- 5 %                   sg13_hv and npn13G2
logic supply         1.2 V +/- 5 %                   sg13_lv, PFD, TSPC dividers, logic
temperature          -40 to 125 C
reference            125 MHz                         CMOS at 1.2 V
divide ratio N       16, 20, 24, 28, 32              2.0 to 4.0 GHz in 500 MHz steps
output load          200 fF per side                 differential CML
===================  ==============================  =====================================

The corners are tt (3.3 V, 1.2 V, 27 C), ss_hot (slow devices and passives, 3.135 V, 1.14 V,
125 C) and ff_cold (fast devices and passives, 3.465 V, 1.26 V, -40 C).

Frequency and calibration
-------------------------

=========================================  ==========  ==========  ==========  ============  ==========  =====================
parameter                                  tt          ss_hot      ff_cold     limit         source      run
=========================================  ==========  ==========  ==========  ============  ==========  =====================
lowest frequency, band 0, v_i 0.9-2.4 V    0.548 GHz   0.292 GHz   1.031 GHz   2.0 max       extracted   ``ring`` bench
highest frequency, band 31                 9.01 GHz    5.39 GHz    14.41 GHz   4.0 min       extracted   ``ring`` bench
band 0 at vmid                             1.02 GHz    0.566 GHz   1.74 GHz    2.0 max       extracted   ``ring`` bench
band 31 at vmid                            8.63 GHz    5.12 GHz    13.90 GHz   4.0 min       extracted   ``ring`` bench
smallest overlap of adjacent bands         69.7 %      73.0 %      67.4 %      15 % min      extracted   ``ring`` bench
K_I, K_P of the 3.0 GHz band (MHz/V)       -793, -416  -563, -287  -1022,                    extracted   ``ring`` bench
                                                                    -545
cold start locks at every N                yes+        yes*        yes*        yes           model       ``model`` bench
slowest cold start                         12.4 us+    12.6 us*    12.2 us*    20 us         model       ``model`` bench
highest ring frequency the dividers count  8.5 GHz     5.5 GHz     10.0 GHz    band plus     schematic   ``make divider``
                                                                               10 %
=========================================  ==========  ==========  ==========  ============  ==========  =====================

Loop dynamics
-------------

=========================================  ==========  ==========  ==========  ============  ==========  =====================
parameter                                  tt          ss_hot      ff_cold     limit         source      run
=========================================  ==========  ==========  ==========  ============  ==========  =====================
phase margin, N = 16                       68.6 deg+   69.6 deg*   58.4 deg*   50 deg min    model       ``model`` bench
phase margin, N = 32                       72.0 deg+   69.6 deg*   65.7 deg*   50 deg min    model       ``model`` bench
closed-loop bandwidth, lowest-highest      3.92-4.42+  4.24-4.69*  3.13-3.42*  1.5-6 MHz     model       ``model`` bench
                                           MHz         MHz         MHz
crossover, lowest-highest                  2.77-3.19+  2.89-3.14*  2.20-2.37*  1.5-6 MHz     model       ``model`` bench
                                           MHz         MHz         MHz
relock to 50 ps after 20 us standby,       no figure   0.80,       0.46,       1.5 us max    model       ``model`` bench
N = 16 and 32                                          0.85 us*    0.47 us*
integrated jitter, 10 kHz-62.5 MHz,        5.78 ps+    6.28 ps*    refused     8 ps max      model       ``model`` bench
3.0 GHz
relock time saved by the self-tracking     no figure   12.4 %*     0 %*        30 % min      model       ``model`` bench
pump (stretch)                                                                 (stretch)
=========================================  ==========  ==========  ==========  ============  ==========  =====================

The ring rows come from the extracted ring in CI on a fresh clone of c6827d9. Figures marked + were printed at tt
by the ``model`` bench of that run on the extracted ring, which then failed because its transistor
wake run stopped with a time-step failure in bias_gen after 33 ns, so they are not signed off and
the relock rows have no figure. Against the first cut, the extracted ring moved K_I and K_P of the
3.0 GHz band from -698 and -366 to -793 and -416 MHz/V at tt (+14 %), and the jitter estimate
from 5.72 to 5.78 ps. At ss_hot and ff_cold the model's ring fit misses its own checks on the
extracted ring (the gain of the 3.0 GHz band 11.5 % off at ss_hot, over 10 %; a check run 1.53 %
off at ff_cold, over 1.5 %), so the model bench stops there. Figures marked * come from the
first-cut schematic (``make model CORNER=<corner>`` by hand on 0b30288, ``doc/results/model_<corner>.txt``)
and are not signed off. These rows stay in ``signoff/pending``.

Lock on transistors
-------------------

The loop bench judges the loop on transistors in two runs at N = 24 (3.0 GHz). The settling run
has the PFD, the level shifters, both pumps, bias_gen and the loop filter on transistors, with a
behavioural oscillator and dividers fitted to their benches at the corner, and starts from a
500 ps phase step. The ten-cycle run has every block on transistors, starts near lock with a
300 ps error, and shows the right count and a correction of the right sign. Both are described in
``doc/loop_bench.rst``.

=========================================  ==========  ==========  ==========  ============  ==========  =====================
parameter                                  tt          ss_hot      ff_cold     limit         source      run
=========================================  ==========  ==========  ==========  ============  ==========  =====================
locked at the end of the settling run      yes         no figure   no figure   yes           extracted   ``loop`` bench
static phase error                         4.2 ps      no figure   no figure   100 ps max    extracted   ``loop`` bench
model against transistors, phase step      7.2 %       no figure   no figure   20 % max      extracted   ``loop`` bench
                                                                                             and model
ten cycles: first error                    -305 ps     no figure   no figure                 extracted   ``loop`` bench
power, both supplies, 200 fF a side        37.3 mW                             70 mW max     extracted   ``loop`` bench
first reference spur at 3.0 GHz            -59.9 dBc   -58.9 dBc   no figure   -30 dBc max   extracted   ``spur`` bench
=========================================  ==========  ==========  ==========  ============  ==========  =====================

The tt column of the loop rows comes from CI on a fresh clone of c6827d9, with the drawn ring
extracted. Both transistor runs at tt found
their operating point only from a preset moved by a fraction of a millivolt
(``doc/design_notes/corner-operating-points-level_up.rst``). At ss_hot and ff_cold the model's ring
fit misses its own checks on the extracted ring, so the loop bench stops before its runs; on the
first-cut schematic the ten-cycle decks there found no operating point. At ff_cold the spur
bench's vmid deck finds no operating point. These rows stay in ``signoff/pending``.

Charge pumps
------------

=========================================  ==========  ==========  ==========  ============  ==========  =====================
parameter                                  tt          ss_hot      ff_cold     limit         source      run
=========================================  ==========  ==========  ==========  ============  ==========  =====================
up/down mismatch, either pump, no          0.35 %      0.62 %      0.24 %      5 % max       schematic   ``pump`` bench
device mismatch
up/down mismatch, worst of 20 mismatch     3.03 %                              5 % max       schematic   ``pump`` bench
samples
self-tracking pump current minimum         1.644 V     1.595 V     1.698 V     1.2-2.1 V     schematic   ``pump`` bench
current 0.6 V from the minimum, over       2.14        1.64        2.75        1.5 min       schematic   ``pump`` bench
the minimum
=========================================  ==========  ==========  ==========  ============  ==========  =====================

Start-up and level shifting
---------------------------

=========================================  ==========  ==========  ==========  ============  ==========  =====================
parameter                                  tt          ss_hot      ff_cold     limit         source      run
=========================================  ==========  ==========  ==========  ============  ==========  =====================
worst bias current error 3 us after the    0.079 %     0.328 %     0.108 %     5 % max       schematic   ``startup`` bench
supply ramp                                                                    (project)
up-to-dn delay difference of the level     5.0 ps      12.1 ps     7.4 ps      20 ps max     schematic   ``level_up`` bench
shifters                                                                       (project)
output width difference over input width    1.018       1.040       1.004                     schematic   ``level_up`` bench
difference, worst of up and dn
=========================================  ==========  ==========  ==========  ============  ==========  =====================

Controller
----------

===========================================  ======================  ============  ==========  =====================
parameter                                    value                   limit         source      run
===========================================  ======================  ============  ==========  =====================
failed checks of the logic bench             0 of 23 cases           0             model       ``logic`` bench
reference that no band fits is flagged       yes                     yes           model       ``logic`` bench
outputs unknown after reset                  0                       0             RTL         ``logic`` bench
setup and hold slack, slow corner            1.281 ns, 0.302 ns      0 min         layout      ``flow`` bench
setup and hold slack, fast corner            1.580 ns, 0.117 ns      0 min         layout      ``flow`` bench
routing and antenna violations               0                       0             layout      ``flow`` bench
===========================================  ======================  ============  ==========  =====================

Drawn ring
----------

ring_osc is drawn by ``layout/ring_osc.py`` (``make layout``), 288 um by 110 um (31680 um2), with
1437 fF of extracted wiring capacitance in all (``signoff run signoff/errclk_ring.toml``: DRC
clean in the kit's deck, LVS matched with 115 devices and 12 ports). Each ring node's cap_cmim
was trimmed by its extracted wiring (24.6 to 31.8 fF a node). Against its own schematic, which no
longer carries a wire estimate, the extracted ring runs at 0.90 in band 0 and 0.97 to 0.98 in
band 31 at every corner (``make ring-ratio``, ``doc/results/ring_ratio_<corner>.txt``).

=========================================  ==========  ==========  ==========  ============  ==========  =====================
parameter                                  tt          ss_hot      ff_cold     limit         source      run
=========================================  ==========  ==========  ==========  ============  ==========  =====================
band 31, v_i and v_p at vdd/2              8.59 GHz    5.17 GHz    13.7 GHz    4.0 GHz min   extracted   ``ring_drawn`` bench
=========================================  ==========  ==========  ==========  ============  ==========  =====================

.. image:: ring_osc_layout.png

Open items
----------

The figures that are not met yet, the rows whose bench is not built yet and every other open item
are listed, each with its reason, in ``signoff/pending``, which CI prints on every run.
