errclk datasheet
================

errclk is a forwarded-clock PLL for the transmit side of a die-to-die link on IHP SG13G2. It
multiplies a 125 MHz reference by N = 16, 20, 24, 28 or 32 to 2.0 to 4.0 GHz and drives a
differential CML clock into 200 fF per side. The IP is made of two parts that you connect to each
other. The analog top level ``errclk`` (``spice/errclk.spice``) holds the loop, and the controller
``errclk_ctrl`` (synthesisable SystemVerilog in ``rtl/``) calibrates the oscillator's band, detects
lock and parks the loop in standby.

Function
--------

::

    ref ─►┌─────┐ up,dn ┌────────┐   ┌─────────┐ vp ┌─────────────┐   ┌──────────┐
          │ pfd ├──────►│level_up├─┬►│pump_prop├───►│             │   │cml_outbuf├─► outp/outn
    fb ──►└─────┘ 1.2 V └────────┘ │ └─────────┘    │  ring_osc   ├─┬►└──────────┘  200 fF each
     ▲                 3.3 V       └►┌─────────┐ vi │  3 stages   │ │
     │                               │ pump_st ├─┬─►│  32 bands   │ │
     │                               └─────────┘ │  └──────▲──────┘ │
     │                          loop_filter: C_I ┘  ring_bias (replica)
     │   ┌──────────┐   ┌───────────┐   ┌────────┐   ┌────────┐     │
     └───┤tspc_divm │◄──┤cml_to_cmos│◄──┤cml_div2│◄──┤cml_div2│◄────┘
    fb   │ ÷4..÷8   │   └───────────┘   └────────┘   └────────┘
         └────┬─────┘
              └► tspc_div2 ─► fb2 (band counter)

The PFD compares ``ref`` with the feedback clock ``fb``, and its up and dn pulses are shifted from
1.2 V to 3.3 V by ``level_up`` before they reach two charge pumps. The proportional pump
``pump_prop`` drives v_p through R_P and C_P to vmid. The integral pump ``pump_st`` charges C_I,
which holds v_i. pump_st is self-tracking and needs no amplifier. Its current is lowest at vmid and
grows with the square of the distance from it, so the loop widens during acquisition and relock and
is narrowest in lock, where calibration leaves v_i near vmid.

The oscillator ``ring_osc`` is a three-stage CML ring on npn13G2. v_i and v_p tune it through
triode pfet loads, and both tuning gains are negative, so a higher control voltage slows the ring.
Five band bits switch rsil load legs and give 32 bands, and the band code counts up with frequency.
``ring_bias`` is a replica half-stage that biases the ring's tails. Two HBT divide-by-2 stages
(``cml_div2``), ``cml_to_cmos`` and a TSPC divide-by-M (``tspc_divm``, M = N/4) close the loop, and
``tspc_div2`` halves fb into fb2 for the controller's band counter. ``cml_outbuf`` buffers the ring
to ``outp`` and ``outn``. ``bias_gen`` sources the two pump references of M x 10 uA each and vmid at
vdd/2. The analog blocks run from ``vdd`` (3.3 V), and the PFD, the TSPC dividers and the
controller from ``vdd_logic`` (1.2 V). Every block, its ports and its encodings are described in
``doc/blocks.rst``.

The controller runs on the reference clock. At start-up it forces v_i to vmid, counts fb2 against
the reference to find the band whose frequency at vmid is nearest N x 125 MHz, and closes the loop
on a reference edge. It then watches ``phase_good`` from the PFD and the fb2 count to detect lock
and loss of lock, and it recalibrates when N is written or lock is lost. In standby it stops the
ring, the dividers and the pumps and holds the band and the voltage on C_I, so the loop relocks on
wake without a new calibration. The controller is described in ``doc/controller.rst`` and the loop
model in ``doc/model.rst``.

Pins
----

These are the pins that you connect to the link and to the chip's supplies.

====================  ======  ==============  ============================================================
pin                   dir     domain          description
====================  ======  ==============  ============================================================
``ref``               in      1.2 V           125 MHz reference into the PFD, CMOS
``clk_ref``           in      1.2 V           controller clock, the same 125 MHz reference as ``ref``
``rst_n``             in      1.2 V, async    controller reset, active low, released inside on a
                                              ``clk_ref`` edge through two flops
