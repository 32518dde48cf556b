Model ring fit misses its checks on the extracted ring
======================================================

What was seen
-------------

In CI on a fresh clone of c6827d9, with ring_osc extracted, the model and loop benches stopped
after their block runs at ss_hot and ff_cold. At ss_hot the fit's gain of the 3.0 GHz band was
11.47 % off the transistor runs, over the fit's own 10 % check. At ff_cold one check run was 1.53 %
off, over its 1.5 % check, and three band 0 runs at v_i 2.4 V stalled with "Timestep too small"
before their retries passed. At tt the fit held (0.58 % worst check, 3.1 % gain). On the first-cut
schematic the fit held at every corner.

Cause
-----

Not found. The extracted ring keeps band 0 but runs band 31 12 % faster, so its band grid is no
longer the smooth one that the fit's polynomial was sized for. That this is what breaks the fit
at the slow and fast corners was not tested.

Fix
---

Open. The fit and its checks were left as they are. The characterisation now judges the fit before
the wake run, so a failed fit stops the bench before its longest decks. The rows stay in
``signoff/pending``.
