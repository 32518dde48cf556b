Wake first error at ss_hot
==========================

What was seen
-------------

The wake run at ss_hot on the power-up start (band 16, v_i preset 1.4509 V) reached its stop and
measured a first phase error of 2.14 ns, outside the 1.2 ns bound. Its dividers took 1.93 ns from
the 24th ring edge after their release to the first fb edge, against 0.98 ns at tt and 0.49 ns at
ff_cold in the same kind of run.

Cause
-----

Not yet found. The run used the working tree's cells while the dividers were being revised for
defined states, and which revision of ``cml_div2`` it held was not recorded. The ring ran at
2.976 GHz there, 0.8 % below 3.0 GHz, which accounts for about 65 ps of the error.

Fix
---

Open. The wake run is to be repeated at ss_hot on the revised dividers, and the release path of
``div_rst_n`` through ``level_up`` to the CML and TSPC stages timed at ss_hot if the latency stays.
