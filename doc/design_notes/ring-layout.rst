Drawn ring_osc
==============

ring_osc is drawn by ``layout/ring_osc.py`` (``make layout``), which writes
``build/gds/ring_osc.gds``. The three stages sit side by side, 96 um apart. Each stage has its pair
and tail of kit npn13G2 cells in the middle, its emitter resistor in one bar across the stage below
them, and its two loads mirrored to either side. A load has its band pfets in one row at the top,
each above its own rsil leg, and every leg ends on the node bus under the resistor field. The node
capacitors sit above the vdd rail. The links from each stage to the next run on Metal4 above the
pairs, and the feedback pair from the last stage runs below the tails, away from the other links.
The block is 288 um by 110 um.

.. image:: ../ring_osc_layout.png
   :alt: ring_osc drawn layout, made by make layout-png

``python3 layout/floorplan.py`` prints the wire estimate of each ring node, and
``python3 layout/node_caps.py`` prints the estimate beside the wiring capacitance that Magic
extracts (``signoff extract signoff/errclk_ring.toml ring_osc``).

Node wiring
-----------

Before the layout was drawn, each ring node carried a 96 fF cap_cmim (97.3 fF with its edges) and
an 8 fF wire estimate, which together give the 105.3 fF that the band grid was designed with. The
wire estimate was then taken from the floorplan, as the length and width of every wire on the node
with the kit's Magic coefficients to substrate, and the node capacitors were first cut by that
(7.27 to 7.55 um a side).

The extraction found about 6 fF more on every node. The estimate counts only the wires themselves
to substrate, and leaves out the via pads, the resistor heads and the coupling to crossing wires.
The capacitors were therefore trimmed a second time, to the extracted figure. The table gives the
figures of the layout as drawn now.

.. list-table::
   :header-rows: 1

   * - node
     - floorplan estimate (fF)
     - extracted wiring (fF)
     - of which to other ring nodes (fF)
     - cap_cmim side (um)
   * - s1p
     - 18.9
     - 24.9
     - 2.5
     - 7.25
   * - s1n
     - 18.6
     - 24.6
     - 2.8
     - 7.26
   * - s2p
     - 19.0
     - 25.3
     - 3.5
     - 7.23
   * - s2n
     - 18.6
     - 24.6
     - 2.9
     - 7.26
   * - outp
     - 26.0
     - 31.8
     - 3.7
     - 6.95
   * - outn
     - 26.0
     - 31.3
     - 3.6
     - 6.98

