level_up speed with thick-oxide pull-downs
==========================================

A plain cross-coupled sg13_hv shifter (4u pull-downs, 0.6u pfet loads) did not pass a 250 ps pulse at
tt. Node ``node_a`` fell from 3.3 V to only about 1 V before the input returned, and the output never
switched.

The hv nmos carries about 63 uA/um with a 1.2 V gate at tt and 34 uA/um at ss_hot, so the
pull-down has to be wide, and its drain then loads the node that the pfet must pull up. A ratioed
latch cannot make both edges fast.

The shifter now uses conditional pull-ups. A strong 4u pfet stack pulls a node high and is cut by the
node's own output once it is high, so the next pull-down fights only a 0.3u/1u keeper. With 12u
pull-downs it passes pulses from about 0.3 ns at tt. Its delays are still 326 ps rising and 528 ps
falling at tt, so the rise and fall matching is not met.
