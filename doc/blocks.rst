Blocks and ports
================

Every leaf block is one subcircuit in ``spice/<cell>.spice``. The top level ``spice/errclk.spice``
only connects them. Analog blocks run from ``vdd`` (3.3 V) and logic-level blocks from
``vdd_logic`` (1.2 V). A 3.3 V control input is single-ended and active high unless its name ends in
``b``. Each one comes from a ``level_up`` instance, whose ``out`` and ``outb`` are both available.
The divider reset ``div_rst_n`` is the exception. It stays at 1.2 V and drives the sg13_lv tail
switches of both ``cml_div2`` stages directly, as it drives the TSPC dividers, so the release reaches
every stage with no level shifter in its path.

Ports
-----

==============  ==========================================================  =====================================================
cell            ports, in order                                             notes
==============  ==========================================================  =====================================================
pfd             ref fb rst up dn phase_good vdd_logic vss                   ``up`` is asserted while ``ref`` leads, ``rst`` high clears both
                                                                            and sets ``phase_good``, see the design note on its
                                                                            phase-good thresholds over the corners
level_up        in out outb vdd_logic vdd vss                               ``in`` at 1.2 V, ``out`` follows it at 3.3 V, both outputs
                                                                            timed from one latch node
pump_prop       up upb dn dnb en ibias out vdd vss                          ``up`` sinks current from ``out``, ``dn`` sources it
pump_st         up upb dn dnb en ibias out vdd vss                          same polarity, self-tracking, current minimum at vmid
bias_gen        msel0 msel1 msel2 iprop ist vmid vdd vss                    ``iprop`` and ``ist`` are sourced into the pumps' nfet diodes
loop_filter     cpi vi vp vmid iso force reset vdd vss                      C_I on ``vi``, R_P and C_P from ``vp`` to ``vmid``
ring_osc        bandb0 bandb1 bandb2 bandb3 bandb4 vi vp vtail outp outn     a band leg conducts while its ``bandb`` is low
                vdd vss
ring_bias       bandb0 bandb1 bandb2 bandb3 bandb4 vi vp en vtail vdd vss   replica half-stage, ``en`` low cuts and grounds ``vtail``
                                                                            while the replica loop stays biased
cml_div2        inp inn rst_n rest outp outn vdd vdd_logic vss              ``rst_n`` low (1.2 V) holds the state, ``rest`` sets
                                                                            the outputs' rest level, see Divider reset below
cml_to_cmos     inp inn out vdd vdd_logic vss                               AC-coupled into a self-biased sg13_lv stage
tspc_divm       clk msel0 msel1 msel2 rst_n out vdd_logic vss               divides by M = 4 + msel, ``out`` rises M ``clk`` edges after ``rst_n``
tspc_div2       clk rst_n out vdd_logic vss                                 ``fb`` to ``fb2`` for the band counter
cml_outbuf      inp inn outp outn vdd vss                                   200 fF load on each output
==============  ==========================================================  =====================================================

Encodings
---------

``msel`` is M - 4, so codes 0 to 4 give M = 4 to 8 and N = 4M = 16 to 32. The controller,
``tspc_divm`` and ``bias_gen`` all use this encoding. Codes 5 to 7 are not used.

The band code counts up with frequency. Band 0 has every switched leg off, and band 31 has all five
on.

Loop polarity
-------------

Both tuning gains are negative. A higher ``vi`` or ``vp`` weakens the triode pfet loads of the
ring, its load resistance rises and the ring slows down. ``up`` therefore sinks current from
``vp`` and from ``cpi``.

Pump references
---------------

``bias_gen`` sources M x 10 uA on ``iprop`` and M x 10 uA on ``ist``. ``pump_prop`` mirrors
``iprop`` up to M x 92 uA. ``pump_st`` delivers M x 5 uA at its current minimum, from the same
M x 10 uA reference, which also biases its cascodes.