``standby``           in      1.2 V, async    park request, synchronised to ``clk_ref`` by two flops
``bus_addr[2:0]``     in      1.2 V, clk_ref  register address
``bus_wdata[7:0]``    in      1.2 V, clk_ref  write data
``bus_write``         in      1.2 V, clk_ref  write strobe, taken on the rising edge of ``clk_ref``
``bus_rdata[7:0]``    out     1.2 V, clk_ref  read data of the register at ``bus_addr``, combinational
``locked``            out     1.2 V, clk_ref  lock detected
``cal_fail``          out     1.2 V, clk_ref  calibration ended without lock, the loop is open
``outp``, ``outn``    out     3.3 V           differential CML clock at N x 125 MHz, 200 fF per side
``vdd``               supply  3.3 V           analog supply
``vdd_logic``         supply  1.2 V           supply of the PFD, the TSPC dividers and the controller
``vss``               supply                  ground of both supplies
====================  ======  ==============  ============================================================

The controller and the analog top level are joined by the pins below, every one at 1.2 V. Connect
them by name. Inside ``errclk`` every control that reaches a 3.3 V block passes a ``level_up``, so
you need no level shifter of your own. ``div_rst_n`` is the exception. It drives the sg13_lv tail
switches of both ``cml_div2`` stages and the TSPC dividers directly, so the dividers leave reset
with no level shifter in the path, and it must come from the 1.2 V domain.

=================  =================  ==========  ================================================
``errclk``         ``errclk_ctrl``    driven by   meaning
=================  =================  ==========  ================================================
``fb2``            ``fb2``            errclk      fb divided by 2, counted by the controller
``phase_good``     ``phase_good``     errclk      phase error inside the PFD's window, sampled on
                                                  each rising edge of ``clk_ref``
``band0..band4``   ``band[4:0]``      controller  band code, counting up with frequency
``msel0..msel2``   ``msel[2:0]``      controller  M - 4, for ``tspc_divm`` and ``bias_gen``
``ring_en``        ``ring_en``        controller  ring running
``div_rst_n``      ``div_rst_n``      controller  dividers out of reset
``vint_force``     ``vint_force``     controller  v_i forced to vmid
``prop_reset``     ``prop_reset``     controller  v_p reset to vmid
``pfd_rst``        ``pfd_rst``        controller  PFD held in reset, from a falling-edge register
``pump_en``        ``pump_en``        controller  pumps steered to their outputs, from a
                                                  falling-edge register
``int_iso``        ``int_iso``        controller  C_I isolated from ``pump_st``, from a
                                                  falling-edge register
=================  =================  ==========  ================================================

Registers
---------

The register bus is synchronous to ``clk_ref``. Drive ``bus_addr``, ``bus_wdata`` and
``bus_write`` for one cycle, and the register takes them on the rising edge. ``bus_rdata`` shows
the register at ``bus_addr`` without a clock. Because the reset is released through two flops,
a write in the first two rising edges after ``rst_n`` rises is lost.

=======  ============  ====  ===============  ======  =====  ==================================================
address  register      bits  field            access  reset  meaning
=======  ============  ====  ===============  ======  =====  ==================================================
0        CONTROL       0     ``recal``        w       0      write 1 to start a recalibration, reads 0
0        CONTROL       1     ``override``     rw      0      calibrate with the BAND register's code instead
                                                             of searching
1        NSEL          5:0   ``n``            rw      24     N. Only 16, 20, 24, 28 and 32 are taken, and
                                                             each taken write starts a recalibration. Other
                                                             values are ignored
2        BAND          4:0   ``band``         rw      16     a write sets the override code, a read returns
                                                             the ``band`` output
3        STATUS        0     ``locked``       r       0      the ``locked`` output is high
3        STATUS        1     ``cal_fail``     r       0      the ``cal_fail`` output is high
3        STATUS        2     ``calibrating``  r       0      a calibration runs, from the settle step to the
                                                             loop closing
3        STATUS        3     ``end_band``     r       0      the last search ended at band 0 or 31 with its
                                                             count on the wrong side of W/2
3        STATUS        4     ``parked``       r       0      standby holds the loop, until the dividers leave
                                                             reset on wake
3        STATUS        5     ``n_pending``    r       0      a write of N waits for its recalibration
3        STATUS        6     ``timeout``      r, w1c  0      sticky, a count window read zero because fb2 gave
                                                             no count. Write 1 to clear it
4        COUNT_LOW     7:0   ``count``        r       0      bits 7:0 of the last window count
5        COUNT_HIGH    1:0   ``count``        r       0      bits 9:8 of the last window count
6        MSEL          2:0   ``msel``         r       2      the ``msel`` output, M - 4
=======  ============  ====  ===============  ======  =====  ==================================================

