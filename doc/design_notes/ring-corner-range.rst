Band range at the corners
=========================

The first grid was about 1.2 to 6.7 GHz at tt and v_i = vmid. At ss_hot band 31 ran at 4.07 GHz,
below the 4.4 GHz target, and at ff_cold band 0 ran at 2.03 GHz, above 1.8 GHz.

The whole grid moves by 0.61 at ss_hot and 1.59 at ff_cold, more than the -33 % and +46 % that
the rsil spread alone predicts, because cap_cmim follows its own corner. Band 0 moves by 1.69 at
ff_cold, because most of its load is the triode pfets, which are strongest when cold.

The grid was widened at tt to 1.01 GHz in band 0 and 7.64 GHz in band 31. The vp pfet is half
the width of the vi pfet, so band 0 keeps a low conductance while v_i still spans three steps, and
the fixed rsil was kept at 5.5 kohm. A longer fixed rsil (11.8 kohm) was tried first, but its own
capacitance lowered every band by about 8 %.
