Controller bus after reset
==========================

The first cold starts at N = 16 and N = 32 in the RTL checks calibrated for N = 24 and picked
band 11. The write of N had been made on the first rising edge after ``rst_n`` rose.

``errclk_ctrl`` releases its reset through two flops on ``clk_ref``, so ``reg_block`` is still in
reset for the first two rising edges and a write there is lost without a trace. The register then
kept its reset value of 24.

The two-flop release stays, because it keeps every register's reset removal synchronous to the
reference. The bench harness (``errclk.coldstart``) now steps three cycles after the release
before it writes, and ``doc/controller.rst`` states that writes in the first two rising edges are
lost.
