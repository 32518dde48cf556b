Design review
=============

The plan was reviewed before design work, and again after the first transistor loop, by
reviewers who had no part in it and who worked concrete cases by hand. Each finding below was
fixed in the plan. The last two columns name the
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
     - yes (``ring`` rows, cocotb cases in tests/logic/)
   * - R3
     - Half a band step, the offset of V_min and a one-count tie put the lock point up to 0.69 V
       from V_min, where the self-tracking pump's boost leaves 33 to 47 degrees of margin.
     - high
     - 32 bands spanning three steps each, W = 256, V_min within 0.1 V of vmid, C_I = 20 pF, the
       zero at a sixth of the crossover, margin budgeted at the worst lock point.
     - model rows phase_margin_n16 and phase_margin_n32, ``pump`` bench rows pump_minimum and
       pump_square_law.
     - yes (model at tt, ss_hot, ff_cold: 59.0 to 71.7 degrees, doc/results/model_*.txt)
   * - R4
     - A resistive vmid of several kilohms in series with R_P costs 14 to 26 degrees of margin.
     - high
     - Emitter-follower buffer below 100 ohm up to 10 MHz while carrying +-1 mA, its impedance fed
       to the model.
     - ``make vmid`` (vmid impedance at 1 and 10 MHz), then the model and model_agreement. At tt
       the schematic gives 21.8 ohm at 1 MHz and 20.9 ohm at 10 MHz (doc/results/vmid_impedance_tt.txt).
     - yes (model uses z_vmid_1mhz_ohm at every corner)
   * - R5
     - Closed-loop bandwidth is about 1.6 times the crossover and exceeds 6 MHz at ff_cold.
     - high
     - Crossover centred at 2.5 MHz, K I_P R_P held within +-35 % over corners, both bandwidth and
       crossover reported.
     - model rows bandwidth_low, bandwidth_high, crossover_low, crossover_high.
     - yes (bandwidth 3.10 to 4.64 MHz over tt, ss_hot, ff_cold)
   * - R6
     - Follower level shifting into sg13_lv puts 1.45 V on lv devices or starves them at slow,
       cold and 3.3 V, so fb stops and the search runs to band 31.
     - medium
     - cap_cmim coupling into a self-biased sg13_lv stage, with no DC path from 3.3 V to an lv gate.
     - ``make divider`` (highest frequency counted and highest lv terminal voltage), at tt now and
       at the corners and crossings later. The highest sg13_lv terminal voltage is 1.297 V at tt
       and 1.228 V at ss_hot, both under their limits (doc/results/divider_chain_*.txt).
     - tt and ss_hot yes, ff_cold not run
   * - R7
     - The first PFD comparison after wake can be off by 0.4 to 7.6 ns, with relock near the limit.
     - medium
     - Every divider stage resettable, dividers released on a reference edge and PFD, pumps and C_I
       on the following falling edge.
     - transistor wake run of ring, dividers and PFD at every corner, and a cocotb check of the
       order of the controls.
     - cocotb order of the wake controls yes, transistor wake run at tt, at ff_cold only from a
       seed solved at 3.6 V, and at ss_hot not since the level shifter's last revision
   * - R8
     - A change of N while running never relocks.
     - medium
     - A write of N, or a loss of lock, starts recalibration.
     - cocotb case that changes N while locked.
     - yes
   * - R9
     - The longest runs overrun CI.
     - medium
     - Transistor loop of about 1 us under 20 CPU minutes a corner, lock judged from the measured
       phase error, the ripple run a make target.
     - CPU time printed by the ``loop`` bench (loop_cpu_s) and recorded by ``make loop``. The
       settling run and the ten-cycle run take 1142 s and 670 s at tt, over the aims
       (doc/results/loop_runs_tt.txt).
     - yes, CPU aim not met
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
     - yes
   * - S2
     - After calibration at 27 C the rsil drift of +3100 ppm/K slows the ring by about 9 MHz/K, so
       14 to 27 K of warming uses up the tuning range of v_i and lock is lost mid-burst.
     - medium
     - Change band in lock when v_i nears either window edge, slower than the loop responds.
     - model cases that ramp temperature in lock and across standby.
     - no (the in-lock band change is not built)
   * - S3
     - If fb2 stops, no count reaches the reference domain, so locked stays high or band search
       waits for ever.
     - medium
     - Time each window out in the reference domain and take a missing count as zero. Hold a write of
       N made in standby until wake.
     - cocotb cases with fb2 stopped in lock and a write of N in standby.
     - yes
   * - S4
     - msel was undefined, so the controller, tspc_divm and bias_gen could each decode it
       differently and N = 32 would give 2.5 GHz.
     - medium
     - msel is M - 4 in every block (see Blocks and ports).
     - ``make tspc`` checks the ratio of all five codes and ``make vmid`` prints the pump references
       for M = 4 to 8. ``make msel`` (benches/logic/msel.py) takes the codes from the RTL into the
       transistor blocks and gives ratios 4 to 8 with no failure at tt (doc/results/msel_tt.txt).
     - yes

