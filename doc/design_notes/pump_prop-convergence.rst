pump_prop: operating point with bias_gen
========================================

What was seen
-------------
With a cascode on the reference diode, the pump bench stopped at its first point with "Timestep too
small" in the start-up transistor of ``bias_gen``. With ``xmn_aux`` cascoded from a ``vn_cas`` that
was mirrored off ``pd``, the down sweep at tt read 1.25 uA at 0.9 V and 547 uA at 1.0 V.

Cause
-----
Both are loops with a zero-current state. A cascoded diode whose cascode bias comes from its own
reference leaves ``ibias`` open until the bias exists, and ``bias_gen`` then has no defined
operating point. ``vn_cas`` taken from ``pd`` holds ``xmn_aux`` off, so ``pd`` sits at ``vdd`` and
holds ``vn_cas`` at zero.

Fix
---
The reference diode stays bare, and ``vn_cas`` is mirrored from the ``vp_cas`` diode, which only
``nb`` drives. The diode's Vds error then reaches sink and source alike through the cascoded
``xmn_aux``, and the output has 47 fingers in place of 46 to make up the gain. The same rule is
kept in ``pump_st``.
