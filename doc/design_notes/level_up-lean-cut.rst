level_up delay balance with ten transistors
===========================================

A latch of two 1.2 V-gated sg13_hv pull-downs and two cross-coupled pfets, followed by an hv
inverter on each side, was tried first at ten MOS. Loaded by both pumps at msel code 2, it gave
244 ps rising and 552 ps falling delay at tt. The same latch driving the pump gates directly, with
series pfets gated from the 1.2 V side to limit the fight, gave 387 ps rising and 226 ps falling at
eight MOS.

The cause is the same in both. The hv nmos carries only 51 uA/um with a 1.2 V gate, so the latch
pfet must stay weak, and every edge that waits for a latch node to rise is slow. Coupling the 1.2 V
edge into the latch nodes through cap_cmim made both edges slower, because the coupling cap adds
load over the two thirds of the 3.3 V swing that the 1.2 V step cannot supply.

The output stage now takes its pull-down gate from the 1.2 V side (``inb`` for ``out``, ``in`` for
``outb``) and its pull-up gate from the latch node that falls first. Both output edges then follow a
falling latch node or an lv edge, and neither waits for a latch node to rise. The 30u pull-down is
sized to beat the 6u pfet, which stays on until the latch flips. This gave 227 ps rising and
231 ps falling with a 1 ns pulse in the same load, and 244 ps and 216 ps in the pfd bench at tt.

The price is a ratioed low level. ``outb`` of the dn instance stays above 10 % of vdd for several
hundred picoseconds, so at ss_hot the dn pump switch never reaches full gate drive while the up
switch does (the bench's ``reset_full_on_ps`` is 0 there).