Review of the first loop
------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 20 9

   * - 
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Built
   * - D1
     - The loop has no operating point at ff_cold, and bias_gen needs solver aids everywhere but
       tt, because the self-biased core has a zero-current state with the pumps attached.
     - high
     - A start-up in bias_gen that leaves only the working state, shown by a transient from a
       supply ramp with no shunt, gmin or nodeset aid at every corner and crossing.
     - ``make startup`` (benches/startup/startup.py): every current within 0.33 % of its settled
       value at 3 us at every corner and crossing (doc/results/startup_*.txt). The loop bench's
       settling run locks at ff_cold, but its ten-cycle run finds no operating point there.
     - start-up yes, loop at ff_cold no
   * - D2
     - K_I is twice the plan, so the zero moves toward the crossover and the margin at ff_cold
       falls to 48 to 52 degrees.
     - high
     - Halve pump_st's floor mirrors and keep K_I (doc/design_notes/pump_st-half-floor.rst).
     - model rows pm_n16 and pm_n32 at every corner: 59.0 to 71.7 degrees.
     - yes
   * - D3
     - The static phase error at ss_hot is 77 ps of 100 ps, because level_up's ratioed output
       makes up and dn unequal.
     - high
     - level_up with its output stage driven from its latch, up and dn matched within 20 ps, and
       a 50 ps design target.
     - ``make level_up`` and the sign-off row level_up_match: delay_mismatch_ps at most 12.1 ps
       at every corner and crossing (doc/results/level_up_*.txt). static_phase_error at every
       corner.
     - level_up yes. At tt the settling run gives 1.9 ps, and at ff_cold 4.3 ps in a run that
       stopped later (doc/design_notes/loop-proportional-charge.rst). ss_hot has no operating
       point.
   * - D4
     - The ring restarts hundreds of nanoseconds after ring_en, because ring_bias slews its
       compensation capacitor with 12 uA.
     - high
     - Keep the replica loop biased in standby and gate only the ring's tails.
     - Transistor wake run (python/errclk/wake.py, benches/wake/wake.py), used by the model's
       relock rows.
     - tt (restart 2.34 ns); ff_cold (1.81 ns) only from a seed solved at 3.6 V; ss_hot (3.39 ns)
       only before the level shifter's last revision, no operating point since.
   * - D5
     - Band 31 at ss_hot has 12 % of headroom, and extracted rings on this kit run at 0.45 to
       0.8 of their schematic.
     - medium
     - Take each node's estimated wiring out of its cap_cmim before drawing, and redesign a drawn
       ring that falls short.
     - ``ring`` rows on the extracted ring, and the drawn ring's own configuration
       (``signoff/errclk_ring.toml``, row drawn_ceiling).
     - yes. The extracted ring runs at 0.90 to 0.98 of its schematic, which no longer carries a
       wire estimate (``make ring-ratio``). Against the first cut with its estimate, band 0 at vmid
       is unchanged at tt (1.02 against 1.01 GHz) and band 31 is 12 % faster (8.58 against
       7.64 GHz), so the top has gained headroom.
   * - D6
     - C_I's bottom plate on vss lets 30 mV of 1 MHz ripple on vdd move the ring by about 21 MHz.
     - medium
     - Refer C_I to vdd.
     - Supply-ripple make target.
     - C_I on vdd in spice/loop_filter.spice yes, ripple run no
   * - D7
     - The whole transistor loop costs 20 to 40 CPU minutes a corner, and the static phase error
       was read while the integral path still settled.
     - medium
     - Two runs: a settling run with a behavioural oscillator and dividers, and ten cycles on
       transistors. Fewer devices in tspc_divm (doc/design_notes/tspc_divm-device-count.rst).
     - ``loop`` bench (benches/loop/loop.py loop, python/errclk/settling.py) prints the CPU of
       each run.
     - yes at tt, CPU over the aims (1142 s and 670 s,
       doc/design_notes/loop-runs-cpu.rst)

Review of the revised plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 20 9

   * - 
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Built
   * - E1
     - A reference 2 % beyond band 31 counts 31 or 32 a window, so lock is asserted while the
       clock slips. Lock after wake comes late, and a stopped ring starts a recalibration.
     - high
     - Lock on 64 cycles of phase_good from the PFD, loss of lock on fb2 slip or failed phase
       cycles, lock_detect frozen in standby (doc/design_notes/pfd-phase-good.rst,
       rtl/lock_detect.sv).
     - cocotb cases in tests/logic/: references beyond band 31 and below band 0, a dead pump,
       standby and wake.
     - yes
   * - E2
     - Both pumps take 0.2 to 0.6 us to re-bias after wake, so the first comparisons put
       unbalanced charge on C_I.
     - high
     - Keep the pump bias lines alive in standby and gate only the steering.
     - Both pumps in the transistor wake run, used by the model's relock rows.
     - tt; ff_cold only from a seed solved at 3.6 V; ss_hot only before the level shifter's last
       revision.
   * - E3
     - Halving the v_i pfets for D2 leaves a band two steps wide and band 31 at ss_hot below
       4.4 GHz.
     - medium
     - Halve pump_st's floor mirrors instead, not the ist reference
       (doc/design_notes/pump_st-half-floor.rst).
     - ``pump`` bench rows and the model's margin rows.
     - yes
   * - E4
     - Five time constants of the zero cost 140 to 209 CPU minutes of the whole transistor loop.
     - medium
     - Set the run length from the measured zero, and let the settling run's stand-in make fb.
     - ``loop`` bench: settling_zero_mhz 0.409 and settling_static_from_us 1.945 at tt
       (doc/results/loop_runs_tt.txt).
     - yes
   * - E5
     - The vmid filter capacitor on vss lets vmid carry half the supply ripple.
     - low
     - Put the divider's filter capacitor on vdd with its pole below 0.1 MHz.
     - Supply-ripple make target.
     - 20 pF on vdd with a 55 kHz pole in spice/bias_gen.spice yes, ripple run no