The tails carry 7.3 to 7.6 fF (the schematic's estimate was 4 fF) and vtail 28 fF (12 fF). Both
were left as drawn, because neither sets the band grid.

Extracted ring against its schematic
------------------------------------

The schematic run is ``signoff sim signoff/errclk.toml ring --corner tt --schematic``, on the
schematic as it now stands (trimmed capacitors, no wire estimate). The same command without
``--schematic`` stopped at the ring bench's 20 minute limit, so the extracted figures come from
``benches/ring/ring.py --corner tt`` run with the header that signoff writes for tt and the Magic
netlist of ``signoff extract``. Frequencies are at v_i = vmid.

.. list-table::
   :header-rows: 1

   * - figure at tt
     - schematic
     - extracted layout
   * - band 0 (GHz)
     - 1.134
     - 1.024
   * - band 9 (GHz)
     - 3.394
     - 3.098
   * - band 16 (GHz)
     - 5.300
     - 4.977
   * - band 31 (GHz)
     - 8.790
     - 8.576
   * - f_low_ghz, f_high_ghz
     - 0.618, 9.201
     - 0.553, 8.996
   * - overlap_min_pct
     - 71.0
     - 70.6
   * - kvco_i_mhz_per_v, kvco_p_mhz_per_v
     - -816.6, -427.8
     - -791.3, -414.7
   * - band nearest 3.0 GHz
     - 8
     - 9
   * - single-ended swing (V)
     - 0.163 to 0.196
     - 0.154 to 0.181
   * - CPU time of the bench (s)
     - 258
     - 2258

The extracted ring runs at 0.90 to 0.98 of the schematic in every band. Its band grid lies close to
that of the first cut with its wire estimate (1.013 GHz in band 0, band 9 nearest 3.0 GHz), and its
band 31 is higher (8.58 GHz against 7.64 GHz). With the same extracted netlist, ``--quick`` runs at
the end corners gave band 0 at 1.758 GHz at ff_cold (1.738 GHz in the first cut) and band 31 at
5.11 GHz at ss_hot (4.57 GHz in the first cut), so the top-band headroom that the design review
asked for (D5) grew rather than shrank. The extracted swing is about 7 % below the schematic's,
which these runs do not explain.

Failures met while drawing
--------------------------

Feedback pair on adjacent tracks
   The first layout ran all six links on Metal4 tracks 1.5 um apart above the pairs. outp and outn
   then lay side by side for 186 um, with 9.0 fF between them, and each coupled about 5 fF to the
   s2 node of its own side. Because the two outputs swing in antiphase, that coupling loads them
   about twice as much as a capacitor to ground would. The feedback pair now runs below the tails,
   5.5 um apart, and s1n and s2n share one track. The coupling between ring nodes fell to 2.5 to
   3.7 fF a node.

Emitter resistor in segments
   The first layout folded each 47.5 um emitter resistor into five segments of 9.5 um. The extracted
   swing was then about 15 % below the schematic's (0.139 to 0.164 V at tt). The kit's rsil model
   adds the resistance of both heads to every segment, 2.25 ohm each at 2 um, so the five segments
   came to about 188 ohm against 170 ohm for one bar, and the tail current fell with it. The
   emitter resistor is now one straight bar, which raised the swing at 3 GHz by 11 % at ss_hot and
   ff_cold. The fixed loads (11 segments) and the band legs (3 segments) keep their folds, which puts
   them 3.3 % and 2.4 % above a single bar, because LVS holds the drawn length to the schematic's
   within 1 %.

Unconnected vdd rail (LVS)
   LVS found 53 nets against 52, with the bodies and sources of all 42 pfets on an unnamed well
   net. The pfet sources and the ntap row were on the Metal1 rail, while the vdd label, the
   capacitor plates and the fixed loads were on the Metal2 rail over it, with no via between the
   two. Every rail now has two rows of Via1 every 2 um.

npn13G2 pSD spacing (DRC pSD.b)
   With the npn13G2 cells 7.0 um apart, their pSD boxes were 0.30 um apart, under the 0.31 um of
   pSD.b (18 errors). The cells are now 7.1 um apart.

Capacitor trim out of step (LVS)
   After the capacitors of the layout were trimmed to the extracted wiring, LVS reported the six
   node cap_cmim areas as different from the schematic. The schematic was brought to the same
   sides, since LVS compares cap_cmim area within 1 %.

Kit traps avoided
-----------------

The pair (Nx=2) and tail (Nx=4) devices are drawn as parallel Nx=1 cells from the kit's own
``sg13g2_pr`` library, because the kit's npn generators give GDS that the rule deck refuses. The
schematic lists the same Nx=1 units. The vp pfets keep their 0.625 um fingers, which are above the
0.3 um under which the pmosHV PCell needs a 10 nm multiple to draw contacts. The rsil segments are
spaced so that their EXTBlock overlaps (EXTB.b), and the ntap row is 1 um wide (NBL.a).

Figures that moved
------------------

In CI with the drawn ring extracted (a fresh clone of c6827d9), against the first cut
with its wire estimate (``doc/results/ring_<corner>.txt``):

=========================================  ==================  ==================
figure at tt                               first cut           extracted ring
=========================================  ==================  ==================
band 0 at vmid                             1.01 GHz            1.02 GHz
band 31 at vmid                            7.64 GHz            8.63 GHz
K_I, K_P of the 3.0 GHz band               -698, -366 MHz/V    -793, -416 MHz/V
phase margin, N = 16 and 32 (model)        70.1, 71.7 deg      68.6, 72.0 deg
jitter estimate (model)                    5.72 ps             5.78 ps
static phase error (settling run)          1.9 ps              4.2 ps
=========================================  ==================  ==================

The model figures of the extracted ring come from a model bench that failed at its end
(``wake-extracted-timestep.rst``), so they are not signed off. Band 0 keeps its frequency while
band 31 runs 12 % faster, so the ring gained headroom at the top and its gains rose by 14 %.
