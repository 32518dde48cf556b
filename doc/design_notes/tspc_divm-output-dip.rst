tspc_divm: q1 dip at each clk edge
==================================

In the first sizing, the 1.9 GHz run at tt showed q1, the node that drives ``out``, dipping
350 mV at every rising clk edge while it stayed high. The dip did not reach ``out``, but it ate
into the noise margin of the output buffer.

The last stage of a TSPC flop conducts through its clk fet as soon as clk rises, and it keeps
discharging q1 until y1, which was precharged high, has fallen. With 0.4 um pulldown fets and
0.6 um in the y1 stack, y1 fell 48 ps after the clk edge, and q1 lost charge all that time.

y1 now discharges through 0.8 um fets, the q1 pulldown stack is 0.3 um and the q1 pullup is
1.5 um. The same run shows a 200 mV dip at tt and 162 mV at ss_hot. The weaker pulldown only
slows the falling edge of ``out``, whose duty cycle is free.