Bits not listed read 0, and so does address 7. The reset values are those of ``rtl/reg_block.sv``
and ``rtl/startup_seq.sv``. The override code written to BAND cannot be read back, because a read
of BAND returns the band in use.

Operating modes
---------------

Every duration below is counted in reference cycles of 8 ns and comes from the RTL
(``rtl/startup_seq.sv``, ``rtl/band_search.sv``, ``rtl/lock_detect.sv``, ``rtl/standby_ctrl.sv``,
``rtl/fb2_counter.sv``) as described in ``doc/controller.rst``.

Calibration and lock
~~~~~~~~~~~~~~~~~~~~

After reset the ring is stopped, the dividers and the PFD are in reset, the pumps are off, C_I is
isolated, and v_i and v_p are held at vmid. N takes its reset value of 24 and the band starts at
16. The controller then runs these steps without any write from the link.

=================  =================================  ==================================================
step               duration                           what happens
=================  =================================  ==================================================
bias               64 cycles                          the bias currents settle, everything else is held
ring start         4 cycles                           ``ring_en`` rises, the dividers stay in reset
settle             16 cycles                          the dividers run and v_i is forced to vmid
band search        5 trials of about 280 cycles,      one band bit a trial from the top, starting at
                   and one more when every trial      band 16, each trial a count of fb2 over 256
                   was too fast                       cycles. The extra trial counts band 0
band centring      none                               the search's own counts decide
loop close         2 cycles                           the dividers restart on reference edge t0, and
                                                      the PFD, pumps and C_I on the falling edge after it
acquisition        up to 16 lock windows              ``locked`` rises, or ``cal_fail`` is set
                   (1024 cycles)
=================  =================================  ==================================================

fb2 runs at the ring frequency over 2N, so a band at the target frequency counts 128 in a 256-cycle
window. A count above 128 clears the band bit under trial. Centring compares the band found with
its upper neighbour and keeps the one whose count lies nearer 128, so that v_i settles nearest the
pump_st current minimum. ``STATUS.calibrating`` is set from the settle step to the loop closing,
and ``COUNT_LOW`` and ``COUNT_HIGH`` hold the last window's count. Note that ``outp`` and ``outn``
are not gated. They carry the ring from the ring start on, at each trial band's frequency during
the search, so the clock is valid only while ``locked`` is high. The slowest cold start to lock is
given in the Frequency and calibration table below.

``locked`` rises on the 64th consecutive rising edge of ``clk_ref`` that samples ``phase_good``
high. The PFD clears ``phase_good`` when fb lags or leads the reference by more than its
thresholds, which lie between 0.485 ns (fb lagging, ff_cold) and 0.985 ns (fb leading, ss_hot) in
the pfd bench (schematic, ``doc/results/pfd_<corner>.txt``). The band is not changed while the loop
is locked, because the controller has no input that senses v_i.

A write of 1 to ``CONTROL.override`` makes every following calibration skip the search and use
the code written to BAND.

Loss of lock and recalibration
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Once locked, the controller counts fb2 in windows of 64 cycles, where 32 counts are expected, and
adds each difference to a slip accumulator. ``locked`` falls when the accumulator reaches 2 in
either direction, or on the 8th consecutive edge that samples ``phase_good`` low. If fb2 gives no
count within 48 cycles of a request, the window counts as zero and ``STATUS.timeout`` is set, so a
stopped ring or divider reads as a slip of 32 in lock and as a slow band in the search.

A loss of lock starts a recalibration at once. So does a taken write of NSEL or a write of 1 to
``CONTROL.recal``. ``locked`` and ``cal_fail`` are cleared, ``msel`` takes the new N, the loop is
opened with v_i forced to vmid, and the sequence runs from the settle step (16 cycles, the search,
2 cycles to close and up to 1024 cycles of acquisition). A write of N made during the bias and ring
start steps waits in ``STATUS.n_pending`` and is taken when the settle step begins.

End band, no fit and cal_fail
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

When the search ends at band 31 with its count below 128, or at band 0 with its count above 128,
``STATUS.end_band`` is set and the loop is closed anyway, because the band's v_i window reaches past
vmid. Every calibration, at an end band or not, must reach lock within 16 lock windows
(1024 cycles) of the loop closing. If it does not, ``cal_fail`` rises, the pumps are turned off,
the PFD is reset and v_i is forced to vmid again. ``locked`` stays low. A reference that no band
fits ends this way, and so do a dead pump and a stopped fb2 (logic bench cases ``no_fit``,
``dead_pump`` and ``stopped_fb2_search``, ``doc/controller.rst``). The controller does not retry by
itself. You must write N or ``CONTROL.recal`` to start a new calibration.

