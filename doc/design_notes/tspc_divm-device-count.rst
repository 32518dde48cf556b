tspc_divm: fewer devices in the tap logic
=========================================

The whole transistor loop pays for every PSP device at every time step, and the first cut of
``tspc_divm`` held 110 of the loop's 554 MOS devices. Of these, 50 were tap logic: 26 in six
static decode gates, 12 in two gated-tap gates and 12 in the ``next_b`` gate. The cell now holds
92 MOS devices with the same ports, the same ``msel`` encoding and the same reset state.

Design
------

The next q1 is the NOR of three taps, each enabled by the modulus and two of them gated by q1:

===== ================ =============== ==========
M     q2 tap           q3 tap          q4 tap
===== ================ =============== ==========
4     on               off             off
5     on               on              off
6     while q1 is low  on              off
7     while q1 is low  on              on
8     while q1 is low  while q1 is low on
===== ================ =============== ==========

The first cut gated the q2 tap for M = 6 alone. Gating it for M = 7 and 8 as well changes no state
of their counting cycles, and every one of the 16 flop states still returns to the counting cycle
(``tests/test_tspc_taps.py`` steps this table from each state for each code). The gating and the enables then fit into the ``next_b`` gate
itself (``msel1`` and ``msel2`` in parallel for the q2 tap, ``msel2`` for the q3 tap), so only two
static gates remain: the NOR3 ``msel_zero`` and the AOI21 ``sel_q4b``. Codes 5 to 7 now divide by 7
(the first cut divided them by 8). The controller never sends them.

Attempts
--------

The TSPC bench runs every code at the check frequency, the recovery starts and a sweep at msel 2.

1. Gating taken from q1 directly, static selects on the supply side of each pull-up branch. At tt
   every code counted M + 1 at 2.2 GHz and the sweep stopped at 1.969 GHz. q1 has a deliberately
   weak 0.3 um pulldown, and with four more gates on it, it reached flop 2 too late.
2. Gating taken from ``out``, the buffered q1. The gating never starts a transition of the counting
   cycle, so its extra delay costs nothing, and the tt sweep reached 2.375 GHz. At ff_cold, msel 4
   put 1.395 V on ``next_b_p3`` against the limit of 1.386 V, because that stack node floats at the
   supply while ``out`` is high and the 1 um gating pfet couples its rising edge into it.
3. Tap pfets on the supply side and gating pfets next to ``next_b``, so that the stack nodes float
   low in the counting cycle. Without stack capacitors the start from q1..q4 = 1010 at ff_cold put
   1.448 V on ``next_b_p3``. With them the peak fell to 1.371 V, but at tt every code counted M + 1
   at 2.2 GHz and the sweep stopped at 2.000 GHz, since those capacitors now hang on ``next_b``.
4. The order of attempt 2 with 0.3 um gating pfets, which carry no pull-up that the count waits for,
   and 3 fF on ``next_b_p2`` and ``next_b_p3`` as before. This is the cell as it stands.

Result
------

These figures are from the schematic, recorded in ``doc/results/tspc_<corner>.txt`` from
``benches/tspc/tspc.py``.

=================================== =========== =========== ===========
figure                              tt          ss_hot      ff_cold
=================================== =========== =========== ===========
every code and recovery start       correct     correct     correct
check frequency of the codes        2.2 GHz     1.5 GHz     2.1 GHz
highest count frequency, msel 2     2.375 GHz   1.656 GHz   3.219 GHz
same, first cut                     2.344 GHz   1.641 GHz   not run
clk to fb delay at 0.75 GHz         192.8 ps    266.1 ps    144.8 ps
highest lv net of either cell       1.306 V     1.242 V     1.362 V
lv limit                            1.320 V     1.254 V     1.386 V
=================================== =========== =========== ===========

The first-cut sweep at tt is a run of the same bench on the first cut, and the one at ss_hot is
taken from the note on stack nodes above the supply. At tt the clk to fb delay was 198.4 ps in the first cut, so the divider latency is 5.6 ps shorter.
The latency from reset is still M clk edges for every code.
