Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and who worked
concrete cases by hand. Each finding below was fixed in the plan. The last two columns name the
test or run that covers it and whether that exists in the project yet.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 20 9

   * - 
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Built
   * - R1
     - rsil spread and temperature move the band grid by -33 % at ss_hot and +46 % at ff_cold, so
       a 1.6 to 5.0 GHz ring misses 4.0 GHz hot and 2.0 GHz cold.
     - high
     - Five band bits, band 0 at most 1.8 GHz at ff_cold and band 31 at least 4.4 GHz at ss_hot,
       both at v_i = vmid. The extracted ring is held to the same targets.
     - ``ring`` bench at every corner (range_low, range_high, band_overlap, calibration_floor,
       calibration_ceiling). Extracted ring later.
     - schematic yes, extracted no
   * - R2
     - Band search counts at vmid while the range rows credit the window edges, so at ff_cold and
       N = 16 the search ends at band 0 and flags a failure that range_low does not see.
     - high
     - Rows at vmid (calibration_floor, calibration_ceiling). At band 0 or 31 the loop is closed
       anyway, and cal_fail is set only if lock does not follow within 16 lock windows.
     - ``ring`` bench rows, and cocotb cases for an end-band lock and for a reference that no band
       fits.
     - ring rows yes, cocotb no
   * - R3
     - Half a band step, the offset of V_min and a one-count tie put the lock point up to 0.69 V
       from V_min, where the self-tracking pump's boost leaves 33 to 47 degrees of margin.
     - high
     - 32 bands spanning three steps each, W = 256, V_min within 0.1 V of vmid, C_I = 20 pF, the
       zero at a sixth of the crossover, margin budgeted at the worst lock point.
     - model rows phase_margin_n16 and phase_margin_n32, ``pump`` bench rows pump_minimum and
       pump_square_law.
     - pump yes, model no
   * - R4
     - A resistive vmid of several kilohms in series with R_P costs 14 to 26 degrees of margin.
     - high
     - Emitter-follower buffer below 100 ohm up to 10 MHz while carrying +-1 mA, its impedance fed
       to the model.
     - ``make vmid`` (vmid impedance at 1 and 10 MHz), then the model and model_agreement. At tt
       the schematic gives 21.8 ohm at 1 MHz and 20.9 ohm at 10 MHz (doc/results/vmid_impedance_tt.txt).
     - vmid bench yes, model no
   * - R5
     - Closed-loop bandwidth is about 1.6 times the crossover and exceeds 6 MHz at ff_cold.
     - high
     - Crossover centred at 2.5 MHz, K I_P R_P held within +-35 % over corners, both bandwidth and
       crossover reported.
     - model rows bandwidth_low, bandwidth_high, crossover_low, crossover_high.
     - no
   * - R6
     - Follower level shifting into sg13_lv puts 1.45 V on lv devices or starves them at slow,
       cold and 3.3 V, so fb stops and the search runs to band 31.
     - medium
     - cap_cmim coupling into a self-biased sg13_lv stage, with no DC path from 3.3 V to an lv gate.
     - ``make divider`` (highest frequency counted and highest lv terminal voltage), at tt now and
       at the corners and crossings later. At tt the schematic chain counts to 9.0 GHz, but inner
       TSPC nodes reach 1.426 V, which fails the rule (doc/results/divider_chain_tt.txt).
     - tt yes, corners no
   * - R7
     - The first PFD comparison after wake can be off by 0.4 to 7.6 ns, with relock near the limit.
     - medium
     - Every divider stage resettable, dividers released on a reference edge and PFD, pumps and C_I
       on the following falling edge.
     - transistor wake run of ring, dividers and PFD at every corner, and a cocotb check of the
       order of the controls.
     - no (resets are in every divider stage)
   * - R8
     - A change of N while running never relocks.
     - medium
     - A write of N, or a loss of lock, starts recalibration.
     - cocotb case that changes N while locked.
     - no
   * - R9
     - The longest runs overrun CI.
     - medium
     - Transistor loop of about 1 us under 20 CPU minutes a corner, lock judged from the measured
       phase error, the ripple run a make target.
     - CPU time printed by the ``loop`` bench (loop_cpu_s) and recorded by ``make loop``. The
       schematic loop run takes about 40 CPU minutes at tt, over the 20 planned (doc/results/loop_tt.txt).
     - yes
   * - R10
     - A divider that drops pulses at the highest band that search visits reads as a slow
       oscillator and drives the search to band 31.
     - medium
     - Each divider stage counts to the highest visited frequency plus 10 %, and the counter holds at
       least 10 bits.
     - ``make divider`` against the ``ring`` bench frequencies at the same corner. At tt (schematic) band
       31 runs 7.64 GHz at vmid in the ``ring`` bench and the chain counts to 9.0 GHz.
     - tt yes, corners no

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 20 9

   * - 
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Built
   * - S1
     - With a dead pump the ring runs up to half a band step off. Windows of 64 reference cycles then
       count 31 or 32, so lock is asserted while the loop slips a cycle every 35 reference cycles.
     - high
     - lock_detect also requires the reference and fb edges to stay within about 1 ns of each other
       through all four windows, and drops lock when they do not.
     - cocotb cases with a dead pump and with a reference 2 % beyond band 31.
     - no (logic not built)
   * - S2
     - After calibration at 27 C the rsil drift of +3100 ppm/K slows the ring by about 9 MHz/K, so
       14 to 27 K of warming uses up the tuning range of v_i and lock is lost mid-burst.
     - medium
     - Change band in lock when v_i nears either window edge, slower than the loop responds.
     - model cases that ramp temperature in lock and across standby.
     - no (logic and model not built)
   * - S3
     - If fb2 stops, no count reaches the reference domain, so locked stays high or band search
       waits for ever.
     - medium
     - Time each window out in the reference domain and take a missing count as zero. Hold a write of
       N made in standby until wake.
     - cocotb cases with fb2 stopped in lock and a write of N in standby.
     - no (logic not built)
   * - S4
     - msel was undefined, so the controller, tspc_divm and bias_gen could each decode it
       differently and N = 32 would give 2.5 GHz.
     - medium
     - msel is M - 4 in every block (see Blocks and ports).
     - ``make tspc`` checks the ratio of all five codes and ``make vmid`` prints the pump references
       for M = 4 to 8. A run that takes the codes from the RTL comes with the logic.
     - transistors yes, RTL no
