Wake run with a longer step cap
===============================

What was seen
-------------

To cut the wake run's CPU time, the tt wake deck was run with its step cap raised from 10 ps to
12.5 ps, with the band, v_i preset and cells of the 10 ps run. It stopped at 37.78 ns of its
sequence, 5 ns after ``div_rst_n`` rose, with "The temperature limiting function received NaN" and
then "Timestep too small" at ``xdiv2.xqdd2``, while ``outn`` of the second ``cml_div2`` was rising.
It had spent 137 CPU s by then, against 156 CPU s for the whole 44 ns run at 10 ps, because each
step took more Newton iterations.

Cause
-----

``xqdd2`` is the lower diode of the idle reset chain on ``outn`` of ``cml_div2``, which carries
only its bleed current out of reset. The same device stopped the ss_hot wake deck inside the
power-up. Why the longer step fails there has not been analysed.

Fix
---

None in the bench. The cap stays at 10 ps, since a longer one saved no CPU time. The idle chain
is gone from ``cml_div2``, whose reset tail now pulls both outputs through one tail (note "Wake
first error"). The wake runs at 10 ps reach their stop at tt, ss_hot and ff_cold with the HBTs of
``cml_div2`` and ``cml_outbuf`` at the ambient temperature (note "Wake runs stopped on a
self-heating NaN").