Standby and wake
~~~~~~~~~~~~~~~~

``standby`` is a level. The controller parks the loop after two synchroniser flops and wakes it
after two more once ``standby`` falls.

=================================  ================================================================
edge                               action
=================================  ================================================================
rising edge e, after the two       the loop parks, ``STATUS.parked`` is set and lock detection
synchroniser flops                 freezes
falling edge after e               ``pump_en`` falls, ``int_iso`` and ``pfd_rst`` rise
rising edge e + 1                  ``ring_en`` and ``div_rst_n`` fall, the ring stops
while parked                       ``band``, ``msel``, ``vint_force`` and ``prop_reset`` hold, and
                                   C_I keeps its voltage
rising edge w, after the two       ``ring_en`` rises, while the pumps' bias has kept running
synchroniser flops on wake
rising edge t0 = w + 4             ``div_rst_n`` rises, ``STATUS.parked`` clears and lock detection
                                   runs again
falling edge after t0              ``pfd_rst`` falls, ``pump_en`` rises, ``int_iso`` falls
=================================  ================================================================

In the wake runs at tt, ss_hot and ff_cold, at N = 16, 24 and 32, both phase_good samples that
each run reads after the release stayed high, and in the relock runs against the model lock was
held, so ``locked`` stays high through a plain standby and wake and no recalibration follows (Loop
dynamics). Each corner and N was run at one phase of the ring, and the first error bounded over
every phase lies inside the window by at least 17.6 ps, at ff_cold, N = 32. The wake has not been
run at ss_cold, where runs of the divider chain alone, before the present ``tspc_divm``, put the
first compare at N = 32 up to about 0.2 ns past the window. The outputs stop while
the ring is stopped. v_i droops by C_I's leakage while the loop is parked, and the relock rows of
the Loop dynamics table are taken after 20 us of standby.
A standby during calibration stops it, and the calibration starts again from the settle step after
the wake.

A write of N in standby is taken by NSEL and flagged in ``STATUS.n_pending``, but ``msel`` holds.
On wake ``msel`` changes one cycle after ``ring_en`` rises, while the dividers are still in reset,
and a recalibration follows with the loop open.

Electrical characteristics
--------------------------

Unless a row says otherwise, every figure below was printed by CI on a clean clone of 0f660d0,
which signed off both configurations (``SIGNOFF PASS``). The Loop dynamics table is the model
bench's in CI on a clean clone of 9225df9, after the dividers' reset and ``tspc_divm`` changed
(``README.md``, Results), and the other tables have not been taken again since those changes. The source column says where each
figure comes from. "Model" is the sampled loop model fitted to the blocks that the same bench
simulated at that corner, with the extracted ring. "Schematic" is a simulation of the
hand-written transistor netlists with the kit's junction areas and estimated wire capacitance.
"Extracted" marks a run that holds ring_osc, the one drawn block, whose extracted layout it
simulates beside the schematics of the other blocks. "Layout" is the controller's routed layout
in the stock OpenROAD flow. The run column names the bench, and the make targets that CI does not
run record their output in ``doc/results/``, one file a bench and corner.

Operating conditions
~~~~~~~~~~~~~~~~~~~~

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
~~~~~~~~~~~~~~~~~~~~~~~~~

=========================================  ==========  ==========  ==========  ============  ==========  ======================
parameter                                  tt          ss_hot      ff_cold     limit         source      run
=========================================  ==========  ==========  ==========  ============  ==========  ======================
lowest frequency, band 0, v_i 0.9-2.4 V    0.547 GHz   0.307 GHz   0.996 GHz   2.0 max       extracted   ``ring`` bench
highest frequency, band 31                 9.01 GHz    5.42 GHz    14.38 GHz   4.0 min       extracted   ``ring`` bench
band 0 at vmid                             1.02 GHz    0.613 GHz   1.63 GHz    2.0 max       extracted   ``ring`` bench
band 31 at vmid                            8.59 GHz    5.18 GHz    13.71 GHz   4.0 min       extracted   ``ring`` bench
smallest overlap of adjacent bands         70.2 %      72.7 %      67.4 %      15 % min      extracted   ``ring`` bench
band nearest 3.0 GHz at vmid               9           16          4                         extracted   ``ring`` bench
K_I, K_P of that band (MHz/V)              -791, -414  -527, -268  -1042,                    extracted   ``ring`` bench
                                                                   -556
