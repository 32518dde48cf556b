cml_div2: reset moved the output common mode
============================================

The first reset pulled about 1 mA, twice the tail, out of ``outp`` through an sg13_hv_nmos, so
that the slave held its state against its own data while the clock ran. In reset ``outp`` then
sat 0.81 V below ``vdd`` in the chain run at 3.0 GHz, and its release stepped the AC-coupled
gate of ``cml_to_cmos`` up to 1.11 V, close to the 1.32 V limit, and away from its bias.

Reset now switches off the slave tail through an sg13_hv_nmos in its emitter and switches on a
matched tail on ``outp``. The slave then has no current of its own to fight, and the outputs rest
at their normal levels (0.35 V apart, the high side at ``vdd``). The master tracks the held slave
and needs no reset of its own. The same run shows ``outp`` at 2.950 V and ``outn`` at 3.300 V in
reset, and the gate of ``cml_to_cmos`` stays within its normal swing across the release.
