tspc_divm: runt on recovery at ss_hot
=====================================

The bench starts msel 4 from q1..q4 = 1010, a state outside the counting cycle, to check that
the counter finds its way back. At tt it recovers cleanly. At ss_hot and 1.5 GHz it counts 8 from
the first full period, but fb carries one runt pulse 2.45 ns into the run that reaches 0.58 V,
just above mid-supply, because q1 stayed at 0.7 V for a whole clk cycle after the edge at 1.70 ns.

On the way back, the self-correcting term changes next_b while clk is high. x1 then falls while
y1 is still discharging, so y1 and q1 are left between the rails. Counting from reset never
takes this path, and no run from reset shows a runt at any corner.

This first cut has no fix. A runt can only follow an upset of the flop state, and in this run the
count was right again from the next period. To remove it, you can keep next_b
from changing during the first half of the clk-high phase, for example by moving the tap logic
into a look-ahead flop.

Later result
------------
With the driven stack nodes and the reordered tap gates described in the note on stack nodes
above the supply, the same start from 1010 at ss_hot and 1.5 GHz counts 8 in every period and
fb carries no runt. These runs do not show which of the changes removed it, and the tap logic
itself is unchanged, so a look-ahead flop remains the fix if a runt returns.