single-ended ring swing at vmid            0.149-      0.137-      0.154-                    extracted   ``ring`` bench
                                           0.179 V     0.171 V     0.187 V
cold start locks at every N                yes         yes         yes         yes           model       ``model`` bench
slowest cold start                         12.4 us     12.6 us     12.3 us     20 us max     model       ``model`` bench
                                                                               (stretch)
highest ring frequency the dividers count  8.50 GHz    5.68 GHz    10.0 GHz    band 31 plus  schematic   ``make divider``
                                                                               10 %
=========================================  ==========  ==========  ==========  ============  ==========  ======================

The divider row comes from ``make divider`` (``doc/results/divider_chain_<corner>.txt``), which
CI does not run. It misses its check at tt, where band 31 at vmid needs 9.44 GHz, and it is
listed in ``signoff/pending``. Band search visits band 31 only for references beyond the top of
the range.

Loop dynamics
~~~~~~~~~~~~~

=========================================  ==========  ==========  ==========  ============  ==========  ======================
parameter                                  tt          ss_hot      ff_cold     limit         source      run
=========================================  ==========  ==========  ==========  ============  ==========  ======================
phase margin, N = 16                       68.8 deg    65.4 deg    62.6 deg    50 deg min    model       ``model`` bench
phase margin, N = 32                       71.0 deg    65.8 deg    64.9 deg    50 deg min    model       ``model`` bench
closed-loop bandwidth, lowest-highest      4.32-5.20   4.77-5.68   3.55-4.26   1.5-6 MHz     model       ``model`` bench
                                           MHz         MHz         MHz
crossover, lowest-highest                  3.06-3.64   3.13-3.63   2.49-2.98   1.5-6 MHz     model       ``model`` bench
                                           MHz         MHz         MHz
relock to 50 ps after 20 us standby,       0.13,       0.32,       0.43,       1.5 us max    model       ``model`` bench
N = 16 and 32, lock detection in the loop  0.14 us     0.17 us     0.37 us
first phase error on wake, bounded over    535 ps      886 ps      467 ps      1200 ps max   schematic   ``model`` bench,
the ring's phase, N = 16, 24 and 32                                                          and         wake runs
                                                                                             extracted
margin of that error inside the PFD's      120.3 ps    68.9 ps     17.6 ps     0 ps min      schematic   ``model`` bench,
phase-good window                                                                            and         wake runs
                                                                                             extracted
longest run of low phase_good samples      0           0           0           0 max         schematic   ``model`` bench,
after a wake, N = 16, 24 and 32                                                              and         wake runs
                                                                                             extracted
integrated jitter, 10 kHz-62.5 MHz,        6.24 ps     7.67 ps     6.39 ps     8 ps max      model       ``model`` bench
3.0 GHz                                                                                      estimate
relock time saved by the self-tracking     0.0 %       4.4 %       0.0 %        30 % min      model       ``model`` bench
pump                                                                           (stretch)
=========================================  ==========  ==========  ==========  ============  ==========  ======================

The wake rows come from wake runs at N = 16, 24 and 32, in which ring_bias, the ring, the
dividers, the PFD and both pumps run on transistors, with the HBTs of the dividers and the output
buffer at the ambient temperature (``doc/model.rst``). Each run reads the first error at one phase
of the ring at the dividers' release and bounds it over every phase. The bound is late-limited at
N = 32 at every corner, and at ff_cold it lies 17.6 ps inside the PFD's late threshold of 485 ps.
The relock rows run the controller
RTL against the model from both bounds of the first error at the same N, with lock detection in the
loop, so a loss of lock and its recalibration would count in the relock time. The jitter is an estimate that combines the
ring's impulse sensitivity with device noise from ``.noise`` (``doc/jitter.rst``). It meets its
limit at ss_hot with 0.33 ps to spare, after R_P was raised from 2.0 to 2.3 kohm to widen the loop
(``doc/design_notes/loop-bandwidth-jitter.rst``). The stretch row on the self-tracking pump is
missed at every corner. A relock starts from an error under 1 ns, which moves v_i far less than
the 0.6 V over which the self-tracking current doubles, so both pumps settle alike.

Lock on transistors
~~~~~~~~~~~~~~~~~~~

