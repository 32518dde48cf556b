Gate capacitance of the MOS tables
==================================

The first sweep of ``sg13_lv_nmos`` (W = 10 um, L = 0.13 um, VGS = VDS = 0.6 V) took Cgg from the
device's ``cgg`` value alone and gave 3.9 fF, while the imaginary part of the gate current in an AC
run at 100 MHz gave 16.2 fF. The fT column came out four times too high as a result.

The PSP ``cgg`` value covers the intrinsic channel charge only. The gate overlap capacitances are
reported apart as ``cgsol`` and ``cgdol`` (6.3 fF and 6.0 fF at that bias).

The tables now take Cgg as ``cgg + cgsol + cgdol``. This sum matches the AC gate current within
1 % for ``sg13_lv_nmos``, ``sg13_lv_pmos``, ``sg13_hv_nmos`` and ``sg13_hv_pmos``, and a test
repeats the comparison for ``sg13_lv_nmos`` at L = 0.26 um.
