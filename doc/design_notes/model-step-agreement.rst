Model against the settling run
==============================

What was seen
-------------
``python3 benches/loop/loop.py loop --corner tt`` compares the model's response to the settling
run's 0.5 ns phase step pair by pair. The recorded run (``doc/results/loop_runs_tt.txt``) gives
``step_error_pct = 65.16`` against the specification's 20 %, and a second run from the blocks of
``doc/results/model_tt.txt`` gave 65.4 %.

Both start from 512.8 ps. Selected pairs of the two runs read:

========  ======  ======  ======  ======  ======  ======  ======  ======  ======
pair      0       3       6       9       12      15      27      39      99
========  ======  ======  ======  ======  ======  ======  ======  ======  ======
model     513     358     209     107     41      -1      -54     -51     -13
settling  513     439     372     318     275     238     100     -13     -341
========  ======  ======  ======  ======  ======  ======  ======  ======  ======

(ps, model against the settling run with the behavioural oscillator and dividers). The model's
first pair falls by 41 ps, as the charge of one pulse through R_P and C_P predicts with the
measured I_P (557 uA), R_P (2.0 kohm) and K_P (-357 MHz/V). The settling run falls by 22 ps, so
its proportional path corrects about half as much a cycle, and it swings to -341 ps at pair 99
before settling to its 57 ps offset.

Cause
-----
Not found. The model's first correction agrees with the closed form of its own inputs, so the
difference lies in what the transistor pumps, level shifters and loop filter deliver against what
their DC curves and the reset pulse predict, or in the stand-in oscillator's response to v_p. No
attempt to close it has been made yet, and the row stays open.