The loop bench judges the loop on transistors in two runs at N = 24 (3.0 GHz). Both start by a
power-up from zero supplies. The settling run has the PFD, the level shifters, both pumps,
bias_gen and the loop filter on transistors, with a behavioural oscillator and dividers fitted to
the extracted ring and the divider benches at the corner, and starts from a 500 ps phase step. The
ten-cycle run has every block on transistors with the extracted ring, starts near lock with a
300 ps error, and shows the right count and a correction of the right sign. Both are described in
``doc/loop_bench.rst``. The static phase error row that sign-off holds to its limit is the settling
run's, whose fb edge comes from the behavioural dividers. The whole loop on transistors
(``make loop``, 0.6 us, ``doc/results/loop_<corner>.txt`` on dc77e73) gives 29.6 ps at tt and
14.2 ps at ff_cold, and at ss_hot its error was still falling through 53 ps when the run ended.

=========================================  ==========  ==========  ==========  ============  ==========  ======================
parameter                                  tt          ss_hot      ff_cold     limit         source      run
=========================================  ==========  ==========  ==========  ============  ==========  ======================
locked at the end of the settling run      yes         yes         yes         yes           extracted   ``loop`` bench
static phase error, settling run with a    6.4 ps      21.3 ps     1.1 ps      100 ps max    extracted   ``loop`` bench
behavioural oscillator and dividers                                                          through
                                                                                             the fit
static phase error, whole transistor loop  29.6 ps     not         14.2 ps                   extracted   ``make loop``
of 0.6 us                                              settled
model against transistors, phase step      4.1 %       4.1 %       7.9 %       20 % max      extracted   ``loop`` bench
                                                                                             and model
largest vmid excursion, ten-cycle run      3.95 mV     3.75 mV     3.82 mV     20 mV max     extracted   ``loop`` bench
                                                                               (project)
ten cycles: first, last error              -296,       -279,       -301,                     extracted   ``loop`` bench
                                           -24 ps      193 ps      -35 ps
power, both supplies, 200 fF a side        37.4 mW     26.6 mW     53.7 mW     70 mW max     extracted   ``loop`` bench
                                                                               at tt
first reference spur at 3.0 GHz            -54.8 dBc   -54.0 dBc   -55.8 dBc   -30 dBc max   extracted   ``spur`` bench
=========================================  ==========  ==========  ==========  ============  ==========  ======================

Charge pumps
~~~~~~~~~~~~

=========================================  ==========  ==========  ==========  ============  ==========  ======================
parameter                                  tt          ss_hot      ff_cold     limit         source      run
=========================================  ==========  ==========  ==========  ============  ==========  ======================
up/down mismatch, either pump, no          0.36 %      0.63 %      0.24 %      5 % max       schematic   ``pump`` bench
device mismatch
up/down mismatch, worst of 20 mismatch     2.48 %                              5 % max       schematic   ``pump`` bench
samples
self-tracking pump current minimum         1.644 V     1.595 V     1.698 V     1.2-2.1 V     schematic   ``pump`` bench
current 0.6 V from the minimum, over       2.14        1.64        2.75        1.5 min       schematic   ``pump`` bench
the minimum
self-tracking pump current at its          30.4 uA     33.6 uA     31.9 uA     20-45 uA      schematic   ``pump`` bench
minimum, M = 6                                                                 (project)
=========================================  ==========  ==========  ==========  ============  ==========  ======================

Start-up and level shifting
~~~~~~~~~~~~~~~~~~~~~~~~~~~

=========================================  ==========  ==========  ==========  ============  ==========  ======================
parameter                                  tt          ss_hot      ff_cold     limit         source      run
=========================================  ==========  ==========  ==========  ============  ==========  ======================
worst bias current error 3 us after the    0.079 %     0.329 %     0.109 %     5 % max       extracted   ``startup`` bench
supply ramp                                                                    (project)     ring tails
lowest bias current after the ramp, as a   99.9 %      63.6 %      77.7 %      40 % min      extracted   ``startup`` bench
share of its design value                                                      (project)     ring tails
up-to-dn delay difference of the level     5.3 ps      11.7 ps     7.6 ps      20 ps max     schematic   ``level_up`` bench
shifters                                                                       (project)
output width difference over input width   1.014       1.031       1.004                     schematic   ``level_up`` bench
difference, worst of up and dn
narrowest pulse that reaches the pumps     136 ps      217 ps      105 ps                    schematic   ``level_up`` bench
=========================================  ==========  ==========  ==========  ============  ==========  ======================

Controller
~~~~~~~~~~

