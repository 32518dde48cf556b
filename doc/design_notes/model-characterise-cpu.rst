Characterisation CPU time
=========================

The characterisation must cost about 2.5 CPU minutes a corner, the wake run apart, because the
model bench runs at three corners, the loop bench again, and the fault run a third time.

What was seen
-------------
The first complete characterisation took 120 CPU s at tt. At ss_hot and ff_cold it took 211 and
261 CPU s, of which the 35 ring runs took 163 and 189 s and the pump sweeps 17 and 39 s
(``python3 benches/loop/loop.py model --corner C``, schematic, with about seven other simulations
running on the eight cores).

Causes
------
* The slow bands at ss_hot run with their step held to 10 ps, so band 0 at 2.4 V took 2047 steps
  against about 300 for a fast band. A 20 or 30 ps step halves that, but band 0 then stalls on
  the HBTs' self-heating nodes at tt and ff_cold, and the retries cost more than the saving.
* At ff_cold every ring run and pump sweep found its operating point only after gmin stepping,
  and the ring's took up to half of each run.
* numpy's fit ran on two threads, and the CPU time of a run grows with the load on the machine.

Fixes
-----
The ring runs now start from the operating point of one solved ring at the corner, given as a
nodeset, which halves a ring run at ff_cold (3.2 against 6.7 CPU s) with the same frequency to
five digits. The divider run stops on the first rise of fb2, the PFD run and the latency run
were shortened, and the bench holds numpy to one thread. Putting the fifteen pump sweeps into
one deck of fifteen copies took 107 CPU s against 39 s and was dropped, and seeding the sweeps
did not stop their gmin stepping. Taking out three of the ten mid-only ring bands would have
saved about a tenth of the ring's time, but those bands then missed by up to 5.5 %.

Result
------
The recorded runs took 131 CPU s at tt, 414 s at ss_hot and 220 s at ff_cold, the wake run apart
(``doc/results/model_<corner>.txt``). tt meets the 150 s budget. ss_hot and ff_cold do not: their
ring runs took 301 and 97 s and their pump sweeps 56 and 78 s, with a load average of 7 to 12 on
the eight cores while they ran, against 78 s and 21 s at tt. The figure stays open.
