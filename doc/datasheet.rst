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
lowest frequency, band 0, v_i 0.9-2.4 V    0.552 GHz   0.295 GHz   1.044 GHz   2.0 max       schematic   ``ring`` bench
highest frequency, band 31                 8.00 GHz    4.81 GHz    12.79 GHz   4.0 min       schematic   ``ring`` bench
band 0 at vmid                             1.01 GHz    0.565 GHz   1.74 GHz    2.0 max       schematic   ``ring`` bench
band 31 at vmid                            7.64 GHz    4.57 GHz    12.28 GHz   4.0 min       schematic   ``ring`` bench
smallest overlap of adjacent bands         70.9 %      71.3 %      70.3 %      15 % min      schematic   ``ring`` bench
K_I, K_P of the 3.0 GHz band (MHz/V)       -698, -366  -461, -235  -949, -508                schematic   ``ring`` bench
cold start locks at every N                yes         yes*        yes*        yes           model       ``model`` bench
slowest cold start                         12.4 us     12.6 us*    12.2 us*    20 us         model       ``model`` bench
highest ring frequency the dividers count  8.5 GHz     5.5 GHz     10.0 GHz    band plus     schematic   ``make divider``
                                                                               10 %
=========================================  ==========  ==========  ==========  ============  ==========  =====================

Loop dynamics
-------------

=========================================  ==========  ==========  ==========  ============  ==========  =====================
parameter                                  tt          ss_hot      ff_cold     limit         source      run
=========================================  ==========  ==========  ==========  ============  ==========  =====================
phase margin, N = 16                       70.1 deg    69.6 deg*   58.4 deg*   50 deg min    model       ``model`` bench
phase margin, N = 32                       71.7 deg    69.6 deg*   65.7 deg*   50 deg min    model       ``model`` bench
closed-loop bandwidth, lowest-highest      3.56-3.79   4.24-4.69*  3.13-3.42*  1.5-6 MHz     model       ``model`` bench
                                           MHz         MHz         MHz
crossover, lowest-highest                  2.57-2.78   2.89-3.14*  2.20-2.37*  1.5-6 MHz     model       ``model`` bench
                                           MHz         MHz         MHz
relock to 50 ps after 20 us standby,       0.39, 0.32  0.80,       0.46,       1.5 us max    model       ``model`` bench
N = 16 and 32                              us          0.85 us*    0.47 us*
integrated jitter, 10 kHz-62.5 MHz,        5.72 ps     6.28 ps*    refused     8 ps max      model       ``model`` bench
3.0 GHz
relock time saved by the self-tracking     -11.1 %     12.4 %*     0 %*        30 % min      model       ``model`` bench
pump (stretch)                                                                 (stretch)
=========================================  ==========  ==========  ==========  ============  ==========  =====================

Figures marked * are recorded but not signed off. The tt column is from the ``model`` bench in CI;
the ss_hot and ff_cold columns are from ``make model CORNER=<corner>``, run by hand on 0b30288 with
the ring fit's step at 5 ps, since set back to 10 ps (``doc/results/model_<corner>.txt``). At ss_hot the transistor wake
run found no operating point from the zero start or from seeds solved at 3.3 and 3.6 V, and ran
from a seed of its own power-up run; at ff_cold the band-run trio and the wake run found theirs only
from the 3.6 V seed. The bench prints those failures, and sign-off voids a run whose output holds
one. At ff_cold the jitter estimate refused its kicked ring (ISF of double kicks 7.2 % off single
ones, over its 5 % check). These rows stay in ``signoff/pending``.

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
locked at the end of the settling run      yes         no figure   yes         yes           schematic   ``loop`` bench
static phase error                         1.9 ps      no figure   4.3 ps      100 ps max    schematic   ``loop`` bench
model against transistors, phase step      7.4 %       no figure   no figure   20 % max      schematic   ``loop`` bench
                                                                                             and model
ten cycles: error first, last              -306, -100  no figure   no figure                 schematic   ``loop`` bench
                                           ps
power, both supplies, 200 fF a side        37.7 mW                             70 mW max     schematic   ``loop`` bench
first reference spur at 3.0 GHz            -60.2 dBc   -60.7 dBc   no figure   -30 dBc max   schematic   ``spur`` bench
=========================================  ==========  ==========  ==========  ============  ==========  =====================

At ss_hot the settling run finds no operating point from the zero start, and the run seeded from
3.3 V is aborted. At ff_cold the settling run locks, but the ten-cycle run and the spur bench's
lock deck find no operating point, so the bench stops and its ff_cold figures are not signed off.
The 4.3 ps at ff_cold is the settling run's own log line from that stopped run.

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

Open items
----------

The figures that are not met yet, the rows whose bench is not built yet and every other open item
are listed, each with its reason, in ``signoff/pending``, which CI prints on every run.