===========================================  ======================  ============  ==========  =====================
parameter                                    value                   limit         source      run
===========================================  ======================  ============  ==========  =====================
failed checks of the logic bench             0                       0             model       ``logic`` bench
reference that no band fits is flagged       yes                     yes           model       ``logic`` bench
outputs unknown after reset                  0                       0             RTL         ``logic`` bench
setup and hold slack, slow corner            1.281 ns, 0.302 ns      0 min         layout      ``flow`` bench
setup and hold slack, fast corner            1.580 ns, 0.117 ns      0 min         layout      ``flow`` bench
routing and antenna violations               0                       0             layout      ``flow`` bench
===========================================  ======================  ============  ==========  =====================

The logic bench runs the RTL in Icarus against the model fitted to the blocks at tt, and the flow
times its own slow and fast Liberty corners, so neither has a column per corner.

Drawn ring
~~~~~~~~~~

ring_osc is drawn by ``layout/ring_osc.py`` (``make layout``), 288 um by 110 um (31680 um2). It is
DRC clean in the kit's deck and matches its schematic in LVS (``signoff run
signoff/errclk_ring.toml`` in the same CI run). Each ring node's cap_cmim was trimmed by its
extracted wiring (24.6 to 31.8 fF a node, ``doc/design_notes/ring-layout.rst``). Against its own
schematic, which carries no wire estimate, the extracted ring runs at 0.90 of its frequency in band
0 and 0.98 in band 31 at tt (``make ring-ratio``, ``doc/results/ring_ratio_<corner>.txt``).

=========================================  ==========  ==========  ==========  ============  ==========  ======================
parameter                                  tt          ss_hot      ff_cold     limit         source      run
=========================================  ==========  ==========  ==========  ============  ==========  ======================
band 31, v_i and v_p at vdd/2              8.59 GHz    5.18 GHz    13.71 GHz   4.0 GHz min   extracted   ``ring_drawn`` bench
=========================================  ==========  ==========  ==========  ============  ==========  ======================

Integration
-----------

Supplies
~~~~~~~~

``vdd`` (3.3 V +/- 5 %) feeds the sg13_hv devices and the npn13G2 of the analog blocks, and
``vdd_logic`` (1.2 V +/- 5 %) feeds the sg13_lv devices, the PFD, the TSPC dividers and the
controller. Both share ``vss``. No sg13_lv terminal may see more than ``vdd_logic`` plus 10 %, and
no DC path runs from the 3.3 V domain to an sg13_lv gate. The power of both supplies is given in
the Lock on transistors table.

Every deck of more than one block starts from a power-up. ``vdd_logic`` ramps from zero over
the first 0.5 us and ``vdd`` from 0.5 to 1.5 us, while every control from the controller is held
at its reset level, and the sequence starts at 3.5 us (``python/errclk/start.py``). The figures
hold for that order. Hold ``rst_n`` low while the supplies rise, so that the controls stay at their
reset levels as they do in the benches.

Decoupling
~~~~~~~~~~

vmid is decoupled on chip. ``bias_gen`` carries six 5.0 pF cap_cmim tiles from vmid to ``vdd``,
which take each pulse of ``pump_prop`` that its follower cannot answer. The largest move of vmid on
a pulse of 745 uA for 0.5 ns is 11.4 mV at tt, 10.6 mV at ss_hot and 12.4 mV at ff_cold
(``benches/bias/vmid_impedance.py``, schematic, ``doc/results/vmid_impedance_<corner>.txt``). The
vmid reference is filtered by 20 pF to ``vdd`` with a pole near 55 kHz, and C_I is four 5.0 pF tiles
on ``vdd``. Because these bottom plates sit on ``vdd``, vmid and v_i follow it, and the ring's
triode loads, which tune with ``vdd`` minus v_i, keep their gate drive under a slow ripple.

You must provide the decoupling of ``vdd`` and ``vdd_logic``, and the project gives no figure for
it yet. Every bench drives both supplies from ideal sources, and the jitter estimate leaves supply
noise out. The run that would set a ripple budget, 30 mV of 1 MHz ripple on the 3.3 V supply held
to 10 ps of peak-to-peak jitter (a stretch row of the specification), is ``make ripple``. It needs
about 2.5 CPU hours at a corner, and no figure of it is recorded yet.

Reference
~~~~~~~~~

Drive ``ref`` and ``clk_ref`` from the same 125 MHz clock. The controller closes the loop and wakes
it on edges of ``clk_ref`` and releases the PFD on the falling edge that follows, so that the first
pair that the PFD compares is the ``ref`` edge 8 ns after the dividers restart.

