pfd reset through one a21oi
===========================

The AND and NOR of the reset path are replaced by one ``sg13g2_a21oi_1``, and the flops are
``sg13g2_dfrbpq_1`` without the unused Q_N. The flops now drive each level_up input through a
``sg13g2_buf_8``, because that input carries about 95 fF of hv gate.

The reset pulse at the level_up outputs is 369 ps at tt and 499 ps at ss_hot, against 627 ps for
the first cut at tt. Both pump switches are at full gate drive together for 162 ps at tt and never
at ss_hot, where the ratioed low level of level_up ``outb`` stays above 10 % of vdd. The pulse is
therefore not shortened further, and no delay cell is added until level_up's low level is fixed.
