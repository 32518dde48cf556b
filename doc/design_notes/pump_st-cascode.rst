pump_st: cascode in place of a gate-tied stack
==============================================

What was seen
-------------
With Mn0 and Mp0 as gate-tied stacks on Mn3 and Mp3 (a self-cascode, with no bias of its own), the
tt sweep gave 3.0 % mismatch in ``pump_st`` and 4.6 % in ``pump_prop``, against 0.75 % and 0.27 %
with biased cascodes.

Cause
-----
The bottom device of a self-cascode sits in triode, so the stack gains little output resistance,
and the output sink current still rose 4 % over the output range.

Fix
---
Mn0 and Mp0 are cascodes on ``vn_cas`` and ``vp_cas`` again. The first bias of 5 uA left the
generator's Mn3 at 0.36 V of Vds and Mp3 at 0.14 V at ff_cold, which read 2.4 % mismatch. The
cascode diodes were made longer for about 1.4 V of Vgs, which leaves Mn3 and Mp3 above 0.5 V.
