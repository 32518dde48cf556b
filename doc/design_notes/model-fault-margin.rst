Circuit fault for a model row
=============================

The circuit fault that must move a model row was first sought among slips that move pump_st's
current minimum away from vmid, because calibration then leaves the lock point where the pump is
boosted. Each slip was swept on the pump deck of the characterisation and put into the blocks of
a tt model bench run (schematic pumps, model loop, bands nearest N times 125 MHz at vmid):

==========================================  ========  =========  ===============================
slip in pump_st                             V_min     I_min M=6  margin N = 16, 24, 32
==========================================  ========  =========  ===============================
none                                        1.650 V   30.3 uA    70.3, 72.1, 71.9 degrees
Mn3 at a quarter of its width               1.800 V   72.4 uA    61.0, 61.0, 62.9 degrees
Mp3 at a quarter of its width               1.500 V   70.4 uA    57.2, 61.6, 60.1 degrees
Mn5 ten times wider                         1.600 V   31.5 uA    66.3, 72.0, 70.1 degrees
Mn5 and Mp6 ten times wider                 1.650 V   35.3 uA    66.2, 69.6, 70.1 degrees
floor mirrors at a quarter of their length  1.850 V   114 uA     54.0, 55.4, 54.8 degrees
Mn3 at an eighth of its width               1.900 V   132 uA     no static error balances C_I
output mirrors at 32 fingers, not 8         1.650 V   121 uA     49.5, 53.5, 53.2 degrees
==========================================  ========  =========  ===============================

The margin holds because calibration puts the lock point within about 0.15 V of vmid and the
boost there is small, so only a slip that raises the current at the minimum itself about four
times pulls the zero close enough to the crossover. The eighth-width Mn3 unbalances sink and
source so far that the model finds no lock point, and a crash is no catch.

The fault is therefore the output mirrors drawn with 32 fingers
(``tests/faults/pump_st_output_mirrors.patch``). At ff_cold, where the margin is lowest, it
gives 33.3 and 40.7 degrees at N = 16 and 32 against 59.0 and 66.0 degrees without it
(``python3 benches/loop/loop.py model --corner ff_cold`` for the blocks, the pump deck on the
patched copy for the fault, model).