With ``en`` low, both pumps keep every bias line running and only their output gates open, so the
mirrors run into the dump node and the output takes no current. A pump delivers its full current
within 3 ns of ``en`` rising.

Signal levels
-------------

The ring, the CML dividers and ``cml_outbuf`` swing about 0.35 V single-ended below ``vdd``.
``cml_to_cmos`` takes the second ``cml_div2`` output and gives a 1.2 V CMOS clock. No sg13_lv
terminal may see more than ``vdd_logic`` plus 10 %, and no DC path runs from the 3.3 V domain to an
sg13_lv gate.

Divider reset
-------------

.. list-table::
   :header-rows: 1

   * - ``rest`` tied to
     - rest state of the outputs
     - used for
   * - ``outp``
     - ``outp`` one swing below ``outn``
     - the first stage, whose static output holds the second stage's slave in reset
   * - ``outn``
     - both near mid-swing, ``outp`` about 40 mV low
     - the second stage, so that the coupling capacitors of ``cml_to_cmos`` start at the trip point
       and pass the first edge

The top level clocks the second stage from ``div1n``, which is high in reset. Its master then tracks
and its slave holds, so it cannot toggle on the release itself and toggles on the first stage's
first edge. Once released, the dividers count from the first ring edge that follows the release by
more than about one master phase, so the first ``fb`` edge moves one for one with the ring's phase
at the release, over one ring period.

Control logic
-------------

The controller ``errclk_ctrl`` is SystemVerilog in ``rtl/``, one module a file. Its sequences,
register map and status bits are described in ``doc/controller.rst``. It keeps these rules, which
came out of the reviews of the plan.

* The controller runs on ``clk_ref``. Its fb2 counter runs on ``fb2`` and hands each count to the
  reference domain through a two-flop handshake. The counter holds 10 bits and saturates, so it
  never wraps (R10).
* Every count window is timed in the reference domain (S3). A window that ends with no count from
  the fb2 side counts as zero, so a stopped ring or divider reads as a slow band or as a loss of
  lock, never as a hang.
* Band search forces v_i to vmid (``vint_force`` and ``prop_reset`` high), counts fb2 for
  W = 256 reference cycles per trial and sets the five band bits from the top, starting with band
  16. fb2 runs at f_vco/(2N), so a band at the target frequency counts W/2 = 128, and the band code
  counts up with frequency.
* Centring compares the found band with its upper neighbour and keeps the one whose count is nearer
  W/2, so that v_i settles nearest V_min.
* When the search ends at band 0 or 31 with the count still on the wrong side of W/2, the loop is
  closed anyway, because the band's v_i window reaches past vmid (R2). ``cal_fail`` is set only if
  lock has not followed within 16 lock windows. The loop is then opened with v_i forced to vmid,
  and ``locked`` is never asserted. A reference that no band fits ends this way.
* Lock is asserted after 64 consecutive reference cycles with ``phase_good`` set (E1). It is
  dropped when the fb2 count, accumulated over lock windows of 64 reference cycles, slips by 2
  against the reference, or when ``phase_good`` fails on 8 cycles running. Lock detection is
  frozen in standby, so a stopped ring is never a loss of lock.
* A write of N, or a loss of lock, starts recalibration (R8). A write of N made in standby is held
  until wake, and recalibration follows.
* In standby the controller disables the pumps, isolates C_I, resets the PFD and the dividers and
  stops the ring, and it holds the band code, ``msel`` and the voltage on C_I. On wake ``ring_en``
  rises first, because the pumps stay biased in standby (R7). Four reference cycles later every
  divider stage leaves reset (``div_rst_n`` rises) on reference edge t0, and the PFD reset,
  ``pump_en`` and C_I (``int_iso`` low) are released on the falling reference edge that follows.
  A plain standby and wake needs no recalibration and causes no loss of lock (E1).
* ``msel`` is M - 4, as above.
* The band change in lock that would follow the ring's temperature drift (S2) is not built. The
  controller has no input that senses v_i, so this stays open.
