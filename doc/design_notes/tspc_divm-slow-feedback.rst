tspc_divm: feedback path at ss_hot
==================================

At ss_hot every msel code counted M + 1 at 1.9 GHz, and the sweep at msel 2 found 1.844 GHz as
the highest clk frequency that still divides by 6. At tt the same sweep reaches 2.609 GHz.

The tap logic sits between the flop outputs and the input of flop 1, and its result must reach
x1 while clk is low, because the pullup of the first TSPC stage is clocked. At 1.75 GHz and
ss_hot, next_b settles 311 to 330 ps after the clk edge and x1 480 ps after it, against a
571 ps period. The path through q1, q1b and the gated tap is the longest, because q1b also drives
the output inverter.

This is no fault for the loop. Band search visits at most about 1.2 GHz of clk at ss_hot, so
1.844 GHz leaves about 50 % of margin over the 10 % that each divider stage must keep. The
bench therefore checks every code at 1.5 GHz at ss_hot. If the ring reaches much higher at
ss_hot, you can move the tap logic one cycle earlier into a look-ahead flop, which leaves only a
flop in the feedback loop.
