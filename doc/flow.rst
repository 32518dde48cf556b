Controller flow
===============

The controller ``errclk_ctrl`` is placed and routed on IHP SG13G2 with the stock OpenROAD flow
(ORFS at ``$FLOW_HOME``, platform ``ihp-sg13g2``). One script, ``flow/flow.sh``, runs the flow
from the SystemVerilog in ``rtl/`` to the routed design and then times that design at the slow
and the fast corner of the kit's standard cells, one corner a session. The bench
``benches/flow/flow.py`` runs the script and prints the slack and violation figures that
sign-off holds to zero or above.

Running the flow
----------------

You need ``FLOW_HOME`` and ``PDK_ROOT`` set, ``openroad`` on the path, and a Yosys with
``read_slang`` built in. The script refuses a Yosys without it. Run the bench from the project's
root::

    python3 benches/flow/flow.py

It works in ``$SIGNOFF_DIR`` when that is set and in ``build/work/flow`` otherwise, and empties
the flow's folders there before it starts. The flow's output goes to ``flow.log`` in that folder.
The timing reports are written to ``timing/``, one set for each corner. To keep the flow's
folders somewhere else, you can also run ``flow/flow.sh DIR`` alone. The bench exits non-zero
when the flow fails or when a report is missing or can't be read. It never prints a figure that
it did not read from a report.

Flow settings
-------------

The settings are in ``flow/config.mk``. Those that differ from the platform's defaults are
listed here.

=============================  ===============================================================
setting                        value and reason
=============================  ===============================================================
SYNTH_HDL_FRONTEND             ``slang``, because the RTL is SystemVerilog
CORNERS                        ``slow fast``, so that repair sees both corners
SLOW_LIB_FILES                 kit's ``sg13g2_stdcell_slow_1p08V_125C.lib``
FAST_LIB_FILES                 kit's ``sg13g2_stdcell_fast_1p32V_m40C.lib``
LIB_FILES                      the slow Liberty, for synthesis
ABC_CLOCK_PERIOD_IN_PS         4000, the fb2 period
CORE_UTILIZATION               40 %
PLACE_DENSITY                  0.60
MAKE_TRACKS                    0.48 µm across and 0.42 µm up on Metal1 to Metal5
FASTROUTE_TCL                  layer adjustment of 0.3
CTS_CLUSTER_SIZE               8, the Liberty fanout limit
CTS_BUF_DISTANCE               100 µm
SKIP_CTS_REPAIR_TIMING         1, repair runs in ``flow/post_cts.tcl`` instead
HOLD_SLACK_MARGIN              0.1 ns
SETUP_SLACK_MARGIN             0.1 ns
FILL_CELLS                     ``sg13g2_fill_1 sg13g2_fill_2``, no decap cells
=============================  ===============================================================

Repair after the clock tree is moved to ``flow/post_cts.tcl``, which reads the constraints again
with the tree built. The port delays then count from the mean clock arrival at the registers,
as sign-off counts them. The flow removes ``SDC_FILE`` from the environment by that stage, so
the path is passed as ``CONTROLLER_SDC``.

Constraints
-----------

The constraints are in ``flow/constraint.sdc``. Both clocks enter at ports.

=========  ======  ===============================================================================
clock      period  origin
=========  ======  ===============================================================================
clk_ref    8 ns    125 MHz reference
fb2        4 ns    ring divided by 2N. Band search can visit band 31 at typical (about 6.5 GHz),
                   and the dividers must count 10 % above that, so fb2 reaches
                   7.15 GHz / 32 = 223 MHz at N = 16. The 250 MHz constraint leaves margin.
=========  ======  ===============================================================================

Every path is timed with ``set_timing_derate -early 0.95 -late 1.05``, a setup uncertainty of
0.2 ns and a hold uncertainty of 0.05 ns. Inputs are driven by ``sg13g2_buf_4`` and outputs are
loaded with 10 fF. The register bus and ``phase_good`` have input delays of 0.1 ns to 2.0 ns and
every output has an output delay of 0 ns to 2.0 ns, all against the mean arrival of ``clk_ref``.
The outputs of the falling-edge registers (``pfd_rst``, ``pump_en``, ``int_iso``) therefore have
half a period.

The exceptions are these:

- ``rst_n`` and ``standby`` enter through two reference flops each. Their paths to the first flop
  are bounded at 8 ns with ``set_max_delay -ignore_clock_latency`` and have no hold check.
- The fb2 counter's request and acknowledge each cross through two flops, and the count is read
  only after the acknowledge has passed them. Every path between ``clk_ref`` and ``fb2`` is
  therefore bounded at one fb2 period (4 ns) and has no hold check.
- The reset reaches the fb2 flops while ``div_rst_n`` still holds the dividers, so fb2 is
  stopped when those flops leave reset. That path falls under the same bound.

Timing and checks
-----------------

``flow/timing.tcl`` loads the routed design (``5_route.odb``) with one corner's Liberty,
extracts its wiring with the platform's OpenRCX rules, scales resistance and capacitance by
1.11 at the slow corner and by 0.89 at the fast corner, and reads the constraints. It writes
the worst setup and hold slack, the five worst paths of each group, the slew, capacitance and
fanout violators, ``check_setup`` and an antenna check. The bench fails when
``check_setup`` reports an unconstrained port or endpoint. The bench takes the detailed router's
last violation count from the routing log and requires it to equal the entries in
``5_route_drc.rpt``. ``route_violations`` is that count plus the antenna nets.

======================  ==========================================================================
figure                  meaning
======================  ==========================================================================
setup_slack_slow_ns     worst setup, recovery and max-delay slack, slow corner
hold_slack_slow_ns      worst hold and removal slack, slow corner
setup_slack_fast_ns     worst setup, recovery and max-delay slack, fast corner
hold_slack_fast_ns      worst hold and removal slack, fast corner
route_violations        detailed-routing violations plus antenna violations
======================  ==========================================================================

Results
-------

These figures come from the routed and extracted layout, from the run
``signoff sim`` of the bench ``flow`` (``python3 benches/flow/flow.py``). The run is
deterministic, and two runs gave the same figures.

======================  ========
figure                  value
======================  ========
setup_slack_slow_ns     1.2809
hold_slack_slow_ns      0.3021
setup_slack_fast_ns     1.5802
hold_slack_fast_ns      0.1172
route_violations        0
======================  ========

The design has 1244 cells after synthesis (19,240 µm²) in a core of 47,160 µm². The worst
setup path at the slow corner runs from the falling-edge register of ``pfd_rst`` to its output
port, and the worst hold path at the fast corner from the register of ``div_rst_n`` to its
output port. The bench took
224 s of CPU time and 149 s of wall time with two cores.

Limits of this flow
-------------------

The flow stops after routing. It writes no GDS, and its ``make lvs`` target fails as installed,
so layout DRC and LVS of the controller are not run here.
