level_up delay depends on the pulse width
=========================================

With a 1 ns input pulse the ten-MOS shifter falls 231 ps after its input at tt, and with a 250 ps
pulse it falls after only 184 ps. The rising delay stays at 226 ps. A short pulse leaves ``node_a``
partly discharged and ``node_b`` not yet fully high when the input falls, so the falling edge has
less of a latch to undo.

Because the delay varies with the width, the leading pulse of the pfd comes out longer than its
share and the lagging one shorter. The net width at the level_up outputs is 153 ps at +100 ps of
phase error and -106 ps at -100 ps at tt, a slope of about 1.3 where 1 is wanted, with 14 ps of
offset at zero error. The first cut's delay hardly moved with the width (289 ps rising and 459 ps
falling for a 250 ps pulse, 291 ps and 466 ps for 1 ns), so its compression to 0.77 has another
cause that is not yet found.
