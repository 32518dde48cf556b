Blocks and ports
================

Every leaf block is one subcircuit in ``spice/<cell>.spice``. The top level ``spice/errclk.spice``
only connects them. Analog blocks run from ``vdd`` (3.3 V) and logic-level blocks from
``vdd_logic`` (1.2 V). A 3.3 V control input is single-ended and active high unless its name ends in
``b``. Each one comes from a ``level_up`` instance, whose ``out`` and ``outb`` are both available.

Ports
-----

==============  ==========================================================  =====================================================
cell            ports, in order                                             notes
==============  ==========================================================  =====================================================
pfd             ref fb rst up dn vdd_logic vss                              ``up`` is asserted while ``ref`` leads, ``rst`` high clears both
level_up        in out outb vdd_logic vdd vss                               ``in`` at 1.2 V, ``out`` follows it at 3.3 V
pump_prop       up upb dn dnb en ibias out vdd vss                          ``up`` sinks current from ``out``, ``dn`` sources it
pump_st         up upb dn dnb en ibias out vdd vss                          same polarity, self-tracking, current minimum at vmid
bias_gen        msel0 msel1 msel2 iprop ist vmid vdd vss                    ``iprop`` and ``ist`` are sourced into the pumps' nfet diodes
loop_filter     cpi vi vp vmid iso force reset vdd vss                      C_I on ``vi``, R_P and C_P from ``vp`` to ``vmid``
ring_osc        bandb0 bandb1 bandb2 bandb3 bandb4 vi vp vtail outp outn     a band leg conducts while its ``bandb`` is low
                vdd vss
ring_bias       bandb0 bandb1 bandb2 bandb3 bandb4 vi vp en vtail vdd vss   replica half-stage, ``en`` low stops the ring
cml_div2        inp inn rst outp outn vdd vss                               ``rst`` high (3.3 V CMOS) holds the state
cml_to_cmos     inp inn out vdd vdd_logic vss                               AC-coupled into a self-biased sg13_lv stage
tspc_divm       clk msel0 msel1 msel2 rst_n out vdd_logic vss               divides by M = 4 + msel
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
``iprop`` up to M x 92 uA. ``pump_st`` delivers M x 10 uA at its current minimum.

Signal levels
-------------

The ring, the CML dividers and ``cml_outbuf`` swing about 0.35 V single-ended below ``vdd``.
``cml_to_cmos`` takes the second ``cml_div2`` output and gives a 1.2 V CMOS clock. No sg13_lv
terminal may see more than ``vdd_logic`` plus 10 %, and no DC path runs from the 3.3 V domain to an
sg13_lv gate.

Control logic
-------------

The controller ``errclk_ctrl`` is not built yet. It must keep these rules, which came out of the
review of the plan.

* ``msel`` is sent as M - 4, as above.
* Lock needs four windows of 64 reference cycles whose fb2 count is within 1 of 32, and in all four
  windows the reference and fb edges must stay within about 1 ns of each other. Lock is dropped on a
  window 2 or more away, or when the edges part by more than that.
* Every count window is timed in the reference domain. A window that ends with no count from the fb2
  side counts as zero, so a stopped ring or divider is seen as loss of lock or as a slow band.
* A write of N made in standby is held until wake, and recalibration follows.
* A write of N, or a loss of lock, starts recalibration.
* When v_i nears either end of its window in lock, the band is changed without dropping lock, more
  slowly than the loop responds, to follow the ring's temperature drift.
