pfd reset pulse set by the kit flip-flops
=========================================

With a ``sg13g2_dlygate4sd3_1`` in the reset path the reset pulse at the level_up outputs was
1007 ps at tt, and with ``sg13g2_buf_1`` it was still 715 ps. The sg13g2_dfrbp_1 takes about 200 ps
from clock to Q and about 260 ps from reset to Q when it drives the level_up input directly.

The flops now drive ``sg13g2_buf_4`` output buffers, and the AND of the reset path reads the flop
outputs ahead of those buffers with no delay cell. The pulse is 627 ps at tt, set by the cells' own
delays and by the rise and fall mismatch of level_up. It is more than twice the 250 ps of the loop
budget, so the loop design must take the measured pulse.