The reference is 1.2 V CMOS. The loop and wake benches drive ``ref`` with a 0 V to ``vdd_logic``
pulse of 50 % duty with 100 ps edges through 50 ohm (``python/errclk/settling.py``,
``python/errclk/wake.py``). The pfd, level_up and spur benches and the characterisation of the
model drive it with 50 ps edges through 100 ohm (``benches/pfd/pfd.py``,
``benches/level_up/level_up.py``, ``benches/spur/spur.py``, ``python/errclk/characterise.py``).

The controller is timed with ``clk_ref`` as an 8 ns clock of the default waveform, so its
falling-edge registers (``pfd_rst``, ``pump_en``, ``int_iso``) have half a period. The register bus
and ``phase_good`` are constrained with input delays of 0.1 ns to 2.0 ns and every output with an
output delay of 0 ns to 2.0 ns, against the mean arrival of ``clk_ref``. Inputs are driven by
``sg13g2_buf_4`` and outputs are loaded with 10 fF (``flow/constraint.sdc``, ``doc/flow.rst``).

The reference's phase noise is not the IP's, so the jitter estimate assumes it
(``doc/jitter.rst``). It is multiplied by N^2 inside the loop bandwidth.

==========  =============
offset      L(f)
==========  =============
1 kHz       -130 dBc/Hz
10 kHz      -140 dBc/Hz
100 kHz     -150 dBc/Hz
1 MHz up    -155 dBc/Hz
==========  =============

Output
~~~~~~

``outp`` and ``outn`` are the outputs of ``cml_outbuf``, a CML pair that swings about 0.35 V
single-ended below ``vdd`` (``doc/blocks.rst``). Every bench loads each side with an 11.5 um square cap_cmim, 200 fF at
tt (``benches/outbuf/outbuf.py``, ``python/errclk/settling.py``). The output is not gated (see
Calibration and lock).

Controller and link
~~~~~~~~~~~~~~~~~~~

The controller needs these from the link:

* ``clk_ref`` running whenever ``rst_n`` is high. Every step, count window and time-out is counted
  in its cycles.
* A reset. ``rst_n`` is asserted asynchronously and released inside on a ``clk_ref`` edge through
  two flops. The cold start then runs by itself at N = 24.
* Register writes on the bus, from the third rising edge after ``rst_n`` rises. To run at another
  N, write it to NSEL. A write after ``cal_fail`` to NSEL or ``CONTROL.recal`` starts a new
  calibration.
* ``standby`` held high for as long as the loop is to stay parked.

The link reads ``locked`` and ``cal_fail`` on their pins, or ``STATUS`` on the bus.

Views
~~~~~

``ring_osc`` is the only drawn analog block (see Drawn ring). Every other analog block is a
schematic with estimated wire capacitance, so no layout of the analog top level exists yet. The
controller is placed and routed in the stock OpenROAD flow, with 1244 cells after synthesis
(19,240 um2) in a core of 47,160 um2. That flow stops after routing and writes no GDS, so layout
DRC and LVS of the controller are not run (``doc/flow.rst``).

Plots
-----

.. image:: lock_transient.png

Lock at 3.0 GHz (band 9, tt) after a 500 ps phase step, from the loop bench's settling run in CI
on 0f660d0. The PFD, level shifters, pumps, bias_gen and loop filter are on transistors, with a
behavioural oscillator and dividers fitted to the extracted ring at tt (drawn by
``scripts/plot_lock.py``, ``make plots`` after ``make loop-runs``).

.. image:: tuning_curves.png

Frequency of the 32 ring bands against v_i with v_p at vmid, from the ring bench at tt on the
extracted ring in CI on 0f660d0 (drawn by ``scripts/plot_tuning.py``, ``make tuning``).

.. image:: phase_noise.png

Phase noise at 3.0 GHz by source at ss_hot, the corner with the most jitter, a model estimate from
the schematic blocks and the extracted ring as described in ``doc/jitter.rst``. It was drawn by
``scripts/plot_phase_noise.py`` from ``make model CORNER=ss_hot`` on 45dad9d, whose estimate
(7.78 ps) equals that of CI on 0f660d0. CI on 9225df9, after the dividers' reset and
``tspc_divm`` changed, gave 7.67 ps (Loop dynamics).

.. image:: ring_osc_layout.png

Layout of ``ring_osc``, 288 um by 110 um, plotted by ``layout/plot.py`` from the GDS that
``layout/ring_osc.py`` writes (``make layout-png``).

Open items
----------

The figures that are not met yet, the rows whose bench is not built yet and every other open item
are listed, each with its reason, in ``signoff/pending``, which CI prints on every run.
